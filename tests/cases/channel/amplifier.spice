* cells of the channel loop bench with a two-pole channel buffer: a
* transconductance gm into r1 and c1, a low-pass of r2 and c2, an output
* resistance of 100 Ohm and 1 pF on fb for its gates; gm is taken gain_low
* times below 1 V and gain_high times above 2.2 V
.subckt input_clamp pad gate guard vdd vss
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

.subckt channel_buffer inp out fb en en_b nb pb vdd vss
Bfirst vss first I = {gm}*(v(inp) < 1 ? {gain_low} : v(inp) > 2.2 ? {gain_high} : 1)*(v(inp) - v(fb))
Rfirst first vss {r1}
Cfirst first vss {c1}
Efirst copy vss first vss 1
Rsecond copy second {r2}
Csecond second vss {c2}
Esecond drive vss second vss 1
Rout drive out 100
Cfb fb vss 1p
.ends
