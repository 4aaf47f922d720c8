# Channel buffer

The channel buffer takes the buffer gate node and drives the block's `out` into the 8-to-1 multiplexer, so the mux's 4 pF load is charged from the output devices and not through the guard. Its input still kicks the gate node and the pad at a channel change (`ladis:misses:channel_settle`). It is a unity-gain buffer with complementary input pairs, a folded summing stage with cascodes, and a class-AB common-source output. It runs on the bias cell's nb and pb, which en cuts.

| Port | Direction | Description |
|---|---|---|
| inp | input | buffer gate node |
| out | output | buffered input for the multiplexer |
| fb | input | inverting inputs, joined to out in the block; a port of its own so the loop can be read at the output |
| en, en_b | input | enable and its complement from the bias cell |
| nb, pb | input | bias lines |
| vdd, vss | supply | 3.3 V and 0 V |

## How it works

Neither pair covers 0.5 to 2.8 V alone, so both are used, but only one tail current flows. The pfet tail (MPT) feeds the p pair, and a switch device (MPS, gate on vref) takes the tail away to a mirror (MNS1, MNS2) that feeds the n pair once the input rises past vref, about 1.6 V. In weak inversion a pair's gm follows its current, so the loop's unity-gain frequency stays nearly the same over the range.

The n pair works into the top nodes ta and tb, which are fed by two stacked pfet sources on pb (MP3a/b, MP4a/b), and the p pair works into the bottom nodes ba and bb of an nfet mirror (MN3, MN4). Cascodes (MP5, MP6, MN5, MN6) carry the difference to the output branch. On the right a class-AB pair (MPA, MNA) sits between the gates of the output devices, gp and gn, and on the left a floating source of the same two devices (MPF, MNF) feeds the mirror. The class-AB pair's gates are set by two reference branches, so the output devices MPO and MNO carry a quiescent current that mirrors one bias branch through the ratios of MPO to MRP1 and of MNO to MRN1. A large error drives one output gate towards its rail while the other turns off, which is what delivers the load's charge at a channel change.

The Miller capacitors (CCP and CCN, kit MIM) run from out into the cascodes' sources tb and bb rather than into the output gates. With the capacitors into the gates, the study runs that reached 150 kHz or more kept only 39 to 47 degrees, and the margin rose with the current in the class-AB references, so we take the pole to come from the class-AB pair's conductance against the two capacitors. Into the cascodes' sources the loop kept 64 to 75 degrees in the study runs below.

In standby MSP and MSN hold gp at vdd and gn at vss, so both output devices are off and out floats. The class-AB pair's gates vabp and vabn float, so MPA and MNA conduct between gp and gn until those gates drift off. The block therefore misses its standby current row after en falls (`signoff/pending`).

## Sizing

`ladis/size_channel.tcl` writes its equations into `sizes.md`. In short:

| Row | Equation | What it sets |
|---|---|---|
| channel_slewing | C_L span / I_peak within a tenth of the slot | output device widths (at least) |
| channel_settling | t_rc + t_slew + τ ln(V_lin / band) ≤ t_slot | the unity-gain frequency f_u |
| channel_output_pole | gm_out = 2π · 1.2 · f_u · C_L | quiescent current and output widths |
| channel_error | 3σ_os + span / A ≤ 10 mV | input pair width |
| channel_compensation | C_m = gm1 / (2π f_u) / 2 | the two MIM capacitors |
| channel_current | I_tail + 2 I_top + bias branches + I_q within what the tracking buffer's share leaves | refuses a spec that the current cannot meet |

The error limit is ladis's own. Its bulk is the offset, a constant of each channel that a one-point calibration of the channel removes. The part that moves with the level, span over the loop gain, is a few nanovolts by the equation and stays far inside the 281 µV settling band.

The top sources are stacks, because a load's share of the offset falls as 1/L. The bottom mirror carries the signal, so its gate capacitance sets a pole. A stacked mirror of 24 × 40 µm put about 11 pF on its gate, and the settling stretched to 6 to 9 µs in the study runs, so the mirror stays one 2 × 20 µm device and holds the largest share of the offset. The bias cell delivered 147 to 153 nA of the 210 nA tail at tt in the study runs, so the Miller capacitors are sized on 0.7 of the sized unit.

## Study runs

The sized cell's schematic netlist was run outside CI with the extracted bias cell of a sign-off run, an ideal source on inp, 5 kΩ and 4 pF on out, at 3.3 V and 27 °C (`build/study/chbuf`, decks `st.sp`, `lg.sp` and `sweep.sp`). Settling is to 281 µV after a channel change with the load at the other end of the range.

| Corner | Settling up / down | Unity gain at 0.5 / 1.65 / 2.8 V | Phase margin | Out minus in | Supply with the bias |
|---|---|---|---|---|---|
| tt | 4.60 / 3.11 µs | 224 / 221 / 228 kHz | 74 / 64 / 66° | 0.17 mV | 0.99 to 1.14 µA |
| ss | 4.54 / 3.16 µs | 234 / 223 / 230 kHz | 75 / 66 / 65° | 0.23 mV | up to 1.20 µA |
| ff | 4.85 / 3.04 µs | 218 / 225 / 235 kHz | 73 / 64 / 65° | 0.15 mV | up to 1.12 µA |

The sizing predicts 4.83 µs of settling, 201 kHz and 0.90 µA for the cell alone. The sign-off figures on the extracted cell are in the README.
