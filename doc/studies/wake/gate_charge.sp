gate charge of one input device from standby to its tail current; head_tt.spice holds the tt model includes of a signoff run
* The source floats in standby on 1e13 Ohm and then takes the tail's half
* share as a 100 us ramp. The gate's integrated current is the charge that
* the pad supplies. Run once with XMP commented out and once with XMN.
.param vdd=3.3 vin=0.5 itail=280n lg=20 wg=190 fingers=10
.include head_tt.spice
Vg g 0 {vin}
Vdd vdd 0 3.3

* nfet, drain near its folding node's level
Vdn dn 0 2.7
XMN dn g sn 0 sky130_fd_pr__nfet_g5v0d10v5 L={lg} W={wg} nf={fingers}
Isn sn 0 PWL(0 0 20u 0 120u {itail})
Rsn sn 0 1e13

* pfet, drain near its folding node's level
Vdp dp 0 0.6
XMP dp g sp vdd sky130_fd_pr__pfet_g5v0d10v5 L={lg} W={wg} nf={fingers}
Isp 0 sp PWL(0 0 20u 0 120u {itail})
Rsp sp vdd 1e13

.option method=gear gmin=1e-15 abstol=1e-16 chgtol=1e-20 reltol=1e-4
.control
foreach level 0.5 1.65 2.8
  alterparam vin=$level
  reset
  tran 0.2u 130u
  let charge = -1e15*integ(i(vg))
  meas tran charge_fc find charge at=128u
  meas tran source_n find v(sn) at=128u
  meas tran source_p find v(sp) at=128u
  echo "vin=$level"
end
.endc
.end
