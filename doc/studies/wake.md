# Wake-up of a sequenced tracking buffer

We tried a tracking buffer that holds the guard at the pad until its own loop has settled, and then hands the guard over. The buffer drives a private output `out`, closed on its inverting input, while the standby gate keeps the guard on the gate node. Two transmission gates join `out` to the guard, one while en is low and one once a ready signal rises. The ready signal is a delay: a mirror of nb discharges the gates of an inverter from vdd, and the inverter's output releases the guard and opens the standby gate. In standby the mirror gate `x` sits at vss and the input pairs' tails float near the input, so that the pairs stay out of strong inversion across the wake-up. The loads were sized for the least gate area at the densest point that the headroom allows, and the input pairs were widened to leave the loads more of the offset bound.

The sizes, netlists and study decks are on the branch `wake` at commit 1f9a82e (`ladis/size_buffer.tcl`, `doc/studies/wake/`). None of it is on main. The runs were plain ngspice at tt and 27 °C on the schematic cells with the signed input_clamp netlist, outside CI.

## Sizing

The four-term wake-up equation passed at 34.8 us of the 35 us share, with a bias unit of 130 nA.

| Term | Value | Largest part |
|---|---|---|
| t_bias | 5.2 us | nb and pb through the start-up, then settling to 1 % |
| t_slew | 12.5 us | the sink bias line nsk, 6.9 pF on 520 nA |
| t_guard | 17.0 us | C_eff = 57.8 pF on Gm = 4.7 uS |
| electrode charge | 2.96 fC | the standby gate and the output switches |

| Device | Size |
|---|---|
| input pairs | 188 x 20 um each |
| top loads | 46.1 x 112.5 um, six in series |
| sinks | 7.5 x 92.5 um, five in series |
| top mirror gate x | 30.9 pF |

## What the runs showed

| Run | Result |
|---|---|
| bias alone | nb and pb settled within 10 mV in 3 to 4 us, and the start-up held with en high from the start |
| x from vss | rose at about 0.12 V/us, on the 3.5 uA that the p cascode passes, and reached its level about 18 us after en at 1.65 V |
| private output | sat at vdd until x was within about 100 mV of its level, then settled to 1 mV by 19 us at 1.65 V |
| release after 12.6 us | the guard was joined to a saturated output and jumped to 0.94 V at 0.5 V in; ngspice stopped 37 to 70 us in with the guard 0.1 V above the pad |
| release after 58 us | at 0.5 V in the private output was still 0.66 V off at 50 us, and the guard jumped to 0.69 V when it was joined |
| before release | 55 to 110 nA flowed from an ideal pad source, and a 100 MOhm, 10 pF electrode drifted by 90 mV |

The current before release has two causes. With `out` at a rail the output switches' pfets sit at Vgs = 0 with 2.8 V across them and leak into the guard. And while the private loop is saturated the input pairs are steered to one side, so their tails move and the gate charge of the input devices changes on the gate node, which is part of the pad.

## Why it is slow

The top mirror's gate settles with τ_x = C_x/gm_x, about 11 us at mid-range (30.9 pF, 2.7 uS) and 15 us at the bottom of the range. The load area that sets C_x comes from the offset bound. The top loads carry the n pair's current and the sink current, so gm_top/Gm is about 1 at the top of the range, and the pfet's Pelgrom coefficient is 13.6 mV·um. Even with 567 um input pairs the top loads stay near 4,000 um² each, or 24 pF on x.

The output leaves saturation only once x is within about (I_tail/2)/gm_x, near 100 mV, of its level. The guard may be released once the residual is about 1 mV, so the handover needs about five τ_x after x arrives, which is 50 to 75 us. The four-term equation leaves this small-signal settling out, which is how it can pass while the circuit misses.

An ideal pad source adds a bound of its own. Its current is C_c·dV_guard/dt, so the guard may move by no more than 1.1 uV/us at the end of the wake time. The offset step alone then takes τ_i·ln(C_c·V_os/(τ_i·10 pA)) with τ_i = C_guard/Gm, which is 29 us for the 0.93 mV worst offset of the 40 sign-off samples and 5.75 us of τ_i.

## What would change it

A mirror that settles in a few microseconds needs loads of a fraction of the present area, and hence far more of the offset bound than the loads can take. Two ways are open. An offset correction of the private loop while the guard is held, such as an auto-zero onto a capacitor, would let small, fast loads carry a large offset that the correction removes. A core whose mirror load carries much less current than the input pair would bring gm_load/Gm well below 1. Either is a new design of the tracking buffer.

A quick look at the second way used a symmetrical rail-to-rail OTA (`doc/studies/wake/symmetrical_buffer.spice` with `symmetrical_wake.sp`, on main). Each input pair works into diode loads at a gm/ID of about 8, and mirrors carry its currents to a cascoded output, so each mirror's offset share is σ(Vt) times the ratio of the gm/ID values, near 0.36, and the mirrors need about a seventh of the folded cascode's load area. Its output was joined to the input by a switch until en rose and carried 30 pF. At tt the output left the input by up to 63 mV at 0.5 V, 44 mV at 1.65 V and 87 mV at 2.8 V, because the diode of a cross mirror slews from vss on 280 nA, and it came within about 2 mV of its final level 15 to 35 us after en. Its systematic offset in a DC sweep was 1.4 to 3.6 mV, because the cross mirrors' outputs sit at another drain voltage than their diodes, so it needs cascoded cross branches as well. It settles about twice as fast as the folded cascode but not within the 35 us share either.

## A first auto-zero

The first way was tried on the buffer of main (`doc/studies/wake/autozero_buffer.spice` with `autozero_wake.sp` and `bias_soft.spice`, tt, 27 °C, schematic cells with the signed input_clamp netlist). Its loads were shortened to 20 um at the same W/L (top 11.1 um, sinks 2.4 um, six devices each), which puts about a thirtieth of the gate area on x. The tails float in standby, and the start-up device is 0.42 × 10 um. While en is high and the guard is held, the inverting input sits on the input, so the input pairs stay balanced, and a pair of 4 × 4 um nfets on 140 nA into the top folding nodes nulls the output current through a 5 pF hold capacitor at 1.0 V of reference. At 8 us the hold is opened and the inverting input is moved to the output, and at 10 us the output is joined to the guard and the standby gate opens.

| Figure | 0.5 V in | 2.8 V in |
|---|---|---|
| nsk within 10 mV of its level | 4 us | 4 us |
| x within 30 mV of its level | 6 us | 4 us |
| guard minus pad at 59 us, ideal source | 20.9 mV | −22.7 mV |
| guard minus pad at 59 us, electrode | 19.7 mV | run stopped at the start |
| largest current from the ideal source, in the first 0.5 us | 6.0 uA | 4.3 uA |

The internal nodes settle in a few microseconds, against 18 to 50 us with the long loads. The offset is not cancelled, for two reasons. The nulling is done with the output at the reference (0.87 V and 2.31 V here) instead of at the input, and at 0.5 V the sink drains sit at 0.23 to 0.27 V against a saturation voltage near 0.24 V, so the gain there is low and the nulled current shifts once the output moves to the input. And the start-up still drives nb to 1.15 V for about a microsecond, and the tails' current through the input devices pushes charge into the gate node. The next try should null with the output held at the input level, give the sinks more room through vcn, and limit the tails' current until the bias has settled.

One effect stays whatever the nulling does. With the electrode on the pad, the pad sat 33 mV above its source from 3 us on, before any release, while the guard was still held. The input devices' gates are the gate node, and when their tails start, the gate charge of MP1 changes with its source (its n-well is at vdd, so it sits in moderate inversion at 0.5 V in). With about 40 pF on the pad side, 33 mV is about 1.3 pC, against the 5 fC that the wake-up may push through the electrode. The input pairs must therefore keep their operating point across standby, for example with a small standby current in the tails or with their sources held near their active level, and the wake-up equation should count this charge.

## A hand-over on the extracted cells

To see whether sequencing alone would let the present buffer meet its share, we held the guard at the gate node with the standby gate for the whole run and ran the buffer of main on a private output `drive` with 20 pF, joined to the guard by a transmission gate at a chosen time (`doc/studies/wake/handover_wake.sp`, on the extracted cells of a sign-off run with the signed input clamp, tt, 27 °C, ideal source, plain ngspice outside CI). With the hand-over never made, the run shows the buffer's own settling and the charge that its start takes from the pad.

| Figure | 0.5 V in | 1.65 V in | 2.8 V in |
|---|---|---|---|
| nb at its peak, 0.13 us after en (final 0.826 V) | 1.84 V | 1.85 V | run stopped in standby at 0.32 us |
| gate node minus pad during the start | −123 to +8 mV | −89 to +197 mV | |
| drive minus pad at 100 us | 648 mV | −60 mV | |
| drive minus pad at 200 us | 421 mV | 0.0 mV | |
| current out of the pad at 100 us | −77 nA | −48 nA | |
| net charge out of the pad, en to 200 us | −11.3 pC, not settled | 3.30 pC | |

At 1.65 V the private output came within 1 mV of the input about 150 us after en, and the source current fell to 1.7 pA by 200 us. At 0.5 V the output was still 0.42 V off at 200 us and a steady 77 to 79 nA flowed from the source while the internal nodes slewed, because their movement reaches the pad through the input devices' gate capacitance. A hand-over at 60 us (the same deck with TRDY = 60u and the soft start-up of `bias_soft.spice`) joined the guard to an output 0.66 V off at 0.5 V and 0.49 V off at 1.65 V. The ideal-source run at 0.5 V stopped 30 ns later with a time step too small at a pad-side diode_pw2nd_05v5, and the runs at 1.65 V and with the electrode at 0.5 V ended at 150 us with the guard 0.32 V and 0.28 V from the pad. The start-up's overshoot of nb, through the tails, pushes the gate node up to 0.2 V from the pad through the clamp's series resistor. With the electrode at 2.8 V and the soft start-up, ngspice stopped 0.97 us after en with the guard 0.1 V above the pad, and so did a run at 0.5 V with the electrode in which the buffer of main drove the guard directly while the standby gate stayed on (0.1 us after en).

So the hand-over cannot come before the buffer has settled on its own, and with the present loads that takes 150 us or more.

## Gate charge of the input devices

The pad-side input devices are large because the offset bound sets their area, and their gates are the gate node. Whatever the circuit around them does, the channel charge that their tail current brings must come from the pad. `doc/studies/wake/gate_charge.sp` takes one device of the drawn size from a floating source to its half of the tail current (280 nA) with its drain near its folding node's level, at tt and 27 °C.

| Device | 0.5 V in | 1.65 V in | 2.8 V in |
|---|---|---|---|
| nfet 190 x 20 um | 1.25 pC | 1.49 pC | 1.60 pC |
| pfet 190 x 20 um | −0.47 pC | −0.49 pC | −0.54 pC |
| nfet 950 x 4 um, same area | 0.72 pC | 0.90 pC | 1.00 pC |
| pfet 950 x 4 um, same area | run stopped | −0.31 pC | −0.34 pC |

At 0.5 V the nfet's source is driven below vss here, which the tail cannot do, so its figure there is an upper bound. The block run above gives the net figure, 3.3 pC at 1.65 V once everything has settled.

After the wake-up that charge stays on the pad and relaxes through the electrode with R_e·(C_e + C_c), about 2 ms. For the electrode current to be under 10 pA at the end of the wake time, the pad may sit no more than 1 mV from its source, so the net charge must stay under about 10 to 20 fC on 10 to 20 pF. The measured charge is a hundred times that. Shorter devices of the same area lower it by less than half, and keeping the tails at their active current through standby would take 1.12 uA against the 20 nA standby supply limit. With input devices sized by area for the offset, the electrode wake row cannot be met by any sequencing of this buffer. It needs input devices of a few tens of um², whose offset an offset correction then removes, which is a change of the plan's sizing of the input pairs.
