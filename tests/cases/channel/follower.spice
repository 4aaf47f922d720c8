* cells of the channel benches with a behavioural channel buffer: out follows
* inp with an error of slope times (inp - centre), through rout_low below
* mid-range and rout_high above it, and the buffer draws active or standby
* current from its supply; after late_time out moves by late
.subckt input_clamp pad gate guard vdd vss
Rseries pad gate 10k
.ends

.subckt bias en en_b nb pb vdd vss
Rinverter en_b vdd 1Meg
Rnb nb vss 1Meg
Rpb pb vdd 1Meg
Rsupply vdd vss 3.3Meg
.ends

.subckt tracking_buffer inp out fb en en_b nb pb vdd vss
.ends

.subckt standby_gate gate guard well en en_b
Rchannel gate guard 1k
.ends

.subckt channel_buffer inp out fb en en_b nb pb vdd vss
Bdrive drive vss V = v(inp) + {slope}*(v(inp) - {centre}) + {late}*min(max((time - {late_time})/100n, 0), 1)
Bout drive out I = (v(drive) - v(out))/(v(inp) > 1.65 ? {rout_high} : {rout_low})
Bsupply vdd vss I = v(en) > 1.65 ? {active} : {standby}
.ends
