Design review findings
======================

The plan of ladis was read against the requirements before any part was built, and the
findings below changed it. Each row gives the failing case, how badly it hurts, the fix that
the design carries, and the test or run that covers it. Where the covering part is not built
yet, the row says so and names the part. The second table holds the cases of a second reading
of the plan, and the third those of a study of the wake-up.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's diode ``rs_int`` is divided by the area in um², so a 2000 um² diode has about
       0.5 pOhm in series. A resistor-fed anode then solves to 0.155 V instead of 2.5 V with no
       error (``tests/probe.test``), and the review saw the pad current read in steps of 122 uA.
     - blocks every row of block one
     - We sign off on our own extracted netlist, in which every kit diode carries ``rs_int`` in
       Ohm·um² (981, 600). The characterisation decks use the same values.
     - ``tests/probe.test`` (the probe, with and without the fix, and the known-answer pad-side
       pair 20 mV from an ideal guard); ``tests/extract.test``; ``make signed`` before every
       sign-off run. The current-sum check of every current bench belongs to the buffer benches,
       not built yet.
   * - 2
     - The clamp equation had no ohmic term, so it accepted a 1 um² diode and a 50 A clamp
       current. Contacts and wells add about 0.4 V at 0.5 A in a drawn cell.
     - blocks the clamp rows in silicon while CI passes
     - The clamp equations in ``ladis/size_clamp.tcl`` add the card's series term and the drawn
       path's contact and metal resistance. Magic's rc extraction fails on the diodes' wells,
       so input_clamp is signed off with ``parasitics = "c"`` and the computed path resistance
       sits in the clamp_cell bench (a 'tool:' row in ``signoff/pending``).
     - ``tests/size_clamp.test`` (50 A refused naming the gate-margin equation with the tree
       unchanged, and a larger clamp current never giving a smaller device);
       ``tests/contacts.test`` (the contacts of one drawn unit of each diode against the
       sizing step's count); the clamp_cell bench on the extracted cell at 3.3 and 3.6 V.
   * - 3
     - Cutting the four primary diodes to a quarter moves the gate by only about 50 mV, so the
       clamp rows do not catch it, and the plan named two catchers for one fault.
     - breaks a named fault
     - The cut is planted in the layout script alone, so LVS catches the size difference.
     - the fault ``diodes_quarter`` (``fails = "lvs"``) in ``signoff/guarded_input.toml``
   * - 4
     - Dropping the perimeter term moves the predicted leakage by only 9 to 13 % at 27 °C, and a
       3-sigma leakage prediction against corners without mismatch differs tenfold.
     - breaks a named fault and the prediction rule
     - A prediction bench forces the guard 200 mV from the pad with en low, where the
       diode_pd2nw_05v5 current is mostly perimeter. Offset-driven leakage is compared only
       with the worst of 40 mismatch samples.
     - not covered yet: the prediction check and the fault ``is_no_perimeter`` are not built
       (``ladis:check:prediction``, ``ladis:fault:is_no_perimeter`` in ``signoff/pending``)
   * - 5
     - With ``out`` also the guard, a channel change pulls the guard about 1 V away and
       forward-biases a pad-side diode.
     - blocks settle_time and the input current in the chip as wired
     - A separate class-AB channel buffer drives ``out``. The tracking buffer drives only the
       guard and the shield.
     - not covered yet: the system testbench (``ladis:study:system_settle``)
   * - 6
     - With the guard released in standby it drifts about 50 mV from the pad, and the wake-up
       of a 100 MOhm, 10 pF electrode takes about 3 ms.
     - blocks wake_time in use
     - A transmission gate ties the buffer gate node to the guard while en is low. The wake
       figure is the worst of an ideal source and the electrode.
     - partly: the standby gate is sized, drawn and signed off as the cell standby_gate (both
       devices in wells on ``well``, which the block ties to the guard). The wake bench
       (``buffer_wake.sp``) is written with both sources but does not run to its end
       (``ladis:misses:buffer_wake``), and row 16 shows the standby gate itself leaves the
       electrode current above 10 pA.
   * - 7
     - With trapezoidal integration the pad current rings at ±5 nA after a step, so t_wake
       reads anywhere from 7.8 to 100 us.
     - blocks wake_time
     - Gear integration in every bench that reports a current, and a rerun with reltol, the
       largest step and the tolerances ten times tighter.
     - partly: the clamp_cell and buffer benches run Gear; the known-answer case in
       ``tests/probe.test`` reads a DC junction current within 10 %. The wake rerun check is
       not built.
   * - 8
     - The supply bench sampled only 0.5 and 2.8 V, where one input pair is off, so a buffer
       drawing 3.2 uA at mid-range passed.
     - blocks active_current
     - The supply bench sweeps the leak bench's 50 mV grid with en high and low.
     - partly: ``buffer_dc.sp`` sweeps the 50 mV grid with en high (row
       ``track_active_current``) and again with en low (row ``track_standby_current``). The
       block's own supply bench belongs to the whole layout.
   * - 9
     - The spec reader refused list fields, the 85 °C limit had no field, and characterisation
       at the spec's temperatures rewrote committed tables before a refusal.
     - breaks the refusal and byte-identical invariants
     - Each field has a defined shape, the hot limit has its own field, characterisation runs
       on a fixed grid, the spec is validated whole first, and the files are written to a
       staging folder and moved in only when every equation has passed.
     - ``tests/spec.test`` (missing, unknown, garbled, wrong-length and out-of-grid fields);
       ``tests/size_clamp.test`` (the tree unchanged after a refused spec); the determinism
       test and signoff's rebuilt check in CI (row 15)
   * - 10
     - 264 testbench runs at 15 s each could not fit CI's 60 minutes on two cores.
     - breaks the CI limit
     - Runs average under 9 s on one core, a transient operating-point fallback is a defect,
       and CI prints the time of each step, testbench and fault copy.
     - ``.ci/run`` prints the step times and the bench and fault times of the sign-off report
   * - 12
     - The fault feedback_open planted only in the signed netlist is refused, because signoff
       accepts a given extraction only when it matches the schematic, and an error is no catch.
     - breaks a named fault
     - The inverting gates of MN2 and MP2 are written on ``inp`` instead of ``out`` in the sizes
       of a copy (``tests/faults/feedback_open.patch``). The schematic writer and
       ``layout/tracking_buffer.tcl`` both take the gates from the sizes, so both views open
       together and no gate floats.
     - the fault ``feedback_open`` with ``fails = "spec:track_offset"``
   * - 14
     - The wake-up step bound counted only the pad-side junctions, and the leakage equation
       missed the secondary diodes and the standby gate.
     - blocks wake_time and input_current
     - ``ladis/size_buffer.tcl`` sums the pad-side, secondary and standby gate junctions and the
       extracted wiring capacitance (1.35 pF) into C_c, holds the step to 0.7 mV and sums the
       same junctions in the leakage equation at 27 and 85 °C.
     - ``tests/size_buffer.test``; the row ``track_offset``
   * - 15
     - signoff's rebuilt check compares whitespace-separated tokens, so it does not hold
       byte-identical output alone, and a datasheet built from the sign-off tables does not
       exist yet when rebuilt runs.
     - breaks the byte-identical invariant, or CI
     - Every step writes its views under ``build/views`` and the later steps and sign-off read
       them there. Each committed group but the datasheets is a ``[[rebuilt]]`` entry, and
       ``tests/determinism.tcl`` runs the size, netlist and layout steps twice from one spec
       and compares the two build folders byte for byte.
     - ``make determinism`` in CI and ``tests/determinism.test`` (a time stamp planted in a
       copy of the size emitter fails it); rebuilt in the sign-off report
   * - 16
     - In standby the standby gate joins the guard to the gate node, so the outer diodes' reverse
       leakage (11.7 pA at 27 °C, tt, ss and ff alike) flows out of the electrode. With a
       100 MOhm, 10 pF electrode the pad sits 1.2 mV off its source before en rises, and the
       electrode current relaxes from about 12 pA with a time constant near 2 ms after wake-up,
       against the 10 pA wake figure. Found in ``buffer_dc.sp`` (``iin_standby``) and the study
       runs of the wake bench.
     - blocks wake_time in use
     - Both outer arrays are diode_pw2nd_05v5 of one unit and one count (124 units of 1 x 40 um
       each in the sizes of this change), so their reverse currents cancel at every input, corner
       and temperature. The standby guard current of ``sizes.md`` sums every junction on the guard,
       the wells included, and holds it to 1 pA at 27 °C.
     - the standby bench (``standby.sp``) on the extracted cells with the binding row
       ``standby_pad_current``, which read 0.043 pA at tt, ss and ff against 11.67 pA on the first
       cell (sign-off of ``.ci/run`` on a clean clone of bea4012); ``tests/size_clamp.test``
       (equal outer arrays, a spec whose standby current cannot be held refused with the tree
       unchanged). The 85 °C sweep does not converge on the redrawn cell
       (``ladis:misses:standby_85c``).
   * - 17
     - The loads that hold the offset for the wake step are large: the top mirror's two stacks
       of six 65 x 19.5 um pfets put 45.3 pF on its gate, which the standby switch holds at
       vdd. After en rises that gate slews about 1.2 V on the cascode branch's 70 nA, and the
       bias took 22 to 27 us to start. In a schematic run of ``buffer_wake.sp`` at tt and 0.5 V
       the guard still sat 250 mV from the pad at 100 us, and the electrode current was 2.6 nA.
       The guard settling equation counted only the guard's own capacitance.
     - blocks wake_time
     - part fixed: the start-up now pulls up through sixteen series pfets on nb, so it starts
       the bias whenever en is high and the bias is off, and nb and pb reach their levels within
       10 mV in 3.3 to 4.8 us over tt, ss and ff, from standby and forced off (sign-off of the
       change that built it). ``sizes.md`` now computes the wake-up as four terms from the
       sizes (``wake_bias``, ``wake_slew``, ``wake_guard``, ``wake_time``), which put the top
       mirror's gate at 719 us and the sink bias at 88 us of slewing, so the equation refuses
       nothing yet. A sequenced buffer (private output, ready timer, standby gate held until
       release) was studied and is not built (findings of the wake study below).
     - ``bias_start.sp`` in sign-off with the binding rows ``bias_start_time`` and
       ``bias_start_forced``; ``tests/size_buffer.test`` (wake-up terms by hand);
       ``ladis:misses:buffer_wake``
   * - 18
     - diode_pd2nw_05v5 on the vss side drops more at 0.5 A than diode_pw2nd_05v5 (1.014 V
       against 0.886 V for 44 units at 0 °C), so matching the outer arrays with it would take
       about 450 units a side and over 100 pF on the guard. The p+ in a guard n-well is also a
       vertical pnp to the substrate.
     - blocks clamp_gate_min and active_current
     - Both outer arrays are diode_pw2nd_05v5, n+ at the guard in the substrate to vss and n+ at vdd
       in an isolated p-well at the guard to vdd. The count is the larger of the two gate rows'
       needs, and the clamp candidates are taken in order of drawn area until the buffer's guard
       settling and active current accept their capacitance. The lateral well term R_well enters
       both rows, which makes the units narrow (``tests/well_mesh.test`` holds it to a resistor
       mesh).
     - ``tests/size_clamp.test`` (larger count in both orders, one unit short of the row refused,
       a larger clamp current never giving fewer or smaller units, the buffer's refusal moving to
       the next candidate); the clamp_cell bench on the redrawn cell, which read 4.885 V and
       -1.497 V at tt and 3.3 V, and 5.308 V and -1.587 V at ff, 3.6 V and 0 °C (same run). The
       bench sweeps the clamp current in DC, since a transient across the narrow units' turn-on
       does not converge in ngspice-45 (``ladis:sim:clamp_transient``).
   * - 19
     - A kick of the guard during start-up moves the pad by k = C_c/(C_c + C_e) through the
       pad-side capacitance, and the charge stays on the pad for about 2 ms. 5 fC leaves 3 pA in
       the electrode at the end of the wake time, so a 0.1 V excursion of 10 us spends the budget
       and the standby gate's channel charge takes about a third of it.
     - blocks wake_time
     - not fixed in the circuit: the output stage still starts with en. ``sizes.md`` computes the
       charge, k/(1 − k)·V_step·τ/R_e plus the standby gate's channel charge, as 1.57 fC, of
       which 1.46 fC is the standby gate.
     - ``tests/size_buffer.test`` (the channel charge by hand); the wake bench's charge figure is
       not run (``ladis:misses:buffer_wake``)
   * - 20
     - Loads sized for least gate area alone go to the narrowest device, and a six-high 5 um stack
       at 540 nA needs 0.61 V of V_SD against 0.21 V at 55 um. At 2.8 V in only about 0.5 V is
       left for the load and its cascode.
     - blocks input_current and wake_time at the ends of the range
     - checked, not yet sized for least area: ``sizes.md`` reports 2/(gm/ID) of each load and its
       cascode against VDD − V_in,max − 0.1 V and V_in,min − 0.1 V at 0 °C (top 0.243 + 0.117 V,
       sink 0.236 + 0.099 V, of 0.400 V each). The loads keep their gm/ID rule of 8.
     - ``tests/size_buffer.test`` (a case just past the headroom and one just within; 2/(gm/ID)
       against the review's simulated V_SD at both widths)
   * - 21
     - The guard settling term used C_guard alone. With a floating electrode the pad follows the
       guard by k, so the buffer sees (1 − k) of its error and settles against
       C_eff = C_outer·(C_c + C_e)/C_e + C_c.
     - blocks wake_time
     - ``sizes.md`` computes t_guard against C_eff, with the inverting inputs' gate capacitance
       in C_outer: 57.8 pF and 13.2 us for this sizing, down to the error that leaves 3 pA in the
       electrode. The older term against C_guard and the ideal source stays in ``guard_settling``.
     - ``tests/size_buffer.test`` (t_guard by hand at one point); the comparison with the wake
       bench is not run (``ladis:misses:guard_settling_predicted``)
   * - 22
     - Equal outer arrays do not cancel the wells at the guard. The kit's parasitic junctions of
       those wells carry far more at 85 °C than at 27 °C, and neither was in ladis's tables.
     - degrades margin at 85 °C
     - ladis characterises ps2nw, ps2dn and pw2dn per area and perimeter on the fixed grid and sums
       them over the well outlines with the output drains on the guard. A deep n-well at the guard
       would put its junction to the substrate on the guard (1.11 pA at 27 °C and 1.39 nA at
       85 °C for 20,000 um² and 600 um of edge by ``char/diode_ps2dn.tcl``), so the isolated p-well at the guard sits
       in a tub at vdd and the guard's n-well sits on the substrate.
     - ``tests/parasitic.test`` (one hand-checked point of each table); the row
       ``standby_guard_current`` of ``sizes.md`` against the standby bench

Cases of the second reading
---------------------------

These cases were found by reading the plan, with nothing simulated. Each is kept where it
held for the plan, with the rule that the part must follow once it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 31 31

   * - #
     - Case
     - Rule for the design
     - Status
   * - 1
     - No bench compares ``out`` with the pad, so a channel buffer that saturates at 2.5 V, or
       one whose output is stuck, passes every row while ``out`` is 300 mV wrong.
     - A gating DC check of ``out`` minus pad over the leak grid, at the corners and under
       mismatch, with a stated error limit. The wake bench fails when the final ``out`` lies
       outside it.
     - part fixed: ``channel_dc.sp`` compares ``out`` with the pad over the leak grid at tt, ss
       and ff and over 40 samples against the 10 mV limit of ``sizes.md`` (rows
       ``channel_error`` and ``channel_error_mc``), and the fault ``channel_clip`` clips the
       output below the top of the range; the wake bench of the whole block is not built yet
   * - 2
     - After wake-up the guard moves from the pad to pad plus offset. Through the pad-side
       junctions (about 4 pF) this steps a 10 pF, 100 MOhm electrode, and about 27 pA remains
       at 50 us for a 10 mV offset. A bench that reads the current at the pad pin hides it.
     - The buffer's gain and input pairs are sized for Cj/(Cj + 10 pF)·(systematic + 3σ offset)
       ≤ 1 mV, and the wake bench reads the current in the electrode's 100 MOhm resistor.
     - sizing built: ``ladis/size_buffer.tcl`` holds C_c/(C_c + 10 pF)·(V_sys + 3σ_os) ≤ 0.7 mV
       with C_c summed over the pad-side, secondary and standby gate junctions and the wiring
       (9.06 pF), and the finite-gain error at both ends in V_sys. The offset row
       ``track_offset`` gates. The wake bench reading the electrode's resistor is written but does
       not run to its end (``ladis:misses:buffer_wake``).
   * - 3
     - The standby transmission gate's source and drain junctions to VDD and VSS clamp the
       buffer gate node below the secondary diodes. Under +0.5 A they take about four times the
       resistor's rated current into a small, unrated junction.
     - Both transistors of the standby gate sit in guard-node wells (an n-well and an isolated
       p-well at the guard), so their junctions clamp to the guard beside the secondary diodes.
     - built: both devices of standby_gate sit on the port ``well`` (an n-well and an isolated
       p-well over deep n-well), which the block ties to the guard; LVS sees both bulks on
       ``well``. The clamp bench with the standby gate attached (``clamp_standby.sp``) runs at
       tt, ss and ff with en low and high (stretch rows ``standby_clamp_gate_max`` and
       ``standby_clamp_gate_min``).
   * - 4
     - The crossings use 3.0 V only with ff at 85 °C and never 3.6 V. At 3.6 V the clamped gate
       rises by 0.3 V, and at ss, 0 °C and 3.0 V a switch sized at 3.3 V misses 5 kOhm.
     - The positive clamp is sized at 3.6 V and the clamp bench also runs at 3.6 V. Ron is sized
       at 3.0 V, and the crossings add ss at 0 °C and 3.0 V for both blocks.
     - clamp half fixed: ``ladis/size_clamp.tcl`` sizes the outer diode to VDD at 3.6 V over
       0 to 85 °C, and the stretch rows ``clamp_cell_gate_max_3v6`` (27 °C) and
       ``clamp_cell_gate_max_cold`` (0 °C) run the clamp_cell bench at 3.6 V. The transistor
       tables carry Ron at gate drives of 3.0, 3.3 and 3.6 V (``char/nfet_g5v0d10v5.tcl``,
       ``char/pfet_g5v0d10v5.tcl``), and ``::ladis::tables::ron_tg_max`` takes the drive. The
       switch sizing and the crossings are not built yet (``ladis:size:equations``,
       ``ladis:study:crossings``).

Findings of the wake study
--------------------------

These cases were found in study runs of a sequenced tracking buffer on the branch ``wake``,
which is not built on main, and in study runs of main's extracted cells with the guard held
by the standby gate (``doc/studies/wake.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 31 31

   * - #
     - Case
     - Rule for the design
     - Status
   * - 1
     - The top mirror's gate settles with C_x/gm_x, 11 to 15 us, because the top loads need
       about 4,000 um² each for their share of the offset (gm_top/Gm near 1 at the top of the
       range, 13.6 mV·um for the pfet). The buffer's output leaves saturation only once x is
       within about 100 mV, and a handover of the guard must wait for about 1 mV, so the
       wake-up takes 50 us or more whatever the start-up does. The four-term equation leaves
       this small-signal settling out and passed at 34.8 us.
     - The wake-up counts the mirror's settling from the point where the output leaves
       saturation, and the buffer gets a mirror that settles in a few microseconds, for example
       by an offset correction that lets the loads be small.
     - not fixed: the 35 us rows are not met (``ladis:misses:buffer_wake``)
   * - 2
     - While the private loop is saturated before the handover, the input pairs are steered to
       one side and the gate charge of the input devices changes on the gate node, and the output
       switches leak into the guard with the private output at a rail. 55 to 110 nA flowed from
       an ideal pad source, and a floating electrode drifted by 90 mV.
     - Nothing that touches the gate node or the guard may change state before the buffer has
       settled, so the input pairs and the switches must see their final levels from en onwards.
     - not fixed; the sequenced buffer is not built
   * - 3
     - An ideal pad source passes C_c·dV_guard/dt, so the guard may move by no more than
       1.1 uV/us at the end of the wake time. The offset step alone then takes
       τ_i·ln(C_c·V_os/(τ_i·10 pA)), 29 us for the 0.93 mV worst of the 40 sign-off samples with
       τ_i = C_guard/Gm = 5.75 us.
     - The wake-up equation takes the worse of the electrode and the ideal source, as the wake
       figure does.
     - the older ``guard_settling`` row of ``sizes.md`` holds the ideal-source term; the four-term
       equation does not take it yet
   * - 4
     - When the tails of the input pairs start, the gate charge of the input devices changes,
       and their gates are the gate node, so the charge comes out of the pad. In the auto-zero
       study the floating electrode sat 33 mV above its source at 0.5 V before the guard was
       released, about 1.3 pC against the 5 fC budget.
     - The input pairs keep their operating point across standby (a small standby current in
       the tails, or their sources held near the active level), and the electrode charge of
       the wake-up equation counts the input devices' gate charge.
     - not fixed; the standby tails of main are held at the rails (MS5, MS6)
   * - 5
     - The input devices on the gate node are sized by area for the offset (190 x 20 um each),
       and the channel charge that their tail current brings comes out of the pad. One device
       taken from a floating source to its 280 nA needs 1.25 to 1.60 pC (nfet) and −0.47 to
       −0.54 pC (pfet) at tt, and 950 x 4 um of the same area still needs 0.72 to 1.00 pC. On
       the extracted block with the guard held at the gate node, 3.30 pC had flowed through an
       ideal source at 1.65 V once the buffer had settled. With the electrode the charge stays
       on the pad for about 2 ms, and 10 pA at the end of the wake time allows about 1 mV, or
       10 to 20 fC. Keeping the tails on through standby would take 1.12 uA against the 20 nA
       standby supply limit.
     - The electrode wake row and input pairs sized by area for the offset exclude each other.
       Meeting it needs pad-side input devices of a few tens of um² with an offset correction,
       a change of the plan's sizing of the input pairs.
     - not fixed; the plan's sizing stands, and the 35 us rows are not met
   * - 6
     - With the guard held at the gate node and the buffer on a private output with 20 pF, the
       output came within 1 mV of the input 150 us after en at 1.65 V and was still 0.42 V off
       at 200 us at 0.5 V, with 77 nA flowing from an ideal source while the internal nodes
       slewed. A hand-over at 60 us left the guard 0.28 to 0.32 V from the pad.
     - The hand-over waits for the buffer's own settling, so sequencing alone cannot bring the
       present buffer within its share (row 1 gives the cause).
     - not fixed; the sequenced buffer is not built
   * - 7
     - The start-up drives nb to 1.84 V against its final 0.826 V about 0.13 us after en, and
       the tails' current through the input devices pushes the gate node up to 0.2 V from the
       pad through the clamp's series resistor. A guard held at the gate node then forward-biases
       a pad-side diode_pw2nd_05v5 by 0.1 V, where ngspice stops. S4 at 0.42 x 10 um lowers the
       peak to 1.28 V.
     - The start-up stops injecting before nb passes its level, and the wake bench runs with the
       guard within 0.1 V of the pad.
     - not fixed; ``bias_start`` reads the start time only, not the overshoot
   * - 8
     - The wake bench read the pad's current, which also carries the charging of the electrode's
       10 pF, while the plan's row is the electrode's current.
     - The electrode current is read in its resistor.
     - fixed in ``ladis/bench.tcl`` (tests/bench.test, bench-4.3)
