* input cell with rs_int already on its diodes
.subckt rs_cell pad guard vdd vss
X0 guard pad sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000 rs_int=981e-12
X1 pad guard sky130_fd_pr__diode_pd2nw_05v5 perim = 180 rs_int = {600*1e-12} area = 2000
X2 guard vdd sky130_fd_pr__diode_pd2nw_05v5 RS_INT='600e-12' perim=400 area=10000
R0 pad gate 1k
.ends rs_cell
