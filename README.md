# ladis

ladis (Leakage-Aware Diode and Input-Switch sizer) turns the specification of a sensor input pin into sized and drawn cells on the SKY130 5 V devices. It reads a Tcl dict, characterises the kit's devices with ngspice, sizes each device by a written equation, and writes the xschem schematic and symbol, the SPICE netlist, the testbenches and a Magic layout. The blocks are signed off by the `signoff` command.

The first cell is `input_clamp`, the pad protection of the guarded analog input. The pad connects to a guard node through two pad-side diodes, and the guard node connects to the rails through two outer diodes. The guard is held at the input voltage by the tracking buffer, so the pad-side diodes see only its offset. A res_high_po resistor joins the pad to the buffer gate, and two secondary diodes clamp the gate to the guard.

| Port | Direction | Description |
|---|---|---|
| pad | inout | sensor electrode at the bond pad |
| gate | output | buffer gate, behind the series resistor |
| guard | inout | guard node, driven by the tracking buffer |
| vdd | supply | 3.3 V |
| vss | ground | 0 V and substrate |

| Device | Kit device | Anode | Cathode |
|---|---|---|---|
| pad_vdd | diode_pd2nw_05v5 | pad | guard (n-well) |
| pad_vss | diode_pw2nd_05v5 | guard (isolated p-well over deep n-well) | pad |
| outer_vdd | diode_pw2nd_05v5 | guard (isolated p-well over a deep n-well at vdd) | vdd |
| outer_vss | diode_pw2nd_05v5 | vss (substrate) | guard |
| sec_vdd | diode_pd2nw_05v5 | gate | guard (n-well) |
| sec_vss | diode_pw2nd_05v5 | guard (isolated p-well) | gate |
| rseries | res_high_po_2p85, in segments | pad to gate | |

The two outer arrays are the same device with the same unit and count, so their reverse currents cancel on the guard at every input, corner and temperature. In standby the standby gate joins the guard to the gate node, and whatever net current the guard's junctions draw comes out of the electrode. With the first cell's 44 diode_pd2nw_05v5 units to vdd against 32 diode_pw2nd_05v5 units to vss that was 11.6 pA, which left the electrode 1.2 mV off its source before en rose. diode_pw2nd_05v5 is the device for both sides because its forward drop at 0.5 A is the lower of the two.

Each size, its equation and its inputs are in `blocks/guarded_input/sizes.md`. The pad-side diodes are sized from a pulse current density of 0.25 mA/um², which is our own rating and not the kit's. The outer count is the larger of what the two gate rows need: the buffer gate below 5.5 V at a 3.6 V rail and above -2.0 V with ground 0.3 V low, both with 0.1 V of margin, at the worst of tt, ss and ff at 0, 27 and 85 °C. The drop of each array counts the card's series term, the contacts and metal of the drawn path and the lateral well resistance R_well = R_sheet·W/(12·L) from each junction to the tap rows on both long sides of its unit (950 Ohm/sq for the n-well, 4400 Ohm/sq for the p-well and the substrate). That term per unit of junction area grows as W², so the units are narrow and share their tap rows. The unit width and the secondary current I_R are chosen together for the least drawn area of the arrays, the outer_vdd tub, the secondary diodes and the series resistor, and sizes.md lists every candidate that was tried with its area. The gate voltage under the clamp current, as the equations predict it, is in `blocks/guarded_input/predicted.tcl`. The narrow pad-side units carry four times the perimeter of the first cell's, and diode_pd2nw_05v5 leaks mostly at its perimeter, so the input leakage that `sizes.md` predicts at 85 °C rose from 95 pA (sizes of ba20d1f) to 201 pA (sizes of this change), over the 100 pA stretch row.

`tests/well_mesh.test` compares R_well with an ngspice resistor mesh of one unit's well, the junction current injected evenly and the taps on both long sides. For a 1 × 40 um unit in the p-well the formula gives 9.17 Ohm, and the test's mesh deck read 9.21 Ohm when it was run at commit a4a68b3.

The standby guard current is the net reverse current into the guard with the guard at the pad: the two outer arrays, the wells at the guard or under it and the drains of the tracking buffer's output devices. The extracted netlist holds no well-to-substrate or deep n-well junction, so ladis sums the kit's parasitic junctions over the drawn well outlines (ps2nw under the guard's n-well, pw2dn between the guard's p-wells and their tubs at vdd, ps2dn under the standby gate's tub). The sum is held to 1 pA at the spec's temperature, which keeps a 100 MOhm electrode within 0.1 mV of its source, and is printed at the hot temperature.

## Tracking buffer, bias and standby gate

Four more cells of block one are drawn and signed off as cells. The block's own top cell and the shield are not built yet.

| Cell | Ports | Contents |
|---|---|---|
| tracking_buffer | inp out fb en en_b nb pb vdd vss | rail-to-rail folded cascode with nfet and pfet input pairs (L = 20 um), loads of six series devices, cascode bias and standby switches; the inverting gates are the port `fb`, which the level above joins to `out` |
| bias | en en_b nb pb vdd vss | beta multiplier (K = 4) with four res_high_po_0p35 segments, enable inverter and switches, start-up pulled up through sixteen series pfets on nb, so it starts the bias whenever en is high and the bias is off |
| channel_buffer | inp out fb en en_b nb pb vdd vss | class-AB unity-gain buffer for `out`: complementary input pairs sharing one tail through a switch at about 1.6 V, folded cascodes, class-AB output with two MIM Miller capacitors into the cascodes' sources (`doc/channel_buffer.md`) |
| standby_gate | gate guard well en en_b | transmission gate from the buffer gate node to the guard, on while en is low; both devices sit on `well`, an n-well and an isolated p-well over deep n-well, which the block ties to the guard |

The equations are in `ladis/size_buffer.tcl` and their values in `sizes.md`. The input pairs and the loads are sized so that the wake-up step C_c/(C_c + 10 pF)·(V_sys + 3σ_os) stays under 0.7 mV, with C_c summed over every junction between the guard and the pad or gate node and the extracted wiring. The Pelgrom coefficient is the largest σ(Vt)·sqrt(WL) of the transistor tables, and gm/ID and the Early voltage of a long device are read at L = 4 um with the same current per square. The bias unit current is the least, on a 10 nA grid, that settles the guard within 0.7 of the wake time and keeps the leakage limits, within 0.7 of the active current. The 85 °C leakage limit is kept where that current allows it.

`sizes.md` also works out the wake-up of the cells as sized, in four terms from the sizes: t_bias, the start-up charging nb and pb and then settling them to 1 %; t_slew, the longest slewing of the buffer's internal nodes from their standby levels, ΔV·C/I with C the oxide capacitance of the gates on each node; t_guard, the guard's settling against C_eff = C_outer·(C_c + C_e)/C_e + C_c from the offset step down to the error that leaves 3 pA in the electrode; and t_out, zero until the channel buffer is built. Beside them it gives the charge that the wake-up pushes through the electrode and the headroom of each load and its cascode at 0 °C. For the present sizing the terms are 7.8, 719 and 13.2 us, because the top mirror's gate (45.3 pF) slews from vdd on the 70 nA that the cascode branch carries at the bottom of the range. The wake-up equation therefore refuses nothing yet (`signoff/pending`).

The start-up pulls its node up through sixteen series pfets (0.42 × 20 um each) whose gates are on nb. While the bias is off nb is low and the pull-up sets the start-up, and once nb is up S3 sinks the pull-up's 43 nA (the sizing's figure) and the start-up stays off. The start-up therefore holds whenever en is high and the bias is off, not only on a rising en.

The testbenches are written by `ladis/bench.tcl` and run by signoff on the extracted cells with input_clamp's guard load: `buffer_dc.sp` (offset, pad current and supply current over the 50 mV grid, en high and en low), `buffer_loop.sp` (loop gain of the unity feedback at 0.5, 1.65 and 2.8 V), `bias_start.sp` (the bias from standby and from a forced off state), `standby.sp` (pad current with en low, described below) and `clamp_standby.sp` (the clamp current swept into the whole block, en low and en high). `buffer_wake.sp` is written but does not run to its end on the extracted cells and is not in the sign-off configuration (`signoff/pending`). It runs an ideal source and a 100 MOhm, 10 pF electrode at 0.5 and 2.8 V and prints each wake time, the electrode current before en and the charge through the electrode after it. The electrode current is read in the electrode's resistor, and the standby operating point takes 1e15 Ohm at every node without the transient fallback, as in `bias_start.sp`. Run outside CI on the extracted cells of a sign-off run at tt, ss and ff, both sources stopped 65 to 97 ns after en at 0.5 V with a time step too small at a pad-side diode_pw2nd_05v5, where the guard had left the pad by 0.1 V during the start-up. At 2.8 V both ran to 100 us and read 96 to 99 us, with 12.2 to 12.6 pC through the ideal source. `doc/studies/wake.md` gives the causes.

`buffer_loop.sp` reads the loop gain with the loop closed, at the tracking buffer's output, which the deck puts on the guard apart from the inverting input `fb`. A 0 V source and a current source between them carry a voltage injection and then a current injection at each level, and Middlebrook's double-injection formula T = (Tv·Ti − 1)/(Tv + Ti + 2), which Tian et al. (2001) showed to be exact, joins the two. A second copy of the block in the same deck breaks the loop at the same node at 1.65 V, closed at DC through 1e12 H and driven into `fb` through 1 F, and the deck prints the difference of the two margins, which the row `track_loop_agreement` holds to 5 degrees. The inductor also takes the 8.7 pF of the inverting input off the output, so the broken copy reads about 3 degrees less and a unity-gain frequency about 1.2 times higher. The deck used before read v(guard)/(v(gate) − v(guard)) with the pad driven, which counted the pad's direct path through the pad-to-guard capacitance and read 94 to 104 degrees on an earlier sizing.

| Corner | Margin at 0.5 / 1.65 / 2.8 V | Unity gain at 0.5 / 1.65 / 2.8 V | Broken loop at 1.65 V |
|---|---|---|---|
| tt | 62.8 / 58.7 / 67.9° | 11.2 / 24.1 / 16.9 kHz | 55.6° at 28.8 kHz |
| ss | 63.1 / 59.3 / 68.7° | 9.8 / 21.5 / 15.1 kHz | 56.0° at 25.6 kHz |
| ff | 62.6 / 58.2 / 66.7° | 13.2 / 27.8 / 19.6 kHz | 55.2° at 33.6 kHz |

`bias_start.sp` holds the bias and the tracking buffer, with a 30 pF capacitor standing in for the guard, and leaves the clamp out. A guard that leaves the pad by 0.1 V forward-biases a pad-side diode_pw2nd_05v5, and ngspice-45 stops there with a time step too small (see Clamp benches), while the start of the bias does not depend on the guard. The start time is the last time that nb or pb is more than 10 mV from its final level, read once with en rising from standby and once with en high from the start and nb, pb and the start-up node forced off by `.ic`. In standby the buffer's load stacks leave nodes between off devices on femtoamperes, and the operating point failed every stepping method and fell back to ngspice's transient operating point. The deck therefore puts 1e15 Ohm from every node to ground (`rshunt`, 3.3 fA at most against the microamperes that it reads) and turns the fallback off. The forced run prints its start time only if its operating point held nb off.

| Corner | From standby | Forced off | Final supply current | Peak supply current |
|---|---|---|---|---|
| tt | 3.44 us | 4.56 us | 1.48 uA | 332 uA |
| ss | 3.44 us | 4.84 us | 1.19 uA | 317 uA |
| ff | 3.27 us | 4.17 us | 1.88 uA | 348 uA |

The figures of both tables come from `signoff run signoff/guarded_input.toml` in the tree of this change (`build/signoff/guarded_input/spec/buffer_loop` and `spec/bias_start`). The final supply current of the bias bench includes the tracking buffer, whose sink bias is still settling at 50 us.

## Channel buffer

The channel buffer drives `out`, which the block hands to the 8-to-1 multiplexer. It is placed as `Xchannel gate out out en en_b nb pb vdd vss channel_buffer`, so it follows the buffer gate node with its inverting input `fb` on its own output. Its load is the mux's sampling capacitor (the spec's 4 pF) behind the mux's on-resistance limit of 5 kOhm. `ladis/size_channel.tcl` sizes it from the slot time, the settling band, the load and the current that the tracking buffer's share leaves, and `doc/channel_buffer.md` describes the circuit. Four testbenches of `ladis/bench.tcl` hold the four cells of the block and the channel buffer.

| Deck | What it runs | Figures |
|---|---|---|
| `channel_dc.sp` | the pad over the 50 mV grid from an ideal source, en high, with the channel buffer on a supply source of its own | `error_max` (largest \|out − pad\|, mV), `idd_channel` (uA) |
| `channel_standby.sp` | the same sweep with en low | `idd_channel_standby` (nA) |
| `channel_settle.sp` | the pad held at 2.8 V and the load, precharged to 0.5 V, joined to out at 1 us, then the reverse | `t_settle_up`, `t_settle_down` and the larger, `t_settle` (us from the join) |
| `channel_loop.sp` | the loop gain by double injection between out and fb, as in `buffer_loop.sp`, with the load on out, at 0.5, 1.65 and 2.8 V | each level's margin and unity-gain frequency, `phase_margin` (deg) and `ugf` (Hz), the lowest of each |

The settling band is the spec's settling accuracy in LSBs of the input span at its bit count, 0.5 × 2.3 V / 4096 = 281 uV. The load is precharged by `.ic` and joined by an ideal switch in series with 5 kOhm. The final value is out just before the join, where the buffer sits at its DC point for the input and the load draws no DC current. The settling time is the last time that the load is outside the band, on a 2 ns step, so a load that has not settled reads the run's end (twice the slot time after the join) and never zero. The run keeps ngspice's abstol and chgtol, because those of the current benches stopped the time step at the join, and its reltol is a tenth of the band at 2.8 V. A DC sweep or a transient that stops early leaves ngspice a plot of the part that ran, and figures read from it can look like a pass, so these decks read a sweep or a run only if it reached its end. Signoff runs ngspice in its HSPICE compatibility mode (`hs a` in its run logs), where every level of the enabled sweep needed gmin stepping. The enabled sweep of the tt deck of a sign-off run took 35 s in that mode against 3.6 s in the default mode when it was run alone outside CI, so the standby sweep is a deck of its own and the 40 mismatch samples of the error run the enabled sweep alone. `tests/bench.test` runs the three decks on behavioural cells (`tests/cases/channel`) to check each figure, the worst-case picks and the stopped runs.

The figures below come from `signoff run signoff/guarded_input.toml` on the extracted cells, in the CI run of 32a4d16 on a clean clone (`build/signoff/guarded_input/spec/values.csv`).

| Row | Limit | tt | ss | ff | 40 samples at tt |
|---|---|---|---|---|---|
| channel_error, out minus pad | 10 mV | 0.150 mV | 0.182 mV | 0.188 mV | 0.14 to 5.67 mV |
| channel_settle, ideal source on the pad | 5 us | 5.16 us | 5.77 us | 5.82 us | |
| channel_phase_margin | 45° | 56.7° | 62.4° | 49.6° | |
| channel_active_current | 0.9 uA | 0.902 uA | 0.909 uA | 0.958 uA | |
| channel_standby_current, DC with en low | 6 nA | 0.08 pA | 0.06 pA | 0.14 pA | |

The error limit is ladis's own and is stated with its reason in `sizes.md`. The error, its mismatch row, the margin and the standby current are binding. The settling time and the active current miss their rows, so both are stretch rows and are listed in `signoff/pending` with these figures. The settling figures hold with an ideal source on the pad and the load behind 5 kOhm. With the electrode on the pad the settling takes longer (failing), because the buffer's input kicks the gate node and the pad at the join and the pad recovers slowly through the electrode. Behind a lower on-resistance than 5 kOhm out rings, and the settling takes longer too (failing). The standby current is a DC solution with en low, which the block reaches only once the class-AB gates vabp and vabn have drifted off after en falls (`doc/channel_buffer.md`). The sizing predicts 4.83 us of settling, a 3σ error of 9.7 mV and 0.90 uA. The 40 mismatch samples read at most 5.67 mV against the predicted 3σ of 9.7 mV. The largest of 40 samples of a normal spread sits near 2.2σ, which puts σ near 2.6 mV against the predicted 3.2 mV. The schematic cell with an ideal source on its input read 4.54 to 4.85 us of settling and 64 to 75° of margin (`doc/channel_buffer.md`), so the extracted cell's wiring (1.78 pF) and the path through the input clamp cost about 0.6 to 1 us.

The fault `channel_clip` feeds the output pfet MPO through an added diode-connected pfet (1 × 10 um) from vdd, so out clips below the top of the input range, and `channel_error` must fail with it. In the sign-off run of this change the fault's copy read `error_max` of 67, 73 and 60 mV at tt, ss and ff (`build/signoff/guarded_input/faults/channel_clip`), against 0.15 to 0.19 mV on the clean cell.

## Standby testbench

While en is low the standby gate joins the guard to the gate node, so the pad carries whatever current the guard's junctions leave over. `standby.sp` joins the four cells as the block does, holds en low from the start and sweeps the pad over the 50 mV grid of the input range from an ideal source. It prints in pA the largest magnitude of the pad current (`iin_standby`), the current into the pad at the bottom, middle and top of the range (`iin_low`, `iin_middle`, `iin_high`) and the largest sum of the pad, supply, ground and enable currents (`isum_standby`). The sweep uses Gear integration with gmin and abstol of 1e-16 and chgtol of 1e-19, three decades under the 1 pA row. The row `standby_pad_current` holds `iin_standby` to 1 pA at 27 °C, so that a 100 MΩ electrode sits within 0.1 mV of its source when en rises, once the pad has relaxed from the fall of en. That fall pulls the pad off its source through the input pairs' channel charge, as the wake study finds for the rising edge. The row `standby_current_sum` holds the sum to 0.1 pA. `buffer_dc.sp` runs the same standby sweep after its enabled one.

`buffer_dc.sp` used to take one operating point a level, and these went wrong in the load stacks of the tracking buffer. In standby the p+ nodes between their off pfets sit at vdd on a few femtoamperes of leakage, and at 27 °C Newton moves them by about 10 mV from one iteration to the next. ngspice's test of 1 µV plus reltol times the voltage is then never met, so the direct iteration, gmin stepping and source stepping all failed, and ngspice fell back to a 10 µs transient whose last point it keeps as the operating point. That point had not settled. At tt its junction capacitance was still charging through vss, and 38.7 nA flowed through the pad. The sweep therefore takes a vntol of 20 mV, which those nodes meet while every current is still held by reltol and abstol, and it turns the transient fallback off (`optran 1 1 1 0 0 0`). A level that does not converge then stops the sweep and no figure is printed, which signoff reports as an ngspice error and a missing figure (`tests/bench.test` shows both on a node that has no operating point).

The state that the sweep reads is the circuit's own. `doc/studies/standby_state.py` reran the tt deck of the sign-off run at commit 52abdd6 (`build/signoff/guarded_input/spec/standby/tt`) by other methods, with the schematic cells of `signoff sim signoff/guarded_input.toml standby --corner tt --schematic` for the last row, and the pad current agreed within 0.04 pA at each level.

| Method | 0.5 V | 1.65 V | 2.8 V | Current sum |
|---|---|---|---|---|
| dc sweep up, as the bench | 11.665 pA | 11.665 pA | 11.659 pA | 0.048 pA |
| dc sweep down | 11.666 pA | 11.666 pA | 11.659 pA | 0.053 pA |
| reltol 1e-5 | 11.665 pA | 11.665 pA | 11.659 pA | 0.050 pA |
| reltol 1e-2 | 11.665 pA | 11.665 pA | 11.664 pA | 0.015 pA |
| vntol 5 mV | 11.665 pA | 11.665 pA | 11.659 pA | 0.052 pA |
| vntol 50 mV | 11.665 pA | 11.665 pA | 11.659 pA | 0.049 pA |
| gmin 1e-17 S | 11.677 pA | 11.681 pA | 11.683 pA | 0.028 pA |
| reltol, gmin, abstol and chgtol ten times tighter | 11.677 pA | 11.681 pA | 11.677 pA | 0.029 pA |
| transient from en high, each level held 1000 s | 11.658 pA | 11.631 pA | 11.636 pA | 0.050 pA |
| transient from en high, each level held 10000 s | 11.662 pA | 11.685 pA | 11.676 pA | 0.050 pA |
| schematic bias, tracking buffer and standby gate | 11.664 pA | 11.662 pA | 11.652 pA | 0.073 pA |

The runs with gmin at 1e-17 S read 12 to 24 fA more, under 3 % of the 1 pA row. reltol and vntol move the pad current by 5 fA at most over their ranges. The schematic input_clamp carries the kit's rs_int, on which the sweep stops, so the last row puts the signed input_clamp beside the other three schematics.

## Clamp benches

`clamp_cell.sp` drives the clamp current into the pad of input_clamp alone, and `clamp_standby.sp` does the same with the whole block attached and the standby gate's guard side and well read through 0 V sources, once with en low and once with en high (`.param enable`, set by the rows' `at = {enable = [0, 1]}`). Both sweep the clamp current in DC from zero to +0.5 A and to -0.5 A and read the steady clamp. The gate charges through the series resistor into the secondary diodes and the gate load for longer than the 100 ns pulse lasts, so the steady level bounds the pulse's peak.

The benches do not run the pulse as a transient. ngspice-45 starts the forward-biased sidewall charge of a diode from the bottom junction's continuation term, and diode_pw2nd_05v5 has a sidewall potential of 0.2 V against 0.729 V at the bottom, so its charge steps by 0.32 V times the sidewall capacitance at 0.1 V forward. A lone diode_pw2nd_05v5 ramped through 0.1 V stops with a time step too small, and one without perimeter does not. The narrow units of the redrawn cell carry four times the sidewall of the first cell, and the pulse stopped at the pad-side units' turn-on at every corner. Looser charge tolerances let it pass but gave gate voltages of tens of volts, while the DC sweep of the same extracted cell to -0.5 A reads a gate of -1.497 V at tt (clamp_cell in the CI run of bea4012). The open item stands in `signoff/pending` as a 'tool:' row.

## Set-up and use

The project runs on the chip machine, which carries ngspice, Magic, Netgen, KLayout, xschem and the sky130A kit in `$PDK_ROOT`. It also needs `signoff`, the machine's sign-off command, which runs the kit's DRC and LVS, extracts the layout and simulates our testbenches over corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that `signoff/pending` lists.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | characterises the devices, sizes the cells, writes the netlists and layouts, extracts them and runs `signoff run signoff/guarded_input.toml` |
| `make test` | runs the unit tests (`tclsh tests/all.tcl`) |

The steps can also be run one at a time with `make char`, `make size`, `make netlist`, `make layout` and `make signed`. `.ci/run` is the CI script.

The limits are the locked files in `signoff/`, copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here.

## Generated views

Every step writes what it generates under `build/`, and each later step reads what the step before it has just written. The views that are committed (the device tables, sizes and predictions, schematics and symbols, SPICE netlists, testbenches and LEF) go to `build/views/`, in the same folders as in the tree. Sign-off reads the netlists, testbenches and LEF from there, and its `rebuilt` check compares each committed view with the one just built. A commit whose views were not regenerated therefore fails sign-off.

| Committed | Built by | Step |
|---|---|---|
| `char/*.tcl` | `build/views/char/` | `make char` |
| `blocks/guarded_input/sizes.tcl`, `sizes.md`, `predicted.tcl` | `build/views/blocks/guarded_input/` | `make size` |
| `blocks/guarded_input/*.sch`, `*.sym`, `*.spice`, `*.sp` | `build/views/blocks/guarded_input/` | `make netlist` |
| `lef/*.lef` | `build/views/lef/` | `make layout` (the GDS and `.mag` files stay in `build/guarded_input/`) |

After a change to a spec or to ladis, `make regenerate` empties `build/views/`, runs the characterisation, size, netlist and layout steps and copies the three groups `char/`, `blocks/` and `lef/` over the tree. The diff of those folders is then read and committed with the change. The characterisation grid does not follow the spec, so a changed spec leaves the tables as they are.

signoff's rebuilt check compares whitespace-separated tokens, so it would pass a file that differs only in spacing. ladis holds byte-identical output with its own determinism test, `make determinism` (`tests/determinism.tcl`). It runs the size, netlist and layout steps twice from `specs/sensor_input.tcl` into `build/determinism/one` and `two`, on the tables just built, and compares the two folders file by file, GDS and `.mag` files included. The second generation runs from a copy of the sources in `build/determinism/source`, so a view that carries the project's own path fails too. A failure names the first file that differs and the byte offset and line where it parts. Magic stamps every `.mag` file with the time of writing, so the layout script sets one fixed stamp, as it does for the GDS dates. `tests/determinism.test` shows the check failing on a copy of the project whose size emitter writes the time (`tests/cases/determinism/stamp.patch`) and on one whose size files name the spec by its whole path (`root_path.patch`).

`make test` fails when any test is skipped and names each one. tcltest counts the tests that `-match` or `-skip` leave out as skipped too, so a run of part of a file exits 1 as well. A failing test that `signoff/pending` lists as `ladis:misses:NAME` is printed as a listed miss and does not fail the run, and a listed test that passes again fails it until its row goes (`tests/runner.test`).

## Deviation from the kit: the diodes' series resistance

The kit's diode cards set `rs_int` to 981e-12 (diode_pw2nd_05v5) and 600e-12 (diode_pd2nw_05v5), and ngspice divides it by the instance area, which the extraction writes in um². A 2000 um² diode then has about 0.5 pOhm in series. That conductance breaks the solution of any node fed through a resistor, and ngspice reports no error.

The probe is `tests/probe.test`. A 2000 um² diode_pw2nd_05v5 whose anode is fed from 2.5 V through 66 kOhm, with its cathode at 2.5 V, solves to 0.155 V with the kit's value. With `rs_int` given in Ohm·um² (981 and 600, the card's numbers without the 1e-12) the same node solves to 2.500 V. The same test holds a pad-side pair 20 mV from an ideal guard. Fixed, it reads the pad current that the characterised saturation currents give (3.36 pA and 1.91 pA for the two signs at tt and 27 °C). Unfixed, it reads exactly 0 A.

We therefore sign off on our own extracted netlist. `make signed` takes the netlist of `signoff extract` and sets `rs_int=981` or `rs_int=600` on every kit diode (`ladis/extract.tcl`), and the configuration points `extracted` at the result in `build/signed/`. The characterisation decks and the sizing equations use the same series term.

## Wiring resistance of the clamp path

input_clamp is signed off on an extraction with capacitance only (`parasitics = "c"`), and the clamp bench places the computed contact, metal and well resistance of the clamp path at the pad and the two rails. The sizing step computes these resistances from the drawn contact counts, the metal planes and R_well, and writes them to `blocks/guarded_input/sizes.tcl` (`path_pad`, `path_vdd`, `path_vss`). `tests/contacts.test` draws one 1 × 40 um unit of each diode with the kit's generator, as the layout does with shared tap rows, and counts its contacts against the sizing step's count. The tap contacts of a whole array are counted as the layout draws them, a row along each long side of every unit shared with its neighbour and a row at each end.

We do not use Magic's resistance extraction here because it fails on the diodes. It joins each diode's well terminal at a single point and reaches it through the well's sheet resistance, so the well side of every diode array reads several ohms on top of the card's series term. `doc/studies/well_resistance.py` computes the resistance from each port to each diode group's terminals in an rc-extracted netlist. `make PARASITICS=rc` runs the whole flow with rc extraction for a look at this, and the open item stands in `signoff/pending` as a 'tool:' row.

Where the rc extraction can be read, it gives less than the computed path. In the run of `make PARASITICS=rc` on the first drawn cell (units of 5 × 40 um), the metal and contacts from the pad port to the anodes of pad_vdd read 0.058 Ohm and to the cathodes of pad_vss 0.036 Ohm, against the computed `path_pad` of 0.23 Ohm of that cell. It was not rerun on the redrawn cell. The rail ports reach their diodes only through the well side, so their share of the path cannot be read from this extraction.

## Device tables

`make char` runs ngspice on a fixed grid of tt, ss and ff at 0, 27 and 85 °C (with the ll and hh corners for the resistor) and writes the tables to `build/views/char/`, from which `make regenerate` copies them to `char/`. The grid does not follow the spec, so a spec never rewrites a table. The sizing steps read the tables through `ladis/tables.tcl`, which interpolates inside the grid and refuses any point outside it, naming the value and the range.

| Table | Figures | Conditions |
|---|---|---|
| diode_pw2nd_05v5, diode_pd2nw_05v5 | js, jsw, n, rs, forward voltage against current density | ±10 mV on two geometries of equal area and different perimeter, and a forward sweep of a 400 µm² diode to 0.5 A |
| | junction capacitance per area and per perimeter | AC at 1 MHz on the same two geometries at 0, 0.5, 1.65, 2.8 and 3.3 V reverse bias |
| diode_ps2nw, diode_ps2dn, diode_pw2dn | js, jsw, n | ±10 mV on the same two geometries |
| | largest departure of the reverse current from js·A + jsw·P | 0.5, 1.65, 2.8 and 3.3 V reverse bias on the same two geometries |
| | junction capacitance per area and per perimeter | as for the kit diodes |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | gm/ID and \|Vgs\| against ID/W, 100 pA/µm to 10 µA/µm | W = 10 µm, L = 0.5, 1, 2 and 4 µm, \|Vds\| = 1.65 V, source and bulk tied |
| | Early voltage ID/gds at the same points | gds from the same devices at \|Vds\| = 1.6 and 1.7 V |
| | Vt against W (0.42 to 20 µm) and L | constant current of 100 nA·W/L at \|Vds\| = 0.1 V |
| | σ(Vt) at six sizes from 1 × 0.5 to 40 × 10 µm | 40 samples of each size from the kit's tt_mm, ss_mm and ff_mm sections, `.option seed=1` |
| | Ron against W (0.42 to 50 µm, L = 0.5 µm) from 0.5 to 2.8 V | gate drive of 3.0, 3.3 and 3.6 V, the nfet's gate at the drive and its bulk at 0 V, the pfet's gate at 0 V and its bulk at the drive, ±5 mV about the input |
| res_high_po | sheet and end resistance against width, tc of the sheet | 1 V on lengths of 10 and 100 µm |

gm/ID is the slope of ln ID against Vgs in a 1 mV sweep of the gate, read in the source, where no junction leakage flows. For the Early voltage the gm/ID devices are repeated 50 mV either side of their drain voltage, and gds is the difference of the two source currents at the Vgs of each density, over 0.1 V. The sizing step can then take the intrinsic gain of a device as gm/ID times VA, for example 18.3 /V × 81.7 V ≈ 1500 for an nfet of L = 4 µm at 10 nA/µm. A cascode device multiplies the output resistance below it by its own gain. Ron is read from the kit model's own drain current (`@m[id]`) rather than from the sources, because an off switch leaks thousands of times its channel current into the bulk. Every run writes its deck, log and data to `build/char/`, and a run whose log shows an ngspice error, a failed gmin or source step, or a missing vector stops the step.

The figures below are read at tt and 27 °C with the lookups of `ladis/tables.tcl` from the committed tables, which `make char` rebuilds byte for byte.

| Figure | nfet_g5v0d10v5 | pfet_g5v0d10v5 |
|---|---|---|
| Vt, W = 10 µm, L = 1 µm | 0.781 V | 1.046 V |
| gm/ID at 10 nA/µm, L = 1 µm | 18.0 /V | 20.0 /V |
| \|Vgs\| at 10 nA/µm, L = 1 µm | 0.643 V | 0.909 V |
| VA at 10 nA/µm, L = 1 µm | 18.3 V | 9.9 V |
| VA at 100 nA/µm, L = 1 µm | 21.4 V | 12.5 V |
| VA at 10 nA/µm, L = 4 µm | 81.7 V | 25.2 V |
| VA at 100 nA/µm, L = 4 µm | 112 V | 43.4 V |
| σ(Vt) at 100 µm² | 0.91 mV | 1.36 mV |

Note that VA does not grow steadily with L, because the kit's cards are binned in length and every bin has its own output-conductance terms. The nfet reads about the same VA at L = 2 and 4 µm in weak inversion, and the pfet reads less at L = 2 than at L = 1 µm up to about 20 nA/µm. A lookup between two grid lengths blends those bins and does not stand for the model at that length, so a design should sit on a grid length where the gain matters. At 10 µA/µm and L = 4 µm the pfet needs |Vgs| = 2.69 V and is close to leaving saturation at 1.65 V, so its VA drops to 32 V there.

| Input | Ron of a transmission gate of two 10 µm devices at a 3.3 V drive |
|---|---|
| 0.5 V | 250 Ω |
| 1.65 V | 548 Ω |
| 2.8 V | 854 Ω |
| largest over 0.5 to 2.8 V | 1310 Ω at 2.2 V (1719 Ω at 1.9 V with a 3.0 V drive) |

One point of each table is compared at tt and 27 °C with a hand calculation from the model cards or with a second ngspice run, in `tests/characterise.test` (diodes and resistor) and `tests/characterise_fet.test` (transistors and junction capacitance). The ratios below are those of `tclsh tests/all.tcl characterise_fet` on the committed tables.

| Figure | Compared with | nfet | pfet | Band |
|---|---|---|---|---|
| gm/ID at 10 nA/µm, L = 1 µm | @m[gm]/@m[id] of an operating point at the table's \|Vgs\| | 1.000 | 1.000 | 3 % |
| VA at 10 nA/µm, L = 1 µm | @m[id]/@m[gds] of the same operating point | 1.000 | 1.000 | 10 % |
| Vt, W = 10 µm, L = 1 µm | max-gm extrapolation at \|Vds\| = 0.1 V | 0.951 | 1.033 | 10 % |
| Ron, W = 10 µm, L = 0.5 µm (nfet at 0.5 V, pfet at 2.8 V) | card mobility with its degradation, rdsw and the diffusion ends, over Vgs − Vt | 1.049 | 1.032 | 8 % |
| σ(Vt), six sizes | card mismatch term over √(W·L) | 0.83 to 1.18 | 1.01 to 1.40 | 0.75 to 1.5 a size, rms within 20 % |

The junction capacitance of both diodes at 0 and 3.3 V matches cj·A/(1 + V/pb)^mj + cjsw·P/(1 + V/php)^mjsw of the cards to four digits. The Vt band is wide because the constant-current point sits near the knee, while the max-gm line extrapolates strong inversion.

The six σ(Vt) points of the nfet lie between 0.83 and 1.18 times the card's 8.2 mV·µm over √(W·L), and those of the pfet between 1.01 and 1.40 times its 12 mV·µm. The 1.40 belongs to the pfet's smallest size, whose 40 offsets are the 241st to 280th draws of the seed. In a probe deck with five sizes a device, the same 40 draws fell on the pfet's 2 × 1 µm size and read 1.41 there, so the spread is in those draws and not in the device. The sample σ of 40 draws has a standard error of about 11 %, and the point is kept as drawn.

### Well junctions

The guard node of input_clamp carries three wells whose junctions the extracted netlist does not hold. Their tables give the reverse leakage and the capacitance of a drawn well from its area and perimeter.

| Table | Junction | Kit model |
|---|---|---|
| diode_ps2nw | n-well to substrate | the `.model` of `ngspice/parasitics`, with the capacitance multipliers of `ngspice/corners/<process>/nonfet.spice` |
| diode_ps2dn | deep n-well to substrate | subcircuit of the combined library |
| diode_pw2dn | isolated p-well to deep n-well | subcircuit of the combined library |

The combined library has no n-well junction. The deck of diode_ps2nw therefore includes the kit's plain `.model` file and sets its two multipliers as `.param` lines, with the values that ladis reads from the corner file of the same process. A multiplier that is missing, set twice or not a plain number stops the step. The table names both files and lists the multipliers of each process.

All three models take the instance area in µm² and the perimeter in µm, as the kit's own subcircuits pass them. The isolated p-well resistor, for one, gives diode_pw2dn an area of (l + dl)·w/2 with l and w in µm. ngspice does not apply `.option scale` to a diode's area or perimeter, so the library's scale of 1e-6 leaves them as written. The cards carry factors of 1e-12 and 1e-6 that put cj in F/µm² and cjsw in F/µm, and js and jsw stand as written in A/µm² and A/µm, although the card's comments give them per m² and per m.

The lookups are those of the kit diodes. `::ladis::tables::diode` returns js, jsw and n, `junction_cap` returns the capacitance, and `::ladis::tables::reverse_current MODEL PROCESS TEMP AREA PERIM` returns the reverse leakage in A for any diode of the tables, the two kit diodes included. A well junction has no forward sweep and no rs, so `vf`, `vf_curve` and `reference` refuse it. The two subcircuits keep the kit's series term of 900e-12 Ohm over the area, which they take no parameter to override, so the decks read every junction current in the cathode source, which no resistor feeds.

The reverse current is flat in bias. ngspice rounds the diode's reverse region with a cubic term, which takes 0.018 % (0 °C) to 0.040 % (85 °C) off the current at 0.5 V and less at 1.65, 2.8 and 3.3 V. Each table point records this departure as `flat`, and `reverse_current` returns js·A + jsw·P. A point whose `flat` exceeded 1 % would also carry the reverse current at each bias, and the lookup would then return the largest of them.

The figures below are read with the lookups of `ladis/tables.tcl` from the tables that `make regenerate JOBS=3` wrote in commit 350942d. The saturation currents are the same at tt, ss and ff, because the cards vary only the capacitance with the process.

| Junction | js at 27 °C | jsw at 27 °C | js at 85 °C | jsw at 85 °C | n |
|---|---|---|---|---|---|
| diode_ps2nw | 2.65e-18 A/µm² | 3.00e-18 A/µm | 5.51e-15 A/µm² | 1.14e-14 A/µm | 1.079 |
| diode_ps2dn | 3.99e-17 A/µm² | 5.13e-16 A/µm | 4.18e-14 A/µm² | 9.30e-13 A/µm | 1.079 |
| diode_pw2dn | 9.44e-18 A/µm² | 4.60e-18 A/µm | 1.37e-14 A/µm² | 1.19e-14 A/µm | 1.079 |

| Well | Area | Perimeter | Leakage at 27 °C | Leakage at 85 °C |
|---|---|---|---|---|
| n-well on the substrate (diode_ps2nw) | 20,000 µm² | 600 µm | 54.8 fA | 117 pA |
| deep n-well on the substrate (diode_ps2dn) | 20,000 µm² | 600 µm | 1.11 pA | 1.39 nA |
| isolated p-well on deep n-well (diode_pw2dn) | 9,000 µm² | 400 µm | 86.8 fA | 128 pA |

| Junction at tt, 27 °C | Per area at 0 V | Per area at 3.3 V | Per perimeter at 0 V | Per perimeter at 3.3 V |
|---|---|---|---|---|
| diode_ps2nw | 0.0900 fF/µm² | 0.0370 fF/µm² | 0.576 fF/µm | 0.357 fF/µm |
| diode_ps2dn | 0.0774 fF/µm² | 0.0295 fF/µm² | 0.817 fF/µm | 0.550 fF/µm |
| diode_pw2dn | 0.382 fF/µm² | 0.201 fF/µm² | 0.374 fF/µm | 0.236 fF/µm |

At ss the capacitance at 0 V is 5 to 21 % higher than at tt, and at ff 5 to 21 % lower.

`tests/parasitic.test` compares each table with its card. The leakage of each well above is compared at tt with js·A + jsw·P under ngspice's temperature law, which scales the area term with n and the sidewall term with an emission coefficient of 1. The capacitance per area and per perimeter is compared at 27 °C, 0 and 3.3 V with cj/(1 + V/pb)^mj and cjsw/(1 + V/php)^mjsw, at tt for all three and at ss for diode_ps2nw, whose ss multipliers lie furthest from 1. The ratios below are those of these hand calculations on the tables of commit 350942d.

| Figure | diode_ps2nw | diode_ps2dn | diode_pw2dn | Band |
|---|---|---|---|---|
| Leakage of the well above, tt, 27 °C | 1.00000 | 1.00000 | 1.00000 | 2 % |
| Leakage of the well above, tt, 85 °C | 1.00000 | 1.00000 | 1.00000 | 2 % |
| cj and cjsw at 0 and 3.3 V, tt, 27 °C | 1.00000 | 1.00000 | 1.00000 | 1 % |
| cj and cjsw at 0 and 3.3 V, ss, 27 °C | 1.00000 | | | 1 % |

## Results

These figures come from the sign-off of `.ci/run` on a clean clone of commit bea4012 (`build/signoff/guarded_input/spec/values.csv` and the run logs under `spec/`). input_clamp is the redrawn cell of 124 diode_pw2nd_05v5 units of 1 × 40 um a side on the outer arrays and 52 units on each pad-side array, 193.58 × 238.84 um (46,235 um²). The first cell had 44 diode_pd2nw_05v5 and 32 diode_pw2nd_05v5 units of 5 × 40 um on the outer arrays and 12 units a pad-side array, 15,200 um² of outer junction against 9,920 um² now.

The clamp_cell bench sweeps the clamp current to +0.5 A and to -0.5 A into the pad of the extracted input_clamp, with ideal rails and the computed path resistance (contacts, metal and R_well). The gate limits are 5.5 V and -2.0 V.

| Corner | Rail | Temperature | gate_max | Margin | gate_min | Margin |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 27 °C | 4.885 V | 0.615 V | -1.497 V | 0.503 V |
| ss | 3.3 V | 27 °C | 4.881 V | 0.619 V | -1.493 V | 0.507 V |
| ff | 3.3 V | 27 °C | 4.891 V | 0.609 V | -1.501 V | 0.499 V |
| tt | 3.6 V | 27 °C | 5.185 V | 0.315 V | | |
| ss | 3.6 V | 27 °C | 5.181 V | 0.319 V | | |
| ff | 3.6 V | 27 °C | 5.191 V | 0.309 V | | |
| tt | 3.6 V | 0 °C | 5.303 V | 0.197 V | -1.583 V | 0.417 V |
| ss | 3.6 V | 0 °C | 5.300 V | 0.200 V | -1.579 V | 0.421 V |
| ff | 3.6 V | 0 °C | 5.308 V | 0.192 V | -1.587 V | 0.413 V |

The sizing step predicts 4.958 V and -1.570 V at tt, 3.3 V and 27 °C (`predicted.tcl`), and a guard of -0.989 V under -0.5 A, which the bench reads to the millivolt. The bench's gate sits 73 mV less negative than predicted, because it places the pad's path resistance outside the cell's pad port, where it lowers the voltage across the series resistor and so the secondary current.

The standby bench reads the pad current of the four extracted cells with en low over the 50 mV grid. The matched outer arrays take it from 11.67 pA on the first cell to 0.043 pA. Positive figures flow into the pad.

| Corner | 0.5 V | 1.65 V | 2.8 V | iin_standby | Current sum |
|---|---|---|---|---|---|
| tt | -0.0435 pA | -0.0083 pA | -0.0262 pA | 0.0435 pA | 0.154 pA |
| ss | -0.0435 pA | -0.0092 pA | -0.0280 pA | 0.0435 pA | 0.153 pA |
| ff | -0.0435 pA | -0.0092 pA | -0.0280 pA | 0.0435 pA | 0.153 pA |

At 85 °C the sweep stops at 0.55 V at every corner (`ladis:misses:standby_85c`). The sizing step predicts a net reverse current into the guard of 0.112 pA at 27 °C, of which 0.0070 pA sits in the junctions that the extraction holds, and 157 pA at 85 °C (`sizes.md`, row standby_guard_current). At 85 °C the wells carry most of it: the isolated p-well of the guard over its tubs at vdd against the guard's n-well on the substrate. That current leaves through the pad in standby. At 1.65 V and tt the bench reads 0.0083 pA out of the pad against the 0.0070 pA predicted for the extracted junctions. At 0.5 V it reads 0.0435 pA, six times the prediction, so the bottom of the range carries a current that the sizing does not count. Both stay under a twentieth of the 1 pA row.

clamp_standby sweeps the same clamp current into the whole block. With en low the standby gate's channel carries 12 to 13 uA and its junctions under 1 pA at tt, because the gate node sits only a secondary diode's drop from the guard in the steady clamp.

| Corner | en | gate_max | gate_min |
|---|---|---|---|
| tt | low | 4.361 V | -1.012 V |
| tt | high | 4.607 V | -1.172 V |
| ss | low | 4.358 V | -1.011 V |
| ss | high | 4.624 V | -1.196 V |
| ff | low | 4.367 V | -1.015 V |
| ff | high | 4.596 V | -1.156 V |

The buffer rows on the same run are in the table below. The offset is the largest |v(guard) - v(gate)| over the 50 mV grid, and the phase margin reads high by the method described above.

| Corner | Offset | Active current | Standby current, DC with en low | Phase margin |
|---|---|---|---|---|
| tt | 0.031 mV | 1.560 uA | 0.019 nA | 88.8 deg |
| ss | 0.031 mV | 1.425 uA | 0.016 nA | 89.1 deg |
| ff | 0.033 mV | 1.762 uA | 0.028 nA | 88.4 deg |
| tt, 40 mismatch samples | 0.616 mV worst | | | |

The standby current is that of the tracking buffer and the bias (`buffer_dc.sp` holds no channel buffer), a DC solution with en low. The block's supply reaches such a state only once the channel buffer's class-AB gates have drifted off after en falls (see Channel buffer). The offset bound is 1.497 mV (`sizes.md`), 2.1 uA the buffer's and bias's share of the active current, and 14 nA their share of the standby current. The bias unit current rose from 120 to 140 nA, because the matched arrays and the guard's p-well put 29.2 pF on the guard against 23.1 pF before. With the feedback opened (the fault `feedback_open`), the offset row read 123.18 to 128.53 mV in the same run.
