* probe_anode: one 2000 um^2 diode_pw2nd_05v5 as the extraction writes it
.subckt probe_anode anode cathode
X0 anode cathode sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000
.ends probe_anode
