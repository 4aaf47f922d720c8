hand-over wake study on the extracted cells; VIN, RE, TRDY and OUT are set by sed, the .include paths are a signoff run's
* The standby gate holds the guard at the gate node until rdy, and the
* buffer runs on a private output (drive) with 20 pF, joined to the guard
* by a transmission gate once rdy rises. rdy is an ideal source here.
.param vdd=3.3
.include head_tt.spice
.include input_clamp.spice
.include bias.spice
.include tracking_buffer.spice
.include standby_gate.spice
Xclamp pad gate guard vdd vss input_clamp
Xbias en en_b nb pb vdd vss bias
Xbuffer gate drive drive en en_b nb pb vdd vss tracking_buffer
Xstandby gate guard guard rdy rdy_b standby_gate
XHP drive rdy_b guard vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XHN drive rdy guard vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
Ccomp drive 0 20p
.param vin=VIN re=RE trdy=TRDY
Vsource source 0 {vin}
Vre source s1 0
Relectrode s1 electrode {re}
Celectrode electrode 0 10p
Vpad pad electrode 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 1e-06 0 1.001e-06 {vdd})
Ven_b en_b 0 PWL(0 {vdd} 1e-06 {vdd} 1.001e-06 0)
Vrdy rdy 0 PWL(0 0 {trdy} 0 {trdy+10n} {vdd})
Vrdy_b rdy_b 0 PWL(0 {vdd} {trdy} {vdd} {trdy+10n} 0)
.option method=gear gmin=1e-15 abstol=1e-15 chgtol=1e-19 rshunt=1e15
.control
tran 10n 200u 0 1u
wrdata OUT.txt v(pad) v(gate) v(guard) v(drive) i(vpad) i(vre) v(nb) v(pb)
.endc
.end
