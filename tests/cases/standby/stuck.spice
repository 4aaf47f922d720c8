* cells of the standby bench with a node that has no operating point: its
* current source changes sign at 0 V, and its capacitor gives ngspice's
* transient fallback a state to end in
.subckt input_clamp pad gate guard vdd vss
Bstuck stuck vss I = v(stuck) >= 0 ? 1p : -1p
Cstuck stuck vss 1p
Rseries pad gate 10k
.ends

.subckt bias en en_b nb pb vdd vss
Rinverter en_b vdd 1Meg
Rnb nb vss 1Meg
Rpb pb vdd 1Meg
.ends

.subckt tracking_buffer inp out fb en en_b nb pb vdd vss
.ends

.subckt standby_gate gate guard well en en_b
Rchannel gate guard 1k
.ends
