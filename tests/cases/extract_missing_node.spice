* diode instance with one node missing
.subckt broken_cell pad vss
X0 pad sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000
.ends broken_cell
