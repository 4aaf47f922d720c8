symmetrical buffer wake study; VIN is set by sed, head_tt.spice holds the tt model includes of a signoff run
.param vdd=3.3
.include head_tt.spice
.include symmetrical_buffer.spice
.include bias.spice
Xbias en en_b nb pb vdd vss bias
Xb inp out out en en_b nb pb vdd vss symbuf
Cl out 0 30p
Xsn out en_b inp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
Xsp out en inp vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
Vinp inp 0 VIN
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 PWL(0 0 1e-6 0 1.001e-6 {vdd})
.option method=gear gmin=1e-15 abstol=1e-15 rshunt=1e15
.control
set num_threads=1
tran 10n 40u 0 1u
let ofs = 1e3*(v(out)-v(inp))
wrdata symtr_VIN.txt ofs v(xb.dn1) v(xb.dn2) v(xb.dp1) v(xb.cn) v(xb.cp) v(nb) v(pb) v(xb.vcp) v(xb.vcn)
.endc
.end
