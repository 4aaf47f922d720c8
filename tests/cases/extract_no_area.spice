* diode instance without its area
.subckt bare_cell pad vss
X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=180
.ends bare_cell
