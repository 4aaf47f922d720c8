* folded cascode of the auto-zero wake study, made from tracking_buffer.spice of main with the loads shortened, the tail switches removed, the inverting input switched and a nulling pair added
.subckt azbuf inp out fbx en en_b nb pb vdd vss az azb pre preb vref
XMB1 nsk pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10.0 W=8.0 nf=1 
XMB2a nsk nsk mb2_1 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB2b mb2_1 nsk mb2_2 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB2c mb2_2 nsk mb2_3 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB2d mb2_3 nsk mb2_4 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB2e mb2_4 nsk mb2_5 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB2f mb2_5 nsk vss vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wdiode} nf=1 
XMB3 vcn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10.0 W=8.0 nf=1 
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 
XMB5 vcp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10.0 W=4.0 nf=1 
XMB6 vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 
XMN1 f1p inp tn vss sky130_fd_pr__nfet_g5v0d10v5 L=20.0 W=190.0 nf=10 
XMN2 f2p fbi tn vss sky130_fd_pr__nfet_g5v0d10v5 L=20.0 W=190.0 nf=10 
XMN3a f1n nsk mn3_1 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN3b mn3_1 nsk mn3_2 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN3c mn3_2 nsk mn3_3 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN3d mn3_3 nsk mn3_4 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN3e mn3_4 nsk mn3_5 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN3f mn3_5 nsk vss vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4a f2n nsk mn4_1 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4b mn4_1 nsk mn4_2 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4c mn4_2 nsk mn4_3 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4d mn4_3 nsk mn4_4 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4e mn4_4 nsk mn4_5 vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN4f mn4_5 nsk vss vss sky130_fd_pr__nfet_g5v0d10v5 L={lsink} W={wsink} nf=1 
XMN5 x vcn f1n vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 
XMN6 out vcn f2n vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 
XMNT tn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10.0 W=16.0 nf=1 
XMP1 f1n inp tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=190.0 nf=10 
XMP2 f2n fbi tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=190.0 nf=10 
XMP3a f1p x mp3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP3b mp3_1 x mp3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP3c mp3_2 x mp3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP3d mp3_3 x mp3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP3e mp3_4 x mp3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP3f mp3_5 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4a f2p x mp4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4b mp4_1 x mp4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4c mp4_2 x mp4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4d mp4_3 x mp4_4 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4e mp4_4 x mp4_5 vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP4f mp4_5 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={ltop} W={wtop} nf=1 
XMP5 x vcp f1p vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 
XMP6 out vcp f2p vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 
XMPT tp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10.0 W=32.0 nf=1 
XMS1 x en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 
XMS2 vcp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 
XMS3 vcn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 
XMS4 nsk en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 
* inverting input: to inp while zeroing, to the output after
XSF1 fbi az inp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XSF2 fbi azb inp vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
XSF3 fbi pre out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XSF4 fbi preb out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
* nulling pair into the top folding nodes
XMAT ta nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W={waux_t} nf=1
XMA1 f1p vref ta vss sky130_fd_pr__nfet_g5v0d10v5 L={laux} W={waux} nf=1
XMA2 f2p hold ta vss sky130_fd_pr__nfet_g5v0d10v5 L={laux} W={waux} nf=1
XSA1 hold az out vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XSA2 hold azb out vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
Chold hold 0 {chold}
.ends
