* a kit diode whose rs_int the fix does not know
.subckt other_cell pad vss
X0 vss pad sky130_fd_pr__diode_pw2nd_11v0 perim=180 area=2000
.ends other_cell
