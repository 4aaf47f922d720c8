* input cell with diode instances over several lines
.subckt wrapped_cell pad guard vss
X0 guard pad
+ sky130_fd_pr__diode_pw2nd_05v5
* generator's note between the continuation lines
+ perim=180
+ area=2000
X1 pad guard sky130_fd_pr__diode_pd2nw_05v5 perim=180
+ area=2000 rs_int=600e-12
X2 guard vss sky130_fd_pr__diode_pw2nd_05v5 area=10000 perim=400
+rs_int=0
Cw0 pad
+ vss 1.2e-14
.ends wrapped_cell
