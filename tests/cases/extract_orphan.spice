* continuation line before any element
+ area=2000
.subckt orphan_cell pad vss
X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000
.ends orphan_cell
