* diode area written in m^2, which rs_int in Ohm*um^2 does not fit
.subckt metric_cell pad vss
X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=180e-6 area=2e-9
.ends metric_cell
