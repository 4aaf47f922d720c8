* cells of the standby bench with a known leak: 1 TOhm from the pad to vss
.subckt input_clamp pad gate guard vdd vss
Rleak pad vss 1T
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
