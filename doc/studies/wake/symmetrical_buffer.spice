* symmetrical rail-to-rail OTA of the wake study, schematic level, not sized by ladis
.subckt pst d g s b n=4 l=17.5 w=16.3
XA d g a b sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} nf=1
XB a g c b sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} nf=1
XC c g e b sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} nf=1
XD e g s b sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} nf=1
.ends
.subckt nst d g s b l=17.2 w=6
XA d g a b sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf=1
XB a g c b sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf=1
XC c g e b sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf=1
XD e g f b sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf=1
XE f g s b sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} nf=1
.ends
.subckt symbuf inp out fb en en_b nb pb vdd vss
XMNT tn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=16 nf=1
XMPT tp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=32 nf=1
XMN1 dn1 inp tn vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=188 nf=1
XMN2 dn2 fb tn vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=188 nf=1
XMP1 dp1 inp tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=188 nf=1
XMP2 dp2 fb tp vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=188 nf=1
* n pair loads and mirrors
XA1 dn1 dn1 vdd vdd pst
XA2 dn2 dn2 vdd vdd pst
XAo1 up dn1 vdd vdd pst
XAx2 cn dn2 vdd vdd pst
XC cn cn vss vss nst
XCo dnn cn vss vss nst
* p pair loads and mirrors
XB1 dp1 dp1 vss vss nst
XB2 dp2 dp2 vss vss nst
XBo1 dnn dp1 vss vss nst
XBx2 cp dp2 vss vss nst
XD cp cp vdd vdd pst
XDo up cp vdd vdd pst
* output cascodes
XMPC out vcp up vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1
XMNC out vcn dnn vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
* cascode bias
XMB3 vcn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=10 W=8 nf=1
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1
XMB5 vcp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XMB6 vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1
XMS2 vcp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
XMS3 vcn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends
