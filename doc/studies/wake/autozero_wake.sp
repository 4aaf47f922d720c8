auto-zero wake study; OUT, vin and re are set by sed, head_tt.spice holds the tt model includes of a signoff run
.param vdd=3.3 vin=0.5 re=100Meg ltop=3.335 wtop=11.1 lsink=3.335 wsink=2.4 wdiode=0.96 waux=4 laux=4 waux_t=4 chold=5p
+ t1=8u t2=10u
.include head_tt.spice
.include input_clamp.spice
.include autozero_buffer.spice
.include bias_soft.spice
.include standby_gate.spice
Xclamp pad gate guard vdd vss input_clamp
Xbias en en_b nb pb vdd vss bias
Xbuffer gate bo nc en en_b nb pb vdd vss az azb pre preb vref azbuf
Xstandby gate guard guard sg sgb standby_gate
* output switch, on in standby and after release
XTo1 bo rel guard vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XTo2 bo relb guard vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
Vref vref 0 1.0
Vsource source 0 {vin}
Relectrode source electrode {re}
Celectrode electrode 0 10p
Vpad pad electrode 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 1u 0 1.001u {vdd})
Vaz az 0 PWL(0 {vdd} {t1} {vdd} {t1+1n} 0)
Vazb azb 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})
Vpre pre 0 PWL(0 0 {t1+10n} 0 {t1+11n} {vdd})
Vpreb preb 0 PWL(0 {vdd} {t1+10n} {vdd} {t1+11n} 0)
Vrel rel 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 {t2} 0 {t2+1n} {vdd})
Vrelb relb 0 PWL(0 0 1u 0 1.001u {vdd} {t2} {vdd} {t2+1n} 0)
* standby gate: TN gate on its en_b port, TP on its en port
Vsgb sgb 0 PWL(0 {vdd} {t2} {vdd} {t2+1n} 0)
Vsg sg 0 PWL(0 0 {t2} 0 {t2+1n} {vdd})
.option method=gear gmin=1e-15 abstol=1e-15 chgtol=1e-19 rshunt=1e15
.control
set num_threads=1
tran 10n 60u 0 1u
let ie = 1e12*i(vpad)
let ofs = 1e3*(v(bo) - v(gate))
let gofs = 1e3*(v(guard) - v(pad))
wrdata OUT ie gofs ofs v(xbuffer.x) v(xbuffer.nsk) v(xbuffer.hold) v(nb) v(xbuffer.fbi) v(bo) v(guard)
.endc
.end
