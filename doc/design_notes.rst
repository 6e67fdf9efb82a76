..  ===========================================================================
..  design_notes.rst         design failures met, causes and fixes
..  ===========================================================================

=====================
Maglo design notes
=====================

1. Design cases
===============

The cases bench (``make cases``, ``benches/design_cases.sp``) checks the sizing cases of the plan on the whole schematic with the loop opened at FB. It reads device operating points, which only the schematic names. The figures below come from ``signoff sim`` of that bench on 2026-12-25 at each corner and at the fast, cold, high-supply crossing (ff devices and passives, -20 C, 1.32 V), with the ea and servo of failure 3.21.

+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| case                                        | requirement  | tt      | ss_cold | ss_hot  | ff_hot  | ff, -20 C,|
|                                             |              |         |         |         |         | 1.32 V    |
+=============================================+==============+=========+=========+=========+=========+===========+
| pair Vgs plus tail Vdsat at 0.7 V (V)       | 0.65 or less | 0.490   | 0.532   | 0.527   | 0.445   | 0.452     |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| ea gain at the 0.11 mA gate voltage (dB)    | 45 or more   | 68.8    | 69.4    | 67.4    | 60.4    | 68.8      |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| ea gain at the no-load gate voltage (dB)    | 45 or more   | 67.1    | 68.6    | 64.0    | 45.3    | 67.4      |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| diode standing current at 5 mA, UP and      | within a     | 0.44,   | 0.46,   | 0.45,   | 0.47,   | 0.43,     |
| DOWN (uA)                                   | factor of 2  | 0.38    | 0.45    | 0.37    | 0.31    | 0.37      |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| gate voltage at 0.11 mA (V)                 |              | 0.848   | 0.694   | 0.803   | 1.103   | 0.987     |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| gate voltage with the divider alone (V)     |              | 0.936   | 0.770   | 0.914   | 1.211   | 1.062     |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| gate voltage at 10 mA (V)                   | 0.3 or more  | 0.516   | 0.388   | 0.414   | 0.732   | 0.691     |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+
| pass leakage at Vsg = 0 (uA)                | 3 or less    | 0.007   | 0.00004 | 0.054   | 1.09    | 0.004     |
+---------------------------------------------+--------------+---------+---------+---------+---------+-----------+

Every case is met. The light-load ceiling at ff_hot was the one case the first cut missed. There the gate must sit 0.22 V below VIN (1.32 V) to pass 0.11 mA and 0.11 V below it with the divider alone, where the folded cascode's output branch left saturation and its gain fell to 26 dB at 0.11 mA. The ea now drives its pull-up from a node with voltage gain (failure 3.15), so it keeps 60 dB at 0.11 mA and 45 dB with no load, and the output moves by 0.06 % at most between 5 mA and no load (row no_load_error). The standing current of the starved diodes is held by the servo of failure 3.21 (section 4.10).

2. Drawn core
=============

2.1 Cells
---------

``make layout`` runs ``layout/core.py`` in KLayout, which draws the ea, the pass and the divider from SG13_dev PCells into build/gds/. Every device size is read from the cell's netlist in ip/ by ``layout/draw.py``, so a sizing slip in a netlist reaches the layout too. The figures below come from ``signoff run`` of signoff/ea.toml, signoff/pass.toml and signoff/divider.toml on 2026-12-25, each ending in SIGNOFF PASS with zero DRC errors and an LVS match.

+---------+-----------------+-----------------------------+--------------------+------------------+
| cell    | size (um)       | placement                   | extracted devices  | wiring (fF)      |
+=========+=================+=============================+====================+==================+
| ea      | 139.3 x 81.5    | pair ABBA over BAAB in two  | 102 devices, merged| 356.0            |
|         |                 | rows of 5 um fingers, end   | by LVS into 41     |                  |
|         |                 | dummies; pair cascodes      |                    |                  |
|         |                 | ABBA; load sources AABBBBAA |                    |                  |
|         |                 | twice with the two servo    |                    |                  |
|         |                 | sources between; each       |                    |                  |
|         |                 | starved diode interleaved   |                    |                  |
|         |                 | with its mirror copy and    |                    |                  |
|         |                 | its servo copy; reference   |                    |                  |
|         |                 | stack folded about the      |                    |                  |
|         |                 | tail's IBIAS lane; Cc, its  |                    |                  |
|         |                 | zero resistor and the servo |                    |                  |
|         |                 | capacitor beside            |                    |                  |
+---------+-----------------+-----------------------------+--------------------+------------------+
| pass    | 44.1 x 38.8     | nine rows of 72 fingers,    | 643 fingers, three | 321.7            |
|         |                 | replica at the centre of    | devices merged     |                  |
|         |                 | the middle row between two  |                    |                  |
|         |                 | dummy fingers               |                    |                  |
+---------+-----------------+-----------------------------+--------------------+------------------+
| divider | 243.7 x 34.7    | 53 segments in string order | 55 rppd and 40 MOS | 497.2            |
|         |                 | with a dummy at each end;   |                    |                  |
|         |                 | sixteen trim gates and four |                    |                  |
|         |                 | window gates in a row under |                    |                  |
|         |                 | the taps, FB bus at the     |                    |                  |
|         |                 | bottom, WLO, WHI and the    |                    |                  |
|         |                 | range selects on Metal4     |                    |                  |
|         |                 | buses                       |                    |                  |
+---------+-----------------+-----------------------------+--------------------+------------------+

The dummies of the ea pair and of the pass have every terminal on one supply, so LVS drops them. The dummy resistors of the divider have both ends on VSS.

Magic extracts each finger of a multi-finger PCell as its own device, so the pass came out as 643 devices and each whole-circuit run took about three times as long as on the schematic (step bench at tt: 120 s against 40 s). ``tools/merge_fingers.py`` (``make extract``) merges parallel fingers of one model, length and finger width into one device with ng fingers, keeping each junction's area and perimeter on its own net. signoff simulates that netlist in signoff/maglo.toml (``extracted``), after checking that it matches the schematic and keeps Magic's capacitance. signoff/pass.toml signs the pass off on the same merged netlist. Its extraction runs with that path set empty (``-D merged=``), because the merge needs Magic's netlist first (failure 3.13). The step bench at tt gives 69.2 mV of undershoot on the merged netlist and 70.0 mV on Magic's finger-by-finger netlist, with the same DC operating point to five digits.

2.2 Pass straps
---------------

Extraction is capacitance only, so the strap resistance from the VIN pin through the pass to the VOUT sense point is computed by hand. The sheet resistances are the kit's Magic extraction values (Metal1 0.110, Metal2 to Metal5 0.088 Ohm per square, 9 Ohm a via at typical; 0.135, 0.103 and 20 Ohm at the high corner). The pass is about 22 Ohm at 10 mA, so every finger carries a 640th of the current, and the figure is the power-equivalent resistance. VIN enters on a Metal3 strap along one edge and VOUT leaves on one along the opposite edge, and the two straps meet the Metal2 row straps through interleaved Metal3 teeth.

+--------------------------------------+----------------+-------------+
| part                                 | typical (mOhm) | high (mOhm) |
+======================================+================+=============+
| Metal3 end straps, fed at the middle | 117.5          | 137.5       |
+--------------------------------------+----------------+-------------+
| Metal3 teeth                         | 82.9           | 97.0        |
+--------------------------------------+----------------+-------------+
| Via2 arrays                          | 18.7           | 41.6        |
+--------------------------------------+----------------+-------------+
| Metal2 row straps                    | 0.4            | 0.5         |
+--------------------------------------+----------------+-------------+
| Via1, two a strip                    | 27.9           | 62.0        |
+--------------------------------------+----------------+-------------+
| Metal1 strips                        | 3.6            | 4.4         |
+--------------------------------------+----------------+-------------+
| total                                | 251            | 343         |
+--------------------------------------+----------------+-------------+

Both totals are under the 0.5 Ohm budget. At 10 mA they cost 2.5 to 3.4 mV of headroom. The diffusion contacts, counted here as part of the device, would add 35 to 46 mOhm. The top level must land on each end strap across its full height, and the divider must sense VOUT there.

2.3 Rule measurements
---------------------

``tools/rules.py`` (``make rules``, also run by CI) measures two of the kit's rules on each drawn GDS. The kit's DRC deck, run by signoff, is the gate. The figures below were printed for the GDS files of 2026-12-25.

+---------+-------------------------------+--------------------------------------------------+
| cell    | N+ to substrate tie (LU.b,    | smallest space beside a wide line (um)           |
|         | at most 20 um)                |                                                  |
+=========+===============================+==================================================+
| ea      | 6.5 um                        | Metal1 0.25 (0.22), Metal3 0.60 (0.24),          |
|         |                               | Metal5 1.48 (0.24), 1.50 beside the capacitor    |
|         |                               | plates (0.6)                                     |
+---------+-------------------------------+--------------------------------------------------+
| pass    | no N+ outside the N-well      | Metal1 0.42 (0.22), Metal2 1.00 (0.24),          |
|         |                               | Metal3 0.30 (0.24)                               |
+---------+-------------------------------+--------------------------------------------------+
| divider | 3.0 um                        | Metal1 0.35 (0.22)                               |
+---------+-------------------------------+--------------------------------------------------+

Only the capacitor plates of the ea are wider than 10 um over a run above 10 um, and no cell uses TopMetal2.

3. Failures met
===============

The figures of a failed version come from schematic runs of that version made during design, on the project's benches or on block test decks that were not kept. The figures of the fix come from the signoff run of 2026-12-24 (schematic) unless another run is named. Every figure in 3.4 to 3.6 comes from the block test decks of the window, the divider and the test load.

3.1 Error amplifier gain of 45 dB
---------------------------------

The first ea reached only 45 to 51 dB. The folding sources (8u/2u at 10 uA) had 0.15 V across them and sat at the edge of triode, with an output conductance of 21 uS, and the NMOS cascodes at L = 0.5 um added little. The folding sources were widened to 32u/1u to put them in weak inversion, the NMOS cascodes lengthened to 1 um, and both cascode levels raised to 0.2 V. The gain at the light-load gate voltage is now 52.4 dB at tt and 56.8 dB at ss_cold (cases bench, section 1).

3.2 Clamp leakage at ff_hot
---------------------------

At ff_hot and 10 mA the output sat 28 mV low. The comparator NMOS leaked enough at 105 C, with SNS at 58 mV, to source 1.9 uA into the pass gate through the clamp mirror, which the ea had to cancel with a 24 mV input error. A 1 uA pull-up on CLAMP now has to be overcome before the clamp conducts at all.

3.3 Limit loop oscillation
--------------------------

The first limit loop had a phase margin of -16 degrees at tt and oscillated by 10 mA peak to peak into a short. SNS and the pass gate were both high-impedance nodes, and the loop gain was 72 dB. The gate is now the single dominant pole. The clamp mirror gain was cut from 10 to 2, the comparator lengthened to 1u/1u, and a 20 kOhm and 5.4 pF network on SNS puts a zero near 1.5 MHz. The margin is 70 to 76 degrees and the short current is steady at 22 mA.

3.4 Window comparator edges
---------------------------

The first two hysteresis circuits made each output bounce once at its edge, and in one of them a trip moved by 1 to 2 mV. The gate kick of the hysteresis switch opposed the transition. The switch now sits between the mirror node and the hysteresis sink and is driven from the second inverter, so its kick helps the edge. A 150 fF capacitor on IB cleared a 'timestep too small' at some edges and keeps one comparator's edge off the other's bias.

3.5 Divider mux resistance
--------------------------

With 1 um PMOS switches the FB source resistance was 28.5 kOhm at ss_cold. The switches were widened to 4u (PMOS) and 2u (NMOS), which gives 14.6 kOhm at tt and 17.4 kOhm at ss_cold. The cost is a kick of about 21 mV on FB for about 10 ns when the code changes. Note that this is still above the 12 kOhm of the noise estimate.

3.6 Test load leakage and accuracy
----------------------------------

The sinks leaked 17 uA at ff_hot with their gates at 0 V, and the leakage of the 5 mA segments added 55 % to the 0.1 mA code. Each segment group now has a source switch whose gate falls over 3 to 5 us, so it opens only after the sinks have ramped down. The load currents were 24 % high at tt from the Vds error of the reference leg in weak inversion, which L = 4 um cut to 3 to 11 % over the corners. Diodes narrower than the sink fingers read up to 35 % off at ss_cold from the narrow-width effect, so each diode is now one finger of its sink. Fed with an exact 1 uA, TL = 11 sinks 9.54 mA at ss_cold, 10.06 mA at tt and 10.48 mA at ff_hot (block test deck, 2026-12-26). Fed from the bias cell, every step lies within 7 % of 0.1, 5 and 10 mA at the four corners in both ranges, and within 9 % on fast devices at -20 C and 1.32 V (failure 3.34).

3.7 Testbench traps
-------------------

- A node named EQ cannot be read in a control block, because ngspice parses eq as an operator. The probe nodes of the stability benches are named PROBE_DRIVE and PROBE_SENSE.
- An ideal current sink as the load let the operating point at ss_hot settle with VOUT at -7 V. The DC benches load VOUT with resistors.
- .noise needs an input source with an AC value, so the noise bench names VIN.
- A control-block meas cannot read a deck parameter, so the window bench uses .meas cards for its trip points.

3.8 Layout
----------

- The via_stack PCell draws 0.29 by 0.2 um pads, below the minimum areas of Metal1 to Metal4 (M1.d to M4.d). Every lone via stack now gets its own pads of 0.4 um or more.
- An ntap1 stops its Metal1 0.16 um short of its active end, which left a 0.095 um neck (M1.a) where a tie met a via pad of the pass. The ties run 0.2 um past each row end.
- Straps that started at the centre of a resistor head fell on a 2.5 nm point for widths such as 17.155 um. Each strap now covers the whole head, so every edge stays on the 5 nm grid. DRC did not flag it.
- In the first ea the TAIL track ran beside FOLDP and coupled 6.1 fF to it against 0.8 fF to FOLDN. TAIL now runs between the two, which gives 5.5 and 5.1 fF.
- A cell module whose function is named draw hides the shared module draw, so the cell scripts import its names directly.
- A failed drawing left the previous GDS in place, and signoff passed it once. core.py deletes each GDS before drawing it.
- With the servo lanes one pitch below the DOWN lane of the pull-down row, SERVO_GATE coupled 2.4 fF to DOWN against 0.45 fF to UP. An empty lane between them brings this to 1.0 fF. SRV couples 0.49 fF to UP and 0.41 fF to DOWN.
- The extraction refuses to overwrite an ea.spice that signoff did not write, such as a copy of the schematic put in its place. Such a copy is deleted before make extract.
- The four 1u/16u devices of the servo reference were first drawn as one diffusion of four fingers beside the tail. That row was 73.4 um wide against 30.7 um for the widest other row, so every track to a riser grew. Wiring went from 302 to 439 fF (UP 30 to 44 fF, DOWN 27 to 38 fF, TAIL 26 to 50 fF) and the ea grew to 165.8 by 81.5 um. The stack is now folded about the tail's IBIAS lane, with SRV, REF1 and REF2 below it in the tail row and REF2, REF3 and VSS above it beside the pair cascodes, the two REF2 strips joined on Metal3. The ea is 139.3 by 81.5 um with 356 fF of wiring, and the worst phase margin at tt and 0.1 mA is 62.9 deg against 61.5 deg.
- The lower diode copy sources from MID, so it cannot share the VIN strips of the DOWN row. It sits on two islands of its own (SRV, MID, SRV) between the diode and mirror fingers, and MID crosses the VIN rail on Metal2 to the upper copy. The DOWN row moved up one pitch to hold the MID track under the SRV track. UP carries 32.4 fF and DOWN 34.8 fF, MID 4.9 fF.

3.9 Short bench edge
--------------------

The first short bench closed an ideal switch at one instant, so VOUT fell with the 0.1 Ohm and 100 pF time constant of 10 ps, not in 1 ns, and the peak read 1015 mA at ff_hot on a 1 ns step. Finer steps moved the peak from 274 mA (50 ps) to 158 mA (20 ps) and 128 mA (10 ps) without settling. The short is now a conductance that rises from 0 to 10 S over 1 ns, and a breakpoint every 20 ps holds the step for the 200 ns after it. At ff_hot the peak is 113.4 mA and the time above 30 mA 51.9 ns at steps of 20, 10 and 5 ps alike, and VOUT falls from 90 % to 10 % in 0.19 ns. The time above 30 mA is the integral of (iin > 30 mA), so a short that never recovers still prints its figures.

3.10 Trim hold check
--------------------

On the extracted core, one sample of ten at ss_cold and ss_hot stopped the trim bench with 'another sample'. The hold run read the search point as 0.846431 V against 0.846430 V, one step of the six digits that ngspice prints, while the check allowed 1 uV. It now allows 5 uV, still far below the 1.5 mV by which two mismatch samples differ, and a test holds both ends.

3.11 Window bench force
-----------------------

The window bench forced VOUT through 1 Ohm. Below its set point the regulator sources its limit current of about 22 mA into the force, so VOUT stayed 20 mV above the ramp and the falling sweep ended near 0.821 V instead of 0.80 V. Three mismatch samples whose UV trip lay below that never tripped. The force now acts through 0.1 Ohm, which leaves 2.2 mV. The trips are read from VOUT itself, so the corner figures did not move.

3.12 Replica fault caught by a lost measure
-------------------------------------------

Under fault_replica_drain the input current never falls back below 30 mA after the short, so the measure of its falling edge found nothing. signoff voided the run and counted that as the catch, not the short-circuit current. The time above 30 mA is now the integral of (iin > 30 mA), which needs no edge, and the fault is caught on the current itself (56 to 114 mA).

3.13 Pass step bench stalled at ss_hot on Magic's netlist
---------------------------------------------------------

signoff/pass.toml first simulated Magic's own extraction of the pass, 643 single-finger devices. Its step bench took about 1 min at tt, ss_cold and ff_hot, but at ss_hot (105 C) it kept CI waiting for more than 14 min. Hand runs of the ss_hot deck over 200 ns with rusage: on Magic's netlist the dynamic gmin stepping of the DC operating point alone took over 2 min, and the transient had not finished after 2.5 min; on the merged netlist the whole run took 2.9 s, with 208 timepoints and none rejected. The same 200 ns at tt on Magic's netlist took 10 s. Why ngspice steps gmin so slowly with 643 devices at ss_hot was not traced further. signoff/pass.toml now simulates the merged netlist (``[vars] merged``, ``extracted``), and ``make extract`` runs the pass extraction with that path set empty (``-D merged=``), because the merge needs Magic's netlist first. The step bench (signoff sim, 2026-12-25, extracted, merged) gives 92.6 mV of undershoot at ss_hot and 69.2 mV at tt.

3.14 Window trip spread and edge stop
-------------------------------------

Under 30 mismatch samples the OV trip of one sample lay at 0.8663 V at tt and ss_cold, 8.7 mV low, with a sigma of 2.3 to 2.6 mV for both trips. The input pairs (8u/1u, 8 um2 of gate) set most of the offset. One further sample at tt stopped at its OV edge with 'timestep too small' at VREF, where the hysteresis switch closes the comparator's regenerative loop under gear integration. Each pair is now 16u/2u in two fingers, four times the area at the same W/L, so the tail keeps its headroom (0.35 V or more at ss_cold) and the trip sigma halves to about 1.4 mV. The window bench alone integrates with the trapezoidal method. On the wider pair, gear integration stopped one or two samples of thirty at tt and ss_cold, at different samples with each change of step size, and the trapezoidal method stopped none (section 4.4). The larger gates load the window taps of the string, which costs 1.5 degrees of phase margin at 0.1 mA (57.6 to 56.1 degrees at tt, 55.9 degrees worst at ss_cold) and 1.1 mV of undershoot at ss_hot (92.6 to 93.7 mV), both in the make test runs of 2026-12-25.

3.15 Error amplifier gain near VIN
----------------------------------

With no load the pass carries only the divider's 10 uA, so at ff_hot its gate must sit about 0.12 V below VIN (1.20 V of 1.32 V). The folded cascode stacked a folding source and a PMOS cascode between VIN and the gate, and both left saturation there. Its gain fell from 54 dB at 0.9 V to 26 dB at 1.10 V and 10 dB at 1.20 V (open-loop ea sweep of the model bench, ff_hot, 2026-12-25), so VOUT rose 2.4 % from 5 mA to no load. A single stage whose pull-up sits at Vsd = x kT/q in weak inversion has at most about (e^x - 1)/n of gain with a weak-inversion input pair, whatever its mirror ratio, which is about 30 dB at 0.12 V and 105 C. No re-biasing of the folded cascode could therefore reach 45 dB at zero load.

The ea now drives both output devices. The pair drains carry NMOS cascodes and are loaded by PMOS current sources beside starved diodes that take only the 0.2 to 0.6 uA left over, so UP and DOWN have about 21 dB of gain while the whole signal current reaches them. The pull-up is one PMOS from VIN driven by UP, and the pull-down is a mirror of DOWN cascoded by NC, both at 5/8 of the diode current. Near VIN the pull-up runs in triode, but its gate is driven, so the gain holds. A sink from VOUT that tracks the pass leakage was not taken, because the retention mode must hand the load to ret_pass with the pass current at zero. Three versions were run on the schematic:

- Starved loads without pair cascodes gave 47 to 52 dB mid-range and 43.9 dB with the gate at 1.20 V (ff_hot), because the pair's own 7 to 10 uS of output conductance loaded UP and DOWN.
- Pair cascodes gave 65 to 75 dB mid-range and 49 dB at 1.20 V. The output ratio then set the trade between phase margin, PSRR and undershoot. At 1/2 the worst margin was 62.6 deg but PSRR at ss_hot only 40.4 dB and undershoot 142 mV. At 5/8 they were 54.5 deg, 43.6 dB and 116 mV, at 3/4 49.8 deg, 45.0 dB and 109 mV, and at 1 the margin fell to 40.6 deg.
- With the fingers set for the layout, the load sources of 26.88 um left 81 dB of gain at ss_cold, where the model bench's noise run missed Vg0 (failure 3.19), and 26.4 um left 44.8 dB at the no-load gate at ff_hot. The sources are 26.64 um.

The cases bench (schematic, 2026-12-25) gives 45.3 dB at the no-load gate voltage at ff_hot and 60.3 dB or more at the 0.11 mA gate voltage at every corner, and the no-load row reads 0.054 % at worst. The ea offset sigma fell from 1.81 to 1.19 mV, because the tail now carries 20 uA.

3.16 Phase margin of the new ea
-------------------------------

The new ea lost about 7 deg against the folded cascode. The starved diodes set poles near 15 to 20 MHz at UP, DOWN and MIRROR, and extraction added about 5 deg more through the wiring on those nodes. At 0.1 mA the extracted margin was 48.2 deg at tt in range 0 and 45.4 deg in range 1, where the loop crosses over 10 % higher. A rppd of about 4 kOhm (1 um by 15 um) in series with Cc now puts a left-half-plane zero near 6 MHz. On the schematic at tt and range 1, 2, 4 and 8 kOhm gave 58.7, 66.2 and 78.5 deg at 0.1 mA. 4 kOhm was kept, with 20 to 25 dB of gain margin at 0.1 and 10 mA. On the extracted core the margin is now 62.7 deg at worst in range 0 and 63.3 deg in range 1 (tt, 0.1 mA), and the undershoot fell by about 10 mV (80 mV at tt, 106 mV at ss_hot). Above the zero Cc no longer loads the gate, so the current-limit loop crosses over at 4 to 10 MHz instead of near 1 MHz, with 95 deg or more of phase margin and 19 dB or more of gain margin at its -180 deg point near 150 MHz. The gate also follows VOUT less during a fast short, so the current stays above 30 mA longer (section 4.1).

3.17 Range 1 taps on the kit's resistor model
---------------------------------------------

The upper string's widths were first computed from R = 260 l / (w + 0.006) + 70 / w. On the kit's rppd model the range 0 taps then sat about 110 ppm low and T15 90 ppm low, because the model reads up to 0.3 % below that formula on narrow segments. The widths were set again on the model, on the 5 nm grid, and every tap now lies within 29 ppm of its target (divider run at tt, VOUT held at 0.85 V).

3.18 Range change at light load
-------------------------------

The plan estimated the fall from 0.85 to 0.75 V at 0.1 mA as 90 us. 100 pF times 0.1 V over 0.11 mA is 91 ns, not 90 us. With the folded cascode the range_step bench measured the fall to within 1.5 % of 0.75 V in 0.18 to 0.34 us at 0.1 mA, after which the output dipped below the band by 2.5 to 7.3 mV (0.7319 V at tt against the 0.7388 V edge), because the gate had to come back from VIN once the ea had turned the pass off. With the ea of failure 3.15, whose pull-down is driven, and the zero resistor of failure 3.16, ``make range-step-light`` of 2026-12-25 gives a fall of 0.26 to 0.32 us and no excursion at any corner. A waveform of the tt run, written out from a copy of its deck, falls from 0.8554 to 0.7570 V in 0.3 us, dips to 0.7529 V and settles at 0.7548 V. The rise overshoots by 0.6 mV.

3.19 Noise run of the model bench
---------------------------------

The model bench biased its ea noise run from the coarse sweep of 50 uV steps. With about 80 dB of gain at ss_cold one step moves the gate by up to 0.5 V, so the noise run sat 58 mV from Vg0 and the bench stopped. The noise and gain run is now biased from the fine sweep of 1 uV steps.

3.20 Standing current of the ea
-------------------------------

The starved diodes of the ea of failure 3.15, and the push-pull output that copies them, ran on the difference between each 9.5 uA half of the tail and a 9 uA load source mirrored from PB. Under 30 fixed-seed samples that difference spread from 0.02 to 0.82 uA at tt and from 1.3 nA to 0.78 uA at ss_cold around about 0.25 uA (section 4.10), and at ff, -20 C, 1.32 V it was 16 to 22 nA without any mismatch, because the load sources and the tail's mirrors differ in output conductance. A starved sample moves the poles at UP and DOWN down by the same factor, so the loop crossed over near 0.17 MHz and the PSRR at 10 kHz fell to 26.8 dB at ss_cold. Scaling every current by one ratio would keep the spread but lose the gain near VIN, which rests on the diodes carrying a small part of the pair current.

The load sources are now split. Eight fingers of 2.97 um from PB carry about 8.3 uA of each half, and a ninth finger on each side, its gate on SERVO_GATE, carries the rest but the diode current. A servo in the ea compares a copy of the diode currents with a sink from IBIAS and drives SERVO_GATE through a long NMOS and a PMOS diode. Its line leaves the ea on SERVO_AMP and returns on SERVO_GATE, so maglo_open splits it and the servo bench measures its margin by double injection (row servo_stability). A 1 pF MIM on the servo's integrating node SRV puts its crossover at 0.2 MHz, an eighth of the regulation loop's. The first servo sources were 1u/4u devices, whose 0.3 V saturation voltage exceeded the diode drop at ff_hot, so they ran in triode with no load and the ea's gain at the no-load gate fell to 43.1 dB. One finger of the fixed sources' own size runs in weak inversion and restores 45.4 dB.

3.21 Servo sensing during a load step
-------------------------------------

The first servo summed half-size copies of the two diodes into SRV against a 0.25 uA sink. Its small-signal loop was sound (crossover 0.9 MHz, 85 deg or more), but during the load step the undershoot rose from 92 to 165 to 174 mV at the four corners, against 150 mV. A step drives the pair's whole differential current into one diode and cuts the other off. The sum of copies then reads the slewing diode's large current as excess, the servo sources take more, and the current that the pull-down needs is taken away. With the servo held at its operating point by a 1 GH inductor in its line (a copy of the step deck at tt) the undershoot was 79 mV, so the servo alone caused the rise.

The copies are now in series. In weak inversion two devices in series with a common well pass I1 I2 / (I1 + I2) of the currents that each would pass alone, which is a quarter of the diode current when they are equal and falls to the smaller one when they are not. A swing that starves either diode therefore lowers SRV, and the servo gives both diodes more current, which only speeds the ea up. The reference is four 1u/16u devices in series from IBIAS, at the current density of the IBIAS diode. The undershoot is now 69 to 107 mV on the schematic (79.5 mV at tt), the servo crosses over at 0.2 MHz with 89 deg of margin, and the diodes stand at 0.3 to 0.5 uA at every corner and at the fast, cold, high-supply crossing.

3.22 Trim code sweep
--------------------

The trim bench now reads the eight codes as one dc sweep of a code source, which behavioural sources decode into the three bits on VIN. A sweep point that follows the previous one costs about 20 Newton iterations when only the supply or the load moves, but each step of the code failed to converge within the 50 iterations of itl2, so ngspice fell back to a full operating point (about 700 iterations, against 1158 for the first point). Raising itl2 to 400 made the search three times slower, and a Gray-code order or a code ramped in quarter steps did not help, because the decode logic and the mux still switch between points. With noopiter and itl2 of 2 the run did not end within 10 minutes and was stopped. The search therefore still costs about eight operating points, and the saving comes from the held points (section 4.11).

A version that drove VIN from the select source of the held points (a behavioural source), so that temperature could be the outer sweep at -20 and 27 C, was about 10 % faster. At tt, mismatch sample 3, its search stopped at code 6 with 'timestep too small' at node VIN after gmin and source stepping had failed, where the version with VIN as a voltage source converges. VIN stays a voltage source, swept directly at each temperature.

3.23 Short bench time step
--------------------------

A maximum step of 10 ns outside the 20 ps breakpoint train of failure 3.9 cut the short bench from 148 to 17 CPU seconds a run at tt. The static current, the peak and the fall time printed the same digits, but the time above 30 mA moved from 79.94 to 80.54 ns in range 0 and from 77.01 to 73.39 ns in range 1. The full bench keeps its 1 ns step, because its printed recovery time must not move.

3.24 Numerical stops in the clean-clone run
-------------------------------------------

The first clean-clone run with the servo ea (commit 22bcb37, 2026-12-25) ended SIGNOFF FAIL with two runs that gave no value, and took 202 CPU minutes.

The step bench at ff_hot in range 1 stopped at 30.30 us with 'timestep too small', as the release overshoot tripped OV: the comparator's output rose in about 1 ns while signoff's gear steps were 5 ns long. A copy of the deck with trapezoidal steps ran through, and so did one with a 1 ns largest step at twice the time, or with 1 pF on VREF, which the specification does not give the reference. The step bench now sets trapezoidal steps. At the other seven corner and range runs its undershoot moved by 0.04 mV or less and its overshoot by 0.15 mV or less against the gear run (``signoff sim`` of the step bench, 2026-12-25).

The trim bench at ss_cold, mismatch sample 5, stopped in its held sweep at 1.14 V and 5 mA, the point after 1.32 V and 0.1 mA. On the rerun with the load moved in tenths, range 1 sample 3 stopped in its search at code 6 instead, a sample that had run in CI. At ss and 27 C, the search's own temperature, every search point and most held points failed Newton, gmin stepping and source stepping, and ngspice reached them only by its transient operating point: 291 of those in the trim runs of the clean-clone run and none in any other bench. Each costs about 9 s, so an ss trim run took 126 CPU seconds against 21 at tt. The same operating point converged directly without the test load, whose off segments leave several nodes joined by leakage alone. Weak keepers on the two sink sources did not help. A shunt of 1 TOhm from every node to ground (``.option rshunt``) makes every point converge without the fallback, and the 20 ss_cold trim runs of both ranges then took 392 CPU seconds instead of 2512, with the same code in each of the 19 samples that ran both ways, the span up within 0.0001 % and the held error within 0.0002 %. The trim bench carries that shunt and moves the held sweep's load select in tenths. The shunt was tried in the window bench (section 4.4) and stopped another sample there, so only the trim bench, a DC bench, carries it.

ngspice also takes two OpenMP threads a run unless told otherwise, whatever OMP_NUM_THREADS says. The step deck at ff_hot took 46 CPU seconds on two threads (24 s of wall time) and 37 on one. Every deck now sets one thread, since signoff already runs the benches side by side on every core.

3.25 Retention code law
-----------------------

The plan's code law moved the integral one step after 8 equal CMP samples and one further step every sample while the run lasted. The model's retention loop (``model/retention.py``), stepped by a short script outside the project on the ret_pass, divider and cout runs that the model bench had made at each corner and range, locked the rail at 0.01 mA into a cycle of 234 to 352 mV peak to peak at every corner and range, between 16 % below and 29 % above the target. Once the run of equal samples passes 8, the integral slews as fast as the rail, the single proportional step no longer damps the loop, and the rail's own conductance (about 60 uS at 0.01 mA) is too small to do so. The controller's Icarus bench gave 256 mV with the same law. Without the further steps (one step every 8 samples) the cycle fell to 1.3 to 5.8 mV, but the rail then lost the 0.01 to 0.5 mA ramp entirely, as the plan had found.

A scan of the law in the model, with each corner's units scaled by 0.8 and 1.25, loads of 0.01 to 0.5 mA and the integral started up to 20 steps off its equilibrium (1080 cases), chose steps at run lengths 2, 5, 8, 11 and 14 and then every second sample from 16. It gives 4.5 to 23.3 mV peak to peak at 0.01 mA, a lowest output of -1.16 % of the target during the ramp, and 19 of the 1080 cases above 25 mV (29.6 mV at most), all with the units scaled by 1.25, 18 of them at ff_hot and 0.02 mA. A step every third sample alone gave 20.5 mV but fell to -11.5 % in the ramp at ss_hot, where a unit carries 2.2 uA. rtl/maglo_ret.sv carries the chosen law as the localparams FIRST, NEXT, FAST and FAST_NEXT.

3.26 End of ENTER
-----------------

ENTER was to end after 8 reversals of the integral code. At 0.5 mA the units in triode give the rail about 1.5 mS, so it settles within a period, CMP alternates, and the integral never steps again. ENTER then never ended in the controller's bench at 0.5 mA, and in the model at ss_hot and ff_hot at 0.01 mA. ENTER now ends after 8 reversals of the code applied (integral plus the proportional step). Those need the rail at the digital threshold, 1.5 % above the analog target, so the pass is off by then.

3.27 START against RET
----------------------

A START already inside the sequencer's own synchroniser when RET was honoured started a test in ENTER, and a START held across the return to ACTIVE started one right after LEAVE. maglo_ctrl now synchronises START itself and hands it on only in ACTIVE, after it has been seen low there, and counts the sequencer busy from START until DONE.

3.28 Time of the retention runs
-------------------------------

The retention bench runs the whole circuit with the logic top through d_cosim. In the first trial decks (2026-12-25) a microsecond took about 36 CPU seconds at tt with the comparator clocked, about 178 time points a clock period, so the runs of four corners would have taken about 11 CPU hours. The following changes cut that time, although the runs are still outside CI, for the reason given below. The rates come from trial decks at tt on 2026-12-26, each run alone on one core.

+----------------------------------------------------------+------------------------------------------------+
| change                                                   | effect                                         |
+==========================================================+================================================+
| ``set xtrtol=7``: ngspice lowers trtol from 7 to 1 for   | 3 us of the start: 79 against 122 CPU s        |
| the whole circuit once an XSPICE device is present       |                                                |
+----------------------------------------------------------+------------------------------------------------+
| Gear steps instead of trapezoidal ones, at a relative    | 3 us at 1e-3: 65 against 122 CPU s (with       |
| tolerance of 1e-4 in the bench (see below)               | xtrtol of 1)                                   |
+----------------------------------------------------------+------------------------------------------------+
| The ea's extracted fingers merged (176 MOS to 38), as    | 3 us: 109 against 122 CPU s; every whole-      |
| the pass array's are                                     | circuit bench gains about as much              |
+----------------------------------------------------------+------------------------------------------------+
| Kit cells that never switch in these runs (the input     | 3 us of the light run: 30.9 CPU s with every   |
| buffers, the window and test-load inverters) replaced by | change above                                   |
| digital inverters                                        |                                                |
+----------------------------------------------------------+------------------------------------------------+
| The comparator's clock held outside ENTER, RETAIN and    | 3 us with the comparator held: 10.5 CPU s      |
| WAKE (section 3.31)                                      | against 30.9 clocked; the light run at tt fell |
|                                                          | from 963 to 622 CPU s                          |
+----------------------------------------------------------+------------------------------------------------+

Over the first 8 us at tt, VOUT with Gear steps at 1e-3 stayed within 0.24 mV of trapezoidal steps at 1e-4, and 22 uV apart at 8 us. The light run at ss_cold gave a ripple of 13.38 mV and a hold band of +1.377 to +2.951 % at 1e-3 (645 CPU s, with 1 TOhm from every node to ground), and 13.37 mV and +1.380 to +2.953 % at 1e-4 (1343 CPU s). At 1e-3, however, the chained run at tt stopped with 'timestep too small' at 115.52 us, and again at 113.12 us with the 1 TOhm shunts, and the light run at ss_cold without them at 39.72 us, each about 23 ns after the comparator's clock fell, in the slow phases of its decision. At 5e-4 the chained run at tt ran through in 1608 CPU s and read the same figures as at 1e-3 without the gate (hold band +1.796 to +2.355 % against +1.796 to +2.355 %, ramp +0.217 against +0.217 %). In the clean-clone run of commit 407cc66, at 5e-4, the chained run at ss_cold then stopped at 51.63 us, and in that of commit d956288, at 1e-4 and with the clock held low outside the loop, both runs at tt stopped at 29.83 us, 'trouble with node vref', 30 ns after the clock fell. Every stop falls in the slow phases of the present comparator's decision (its delay chain of 2 um inverters, the offset step onto the hold capacitor and the latch's 5 um input pair), so no tolerance makes these runs safe for CI. The bench runs at 1e-4 by ``make retention``, its rows stand in signoff/pending (ret_rows), and the fix belongs in the comparator, whose decision should take fewer and faster phases. Trapezoidal steps at 1e-3 stopped at 4.8 us. With these changes a microsecond with the comparator clocked still costs about three times one with it held, so the comparator's own time points (about 65 after each clock edge) set most of the runs' time. The short run of the plan is no longer made: ret_iq is read in the light run, with IBIAS taken away in RETAIN and back 0.5 us before RET falls, and ret_short comes from an operating point of RETAIN with the code at its ceiling (benches/ret_short.sp), the state that a short reaches about 51 us after it closes.

3.29 Comparator latches at an operating point
---------------------------------------------

With the clock held low the comparator's hold capacitors float at DC, and with it held high its set-reset latch holds. Either way an operating point can settle on a balanced latch, which draws through both halves: the quiescent current read 196.7 uA at ff_hot and 115.0 uA at tt with the clock held high, and the off current with EN low 7.6 uA at ss_cold and 117.7 uA at ff_hot with it held low. A wider pull-down on one side of the latch did not help, since the balanced state stays a solution, and a ``.nodeset`` did not move it. The analog-mode benches (benches/active.sp) now clock the comparator once at 20 ns, so it samples FB and VREF and decides, and then hold CLK low. The quiescent current is then 79 to 88 uA over the four corners. The gate that holds the comparator's clock outside the loop is described in section 3.31.

3.30 Hold switches in the ea
----------------------------

The first sink switch sat under the output cascode, where the 0.2 uA standing current gives the cascode's source a high impedance, and cost 1.1 deg of phase margin on the schematic and 1.6 deg extracted. A transmission gate above the cascode cost 0.5 deg, and 0.13 um switches 0.1 to 0.2 deg (loop bench at tt, extracted core). A pull-down on the servo node leaked 13 nA into the 78 nA servo reference at ff_hot and lowered the no-load gain from 45.25 to 44.57 dB, so the node now discharges into EN, which leaves the off switch at a negative gate voltage. The preset's copy of IBIAS at 1 um by 10 um read 0.66 uA instead of 0.5 uA and was made 13 um long.

3.31 Comparator clock gate
--------------------------

The retention comparator was clocked whenever CLK ran (failure 3.29). maglo_ctrl now drives its clock from the output CMP_CLK, which is CLK ANDed with a run enable in maglo_ret. The enable is a register clocked on the falling edge of CLK and loaded from the state register, high in ENTER, RETAIN and WAKE and low in ACTIVE and LEAVE. It changes only while CLK is low, so the AND cannot produce a runt pulse. The enable rises on the falling edge after the edge that enters ENTER. CMP_CLK therefore first rises one period after that edge, samples for half a period and makes its first decision 1.5 periods after it. On the edge that enters LEAVE the clock rises once more and makes a last decision, which LEAVE ignores. From the next edge it stays low through LEAVE, ACTIVE and reset. RST_N clears the enable at once and can end a sample phase early, which only cuts short a sample that the next ENTER ignores.

The clock is held low rather than high because in the sample phase the comparator's 0.34 pF hold capacitor stays switched onto FB, which has a 15 kOhm source. That cost 4.8 deg of phase margin at 0.1 mA at tt (loop bench on the extracted core, 2026-12-26, 58.72 deg with the comparator held in its sample phase against 63.48 deg with it held after a decision). Held low, the sample switches are open, FB is free and the set-reset latch keeps its last decision without drawing current.

While the clock is held, the latch holds the last decision of the previous retention, made in LEAVE, or whatever state it took at power-up. The CMP registered on the edge that enters ENTER is not used, since the code is zero in ACTIVE. The one registered on the next edge, where the clock first rises, is still the old decision and is ignored. A register (decided) is loaded on every rising edge from the enable and marks whether the cycle that ends carried a decision. An old sample gives no proportional step and is not counted in the run of equal samples, and the law is otherwise unchanged. Exactly one sample is ignored each time ENTER is entered. The first new decision is applied on the second edge after the entry edge, so the first code step comes 6 edges after RET (5 with the clock held high) and 205 edges after the release of reset with RET high.

The controller's Icarus bench follows the loop from the outputs and checks every cycle. The clock must follow the bench's view of the mode one cycle late. A cycle that starts after an edge in ENTER, RETAIN or WAKE must read high in the middle of its high phase and carry exactly one fall. Every other cycle, in ACTIVE, LEAVE and reset, must read low without an edge, and every low phase must read low. No phase may be shorter than half a period, except for a high phase that is ended by RST_N, which the bench asserts only while CLK is high. The law check treats the sample after a cycle without a fall as no decision, and the number of such samples must equal the number of entries to ENTER. Two cases preset the bench's latch against the rail before RET is raised. They check that the code stays at zero on the entry edge and the next one, and that the edge after them applies the new decision. The logic top's reset test checks that CMP_CLK stays low without an edge while reset is asserted and in ACTIVE after it, and that it runs in both retentions.

In the run of 2026-12-26 (``rtl/logic.sh``, 40 cases) the clock ran for 8986 cycles of ENTER, 4855 of RETAIN and 6301 of WAKE and was held for 23466 cycles of ACTIVE, 4886 of LEAVE and 15 of reset. 45 samples were ignored in 45 entries to ENTER, and there was no failure and no unknown output. fault_ret_handover gave ret_failures = 9510. Variants of the RTL that were built outside the project gave the counts below (``rtl/logic.sh``, same date).

+--------------------------------------------------+--------------+
| variant                                          | ret_failures |
+==================================================+==============+
| CMP_CLK equal to CLK, no gate                    | 76323        |
+--------------------------------------------------+--------------+
| CMP_CLK held high outside the loop (42b86a9)     | 60074        |
+--------------------------------------------------+--------------+
| enable high in LEAVE, clock running              | 9925         |
+--------------------------------------------------+--------------+
| enable on the rising edge                        | 3536         |
+--------------------------------------------------+--------------+
| enable loaded from the next state                | 2915         |
+--------------------------------------------------+--------------+
| old decision taken as the first sample           | 1769         |
+--------------------------------------------------+--------------+
| enable not cleared by reset                      | 82           |
+--------------------------------------------------+--------------+

CMP_CLK leaves the flow as a generated clock on its port, since its rising edge takes a shorter branch of the tree than the registers' clock and would fail hold against their mean arrival if it were timed as data. The path from the state register to the enable is timed as a half-cycle path. The timer infers no gating check at the AND, so the enable is not timed against CLK there. In the routed design the enable changes about 0.6 ns (slow) and 0.3 ns (fast) after CLK has fallen at the AND, because its register hangs below the register tree behind an inverter, and it settles about 49 ns before CLK rises again. The flow runs of 2026-12-26 (``flow/run.sh``, routed layout) with the clock held high (commit 42b86a9) and held low gave the figures below.

+--------------------------+--------------------------------+--------------------------------+
| figure                   | held high, commit 42b86a9      | held low                       |
+==========================+================================+================================+
| setup slack              | 22.90 ns slow, 26.89 ns fast   | 22.75 ns slow, 26.83 ns fast   |
+--------------------------+--------------------------------+--------------------------------+
| hold slack               | 0.348 ns slow, 0.115 ns fast   | 0.352 ns slow, 0.117 ns fast   |
+--------------------------+--------------------------------+--------------------------------+
| violations               | 0                              | 0                              |
+--------------------------+--------------------------------+--------------------------------+
| cells, without fill      | 731                            | 730                            |
+--------------------------+--------------------------------+--------------------------------+
| power at 10 MHz          | 94.8 uW slow, 145 uW fast      | 112 uW slow, 170 uW fast       |
+--------------------------+--------------------------------+--------------------------------+

The power is the logic's own, from the flow's report with its default switching activity, and the comparator's saving in ACTIVE is not part of it. The rise is an effect of that activity. With decided in the law, the timer propagates more activity into the code, integral and reversal registers. At the slow corner the retention controller's registers rise from 31.7 to 37.0 uW and the combinational cells from 19.2 to 30.4 uW, while the clock tree stays at 30.0 uW (``report_power -instances`` on both routed designs, same date). In ACTIVE these registers are held at zero.

The system and retention benches drive the DUT's CLK from CMP_CLK through 50 Ohm, and benches/powerup.sp holds it high until the logic's first event. After that the gate holds it low, so the comparator decides once and keeps its latch, as in benches/active.sp. With this gate the system bench at ss_cold read an error of 0.595 %, the bits 1 1 1 and a dip of 59.1 mV (``signoff sim``, 2026-12-26), and the retention runs at tt stopped at 29.83 us (failure 3.28).

3.32 Logic outputs at the operating point
-----------------------------------------

Icarus runs from the logic's first event at 50 ns, so at the operating point of the system and retention benches every output of maglo_ctrl reads low. The RC lines then turned every ret_pass group on and EN turned the analog side off, so VOUT started at VIN and took about 3 us to come down, and with the comparator's clock from CMP_CLK the system bench's operating point failed at ss_cold ('timestep too small' in the transient operating point). A dac bridge that reads unknown as the reset level did not help, since the outputs are low rather than unknown. With the clock taken from a kit buffer the operating point still failed, and through 50 Ohm, as the bench's own clock, it converged. benches/powerup.sp now ORs the reset-high lines (RC, EN and CMP_CLK) with a pulse that ends at 100 ns, so the operating point sees the product's reset state. The system bench at ss_cold then ran through (2026-12-26) with the same error, bits and samples as before.

3.33 Retention ripple on fast devices in the cold
-------------------------------------------------

The light run on fast devices at -20 C and 1.32 V (``signoff sim`` of the retention bench at ff_hot with temp=-20, 2026-12-26, relative tolerance 1e-3, the comparator's clock held high outside the loop) gave a limit cycle of 30.4 mV peak to peak in RETAIN against 25 mV, with the hold band at +0.34 to +3.91 %. The same run gave 8.3 mV at ss_hot and 23.5 mV at ff_hot. The cycle grows with a unit's current, which is largest on fast devices in the cold. A unit long enough to cut the step by a fifth would take the full code below the 0.6 mA that ss_cold needs, so the step alone cannot close the gap, and the fix has to come from the code law or the comparator's timing. The model gave 4.5 mV at ss_cold where the transistor run gives 13.4 mV, so it does not yet follow the loop's timing closely enough to choose a new law. The case stands in signoff/pending (ret_ripple_fast_cold), with no attempt recorded yet.

3.34 Test load reference current
--------------------------------

Behind the bias cell the test load sank 0.115, 5.80 and 11.58 mA at tt, and 0.125, 6.31 and 12.60 mA at ff_hot, for its 0.1, 5 and 10 mA steps (load_steps bench, schematic, range 0, 2026-12-26). The self-test's last step therefore loaded the regulator above its rating, and the production trim ran at 5.8 to 6.3 mA. The test load had been characterised on block decks with an ideal reference (3.6), and no bench read it behind the bias cell, while the system bench only checks that the bits agree with VOUT. Its reference ITL was a copy of PB. PB runs 7 to 15 % high over the corners, because XMN1 copies the IBIAS diode XMN0 with about 0.4 V more on its drain, and a 4u/2u device carries about 3 % more for every 100 mV there. XMPT added 3 to 6 % from its narrower finger and its drain voltage, so ITL was 1.10 to 1.22 uA (block test deck).

ITL now comes from a leg of its own. XMN4, the twin of XMN0 at 10 uA, is held at the diode's drain voltage by a cascode. The cascode's gate is two diodes fed from PB, at the current densities of XMN0 and of the cascode. A 10:1 PMOS mirror in equal fingers, with low-voltage cascodes on PC, gives its diode and its output the same drain voltage. PB, PC, NC, IWIN and IBIAS carry the currents that they carried before, and the new devices only add gates to them. Three other routes were tried on block test decks. A cascode on NC holds XMN4's drain at about 0.2 V, where it carries 7 % less than XMN0 at tt. Single copies of XMN0 at other sizes (1u/2u, 2u/4u, 4u/8u, 1u/4u, 1u/5u) read 4.5 to 51 % off at their worst corner. Series stacks of two to ten 4u/2u units read 1 to 8 % low. The twin costs 10 uA, so the quiescent current rose from 83.3 to 94.4 uA at tt (iq bench). L = 2 um in the PMOS mirror cuts the sigma of ITL under 30 mismatch samples at tt from 2.7 to 2.3 %, against 2.8 % for the old copy.

ITL is now 1.00 to 1.02 uA at the four corners, on fast devices at -20 C and at tt from 1.14 to 1.32 V, of which 0.8 % comes from the 10 MOhm beside the bench's IBIAS source. XMN4's drain sits within 20 mV of XMN0's, and the two PMOS drains within 10 mV of each other. What is left of the steps' spread over the corners is the test load's own (3.6). The gate ramps take 0.7 to 1.2 us from 10 to 90 %, up to 0.09 us longer than before (transient of a block test deck at tt, ss_cold and ff_hot). Under mismatch the steps spread further (section 4.13).

The new devices take mismatch draws of their own, and every row under mismatch now sees another set of samples, while the circuit on those rows' paths is unchanged. The nominal untrimmed output at ff_hot and 1.14 V reads 0.7778 % on both commits (``signoff sim`` with no samples, 2026-12-26), and in the clean-clone run of commit 6250058 the phase margin under mismatch moved from 61.8 to 61.0 deg, the PSRR under mismatch from 42.9 to 43.0 dB and the untrimmed band at ff_hot from 0.37 to 1.02 % to 0.44 to 1.22 % (range 0).

4. Characterisation runs
========================

4.1 Short from 10 mA
--------------------

The short bench prints the peak input current and the time above 30 mA after a 1 ns short from 10 mA (R8 and R11 of the design review). On the extracted core with the servo ea (clean-clone ``.ci/run`` of commit 63d9b7c, 2026-12-25) the peak is 91 mA at tt and 80 to 96 mA over the four corners in range 0 (68 to 77 mA in range 1), and the current stays above 30 mA for 63 to 117 ns (60 to 110 ns in range 1), longest at ss_hot. The static short current is 21.65 to 22.35 mA in both ranges. The 50 ns aim is not met at any corner. The clamp mirror gain of 2, chosen for the stability of the limit loop, sets the recovery time. With the folded-cascode ea the peak was 108 to 132 mA and the time above 30 mA 51 to 102 ns. The zero resistor of failure 3.16 lowers the peak, because Cc no longer pulls the gate to the floor within the short's edge, but the gate then recovers later. The case stays open in signoff/pending as short_recovery.

The undershoot of the load step (70 to 107 mV in range 0 and 64 to 100 mV in range 1 on the extracted core in the same run, worst at ss_hot) is about twice the plan's estimate of 45 mV. The step starts from 0.1 mA, where the loop crosses over at 1.46 MHz at ss_hot, and the gate must travel 0.39 V there.

When the 10 mA load is released the output overshoots by 83 to 132 mV in range 0 (75 to 120 mV in range 1, worst at ss_hot) and returns within about 0.5 us, as the typical step curve of the datasheet shows. No row bounds the overshoot, and its cause was not traced further.

4.2 Limit knee
--------------

The knee bench (``make knee``) holds 5 mA and then ramps the load to 30 mA at 0.125 mA/us, and prints the load current at which VOUT has fallen 1 % below its 5 mA value. On the extracted core (``signoff sim`` of the knee bench, 2026-12-25, with the ea of failure 3.15) the knee lies at 19.94 mA at tt, 19.94 mA at ss_cold, 19.97 mA at ss_hot and 19.63 mA at ff_hot. At 20 mA the output has sagged by 1.8, 1.9, 1.3 and 3.7 %, against 1.2, 1.1, 1.3 and 2.3 % with the folded-cascode ea. Regulation therefore holds to about twice the rated 10 mA before the limit takes over near 22 mA. With the servo ea the knee at tt lies at 19.97 mA and the output has sagged 1.30 % at 20 mA (knee bench of ``make curves`` at commit 63d9b7c, 2026-12-25); the other corners were not rerun.

4.3 Crossings
-------------

``make crossings`` runs the shortest bench of each block once at the crossings that the specification's ranges allow, on the extracted core, through benches/crossings.toml. All nine crossings run in one command, so they share the cores. The figures below come from that run of 2026-12-25 (``signoff sim``, 24 min of wall time and 107 CPU minutes for the benches on 5 cores, and one more minute for the three loops), with the ea of failure 3.21 extracted. The corners are sf and fs at 1.14 V and -20 or 105 C, ff at -20 C and 1.14 V (ff_cold) or 1.32 V (ff_cold_hi), ss at 1.32 V and 105 C (ss_hot_hi), ss at 1.14 V and 105 C with bcs resistors and capacitors (ss_fastRC), and ff at 1.32 V and 105 C with wcs resistors and capacitors (ff_slowRC).

+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| figure                               | row              | sf_cold     | sf_hot      | fs_cold     | fs_hot      | ff_cold     | ff_cold_hi  | ss_hot_hi   | ss_fastRC   | ff_slowRC   |
+======================================+==================+=============+=============+=============+=============+=============+=============+=============+=============+=============+
| untrimmed error, no mismatch (%)     | within 3         | 0.60        | 0.68        | 0.61        | 0.71        | 0.63        | 0.63        | 0.67        | 0.65        | 0.80        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| trim span, up and down alike (%)     | 4 or more        | 4.09        | 4.09        | 4.09        | 4.09        | 4.10        | 4.10        | 4.09        | 4.09        | 4.09        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| phase margin 0.1 / 10 mA (deg)       | 45 or more       | 64.8/90     | 64.8/88     | 63.4/90     | 62.6/88     | 59.6/87     | 59.4/87     | 65.3/90     | 61.8/86     | 68.2/91     |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| servo margin (deg)                   | 45 or more       | 89.3        | 89.4        | 89.1        | 89.3        | 89.1        | 89.5        | 89.5        | 89.1        | 89.7        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| undershoot (mV)                      | 150 or less      | 68.8        | 105.4       | 65.3        | 101.1       | 64.2        | 61.7        | 104.3       | 102.8       | 101.0       |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| PSRR at 10 kHz (dB)                  | 40 or more       | 47.6        | 43.7        | 48.2        | 44.5        | 49.1        | 49.6        | 44.2        | 45.0        | 42.9        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| short-circuit current (mA)           | 15 to 30         | 22.0        | 21.9        | 22.3        | 22.1        | 22.0        | 21.8        | 21.9        | 22.2        | 21.7        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| 1 ns short: peak (mA)                | printed          | 103         | 94          | 97          | 89          | 104         | 83          | 76          | 90          | 73          |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| 1 ns short: above 30 mA (ns)         | aim 50           | 86          | 97          | 79          | 90          | 65          | 58          | 95          | 98          | 75          |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| limit loop margin (deg)              | 45 or more       | 117.8       | 100.5       | 121.0       | 102.4       | 112.1       | 113.5       | 109.9       | 89.3        | 116.2       |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| equaliser margin 0.1 / 10 mA (deg)   | 45 or more       | 59.2/80     | 58.9/80     | 57.3/79     | 57.2/79     | 55.8/77     | 56.2/77     | 60.0/81     | 58.0/80     | 58.3/79     |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| start-up peak current (mA)           | 30 or less       | 10.3        | 10.4        | 10.3        | 10.4        | 10.3        | 10.3        | 10.4        | 10.4        | 10.5        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| start-up error at 20 us (%)          | 1.5 or less      | 0.60        | 0.67        | 0.61        | 0.71        | 0.62        | 0.63        | 0.67        | 0.65        | 0.79        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| output from 5 mA to no load (%)      | 0.5 or less      | 0.014       | 0.033       | 0.012       | 0.022       | 0.013       | 0.012       | 0.020       | 0.021       | 0.057       |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| UV trip (V)                          | 0.817 to 0.833   | 0.8251      | 0.8251      | 0.8250      | 0.8251      | 0.8251      | 0.8251      | 0.8250      | 0.8252      | 0.8250      |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| OV trip (V)                          | 0.867 to 0.883   | 0.8749      | 0.8747      | 0.8750      | 0.8747      | 0.8750      | 0.8750      | 0.8747      | 0.8748      | 0.8748      |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+
| system error at the samples (%)      | 3 or less        | 0.61        | 0.70        | 0.62        | 0.72        | 0.64        | 0.64        | 0.68        | 0.67        | 0.82        |
+--------------------------------------+------------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+-------------+

Every row holds at every crossing, and no block stopped working. No sequence bit disagreed with the output. The short bench of this run still placed its 1 ns short at 5 us (failure 3.23), and the step bench still took gear steps (failure 3.24). The time above 30 mA after a short misses the 50 ns aim here as at the signed-off corners (section 4.1), by 8 to 48 ns.

The cases bench ran at the same crossings on the schematic. The diodes of the ea stand at 0.30 to 0.48 uA at 5 mA at every crossing (0.43 and 0.37 uA at ff_cold_hi, where the ea with fixed load sources left 21 and 16 nA). The ea's gain at the no-load gate voltage is 53.0 dB or more at every crossing but ff_slowRC, where it is 42.9 dB (45.3 dB at ff_hot). The output there still moves by only 0.057 % from 5 mA to no load.

4.4 Window trips under mismatch
-------------------------------

``make window-mismatch`` runs the window bench under 30 fixed-seed mismatch samples at tt and ss_cold, on the extracted core. The figures below come from that run of 2026-12-25, with the ea of failure 3.21 and the 16u/2u input pairs, in range 0. Range 1 was not run under mismatch.

+---------+-----------------------------+-----------------------------+----------------------------------+
| corner  | UV trip, mean and sigma     | OV trip, mean and sigma     | range of the samples             |
+=========+=============================+=============================+==================================+
| tt      | 0.8249 V, 1.57 mV           | 0.8755 V, 1.40 mV           | UV 0.8216 to 0.8285 V,           |
|         |                             |                             | OV 0.8725 to 0.8781 V, 30 of 30  |
+---------+-----------------------------+-----------------------------+----------------------------------+
| ss_cold | 0.8249 V, 1.58 mV           | 0.8755 V, 1.42 mV           | UV 0.8217 to 0.8285 V,           |
|         |                             |                             | OV 0.8725 to 0.8781 V, 29 of 30  |
+---------+-----------------------------+-----------------------------+----------------------------------+

Every trip that was measured lies inside the stretch limit of ±8 mV, with 4.5 mV to spare at the worst sample. One sample at ss_cold (sample 7) did not run: its initial operating point, with VOUT forced to 0.80 V and the regulator in its limit, failed with 'timestep too small' at VREF, and more gmin and source steps did not help. A copy of its deck with 1 TOhm on every node (rshunt) or a nodeset on the servo node converged and tripped at 0.8242 and 0.8759 V, but the same rshunt in the bench stopped another sample (28) at a hysteresis edge at 33.5 us, again at VREF. The bench was left as it was, and the stop stands in signoff/pending as window_mismatch_stop. With the folded-cascode ea every sample ran (failure 3.14), so the servo's ea has moved the numerics at VREF, which feeds the ea and both comparators. The first pairs (8u/1u) gave sigmas of 2.3 to 2.6 mV, and one sample tripped OV at 0.8663 V.

4.5 Planted faults
------------------

The faults check of the clean-clone run of commit 63d9b7c (2026-12-25) reports every planted fault caught. The replica drain fault reruns short_circuit_static and the divider width fault startup_settling (section 4.11).

+------------------------+-------------------------------------------+---------------------------------------------+
| fault                  | slip                                      | caught by                                   |
+========================+===========================================+=============================================+
| fault_replica_drain    | pass replica drain joined to VOUT in      | short_circuit_static: 57 to 116 mA          |
|                        | ip/maglo.sp                               |                                             |
+------------------------+-------------------------------------------+---------------------------------------------+
| fault_divider_width    | lower string 2.4 um wide in ip/divider.sp | startup_settling: 4.06 to 4.26 %            |
+------------------------+-------------------------------------------+---------------------------------------------+
| fault_feedback_tap     | ea FB input on the window tap WLO in      | model_agreement: 29.97 to 30.08 mV          |
|                        | ip/maglo.sp                               |                                             |
+------------------------+-------------------------------------------+---------------------------------------------+
| fault_range_tap        | outputs of range 1's code 6 and code 7    | trim_span_up_range1: 2.924 to 2.925 %       |
|                        | selects swapped in ip/trim_decode.sp      |                                             |
+------------------------+-------------------------------------------+---------------------------------------------+
| fault_sequencer_settle | sampler judges each step in its third     | logic_bench: 11 failures                    |
|                        | cycle in rtl/maglo_seq.sv                 |                                             |
+------------------------+-------------------------------------------+---------------------------------------------+
| fault_replica_contact  | replica drain contact on the VOUT strap   | lvs of pass: VOUT and RD shorted            |
|                        | in layout/pass_array.py                   |                                             |
+------------------------+-------------------------------------------+---------------------------------------------+

4.6 Model
---------

The model bench (``model/bench.py``) prints the model's output beside the transistors' at the reset code and 5 mA, in the output range that signoff names. The figures below come from the clean-clone run of commit 63d9b7c (2026-12-25) at each corner, with the ea of failure 3.21 (model and closed loop on the extracted core). Vos, A and the loop's unity-gain frequency f_u are those of range 0. Range 1 reads the same ea within 3 uV and 0.02 dB.

+---------+-----------+---------+-----------+---------------------+---------------------+
| corner  | Vos (uV)  | A (dB)  | f_u (MHz) | error, range 0 (mV) | error, range 1 (mV) |
+=========+===========+=========+===========+=====================+=====================+
| tt      | 349.3     | 71.75   | 2.57      | 0.0050              | 0.0042              |
+---------+-----------+---------+-----------+---------------------+---------------------+
| ss_cold | 31.2      | 70.97   | 2.76      | 0.0017              | 0.0015              |
+---------+-----------+---------+-----------+---------------------+---------------------+
| ss_hot  | 615.5     | 69.60   | 1.77      | 0.0058              | 0.0052              |
+---------+-----------+---------+-----------+---------------------+---------------------+
| ff_hot  | 1491.3    | 69.28   | 1.80      | 0.0554              | 0.0475              |
+---------+-----------+---------+-----------+---------------------+---------------------+

The model and the loop agree within 0.06 mV in both ranges, far inside the 3 mV of the row, because the block runs simulate the same devices at the loop's own operating point and the offset term carries nearly all of the error. The single-pole noise model reads 1 to 5 % above .noise. The ea's gain at Vg0 is now 70 to 72 dB, so one 50 uV step of the coarse sweep moves its gate by up to 0.2 V, and the noise run is biased from the fine sweep (failure 3.19).

Under fault_divider_width, on a copy built with ``make layout extract`` with the folded-cascode ea and the eight-tap divider, beta at code 4 fell from 0.818743 to 0.791370, and at tt the model predicted 0.885004 V where the loop gave 0.884996 V (0.0082 mV apart). The model's output moves with the transistors', because its divider run reads the drawn divider. In the faults check of the run above, fault_feedback_tap moves the loop 29.97 to 30.08 mV away from the model.

``make trim-yield`` runs the model bench under 30 fixed-seed mismatch samples at tt and draws 100,000 parts at a fixed seed from the sigmas of the ea offset and of the divider ratio at code 4. Its run of 2026-12-25 (model, extracted core with the ea of failure 3.21, tt, range 0) reads an offset sigma of 1.13 mV and a ratio sigma of 131 ppm, and predicts an untrimmed error of 0.60 % with a sigma of 0.16 % at 1.2 V (3-sigma range 0.12 to 1.09 %) and every part within 1.5 % after trim (worst 0.60 % over 0.1 to 10 mA). 54 % of the parts take a code other than 4. With the folded-cascode ea (offset sigma 1.81 mV, ratio sigma 196 ppm) the same run had predicted 0.70 % with a sigma of 0.26 %. Under mismatch each block run draws its own sample, so the per-sample difference between the model and the loop is no agreement figure, and the row model_agreement is run without mismatch. The yield is predicted for range 0 only.

4.7 Sequencer and whole circuit
-------------------------------

``rtl/logic.sh`` runs two Icarus benches. The self-checking bench runs twelve sequences back to back around a model of the analog side that holds UV high for 100 cycles after every change of TL and holds UV or OV through a failing step. They cover all eight pass and fail patterns, a step failing on both flags, START held past DONE, a START pulse inside a sequence and a reset inside a sequence. Five variants of the RTL that were built outside the project (reversed bit order, a 127-cycle step, DONE cleared while idle, OV ignored, a restart while START is held) gave 5, 23, 347, 5 and 35 failures. The reset test starts every input at X, asserts RST_N at power-up and again inside a step, and counts every X or Z output bit over 429 checks. An SDO without reset gave 412 unknown bits and a synchronous reset 4.

The system bench runs the whole circuit with the RTL in Icarus through d_cosim. The figures below come from the clean-clone run of commit 6250058 (2026-12-26) at each corner, on the extracted core with the test load reference of failure 3.34.

+---------+-------------+-------------+-------------+------------+-----------------------------+
| corner  | error (%)   | dip (mV)    | bit errors  | bits       | VOUT at the three samples   |
|         |             |             |             |            | (V)                         |
+=========+=============+=============+=============+============+=============================+
| tt      | 0.643       | 58.6        | 0           | 1 1 1      | 0.85547, 0.85538, 0.85535   |
+---------+-------------+-------------+-------------+------------+-----------------------------+
| ss_cold | 0.595       | 55.4        | 0           | 1 1 1      | 0.85506, 0.85499, 0.85498   |
+---------+-------------+-------------+-------------+------------+-----------------------------+
| ss_hot  | 0.674       | 71.9        | 0           | 1 1 1      | 0.85573, 0.85561, 0.85556   |
+---------+-------------+-------------+-------------+------------+-----------------------------+
| ff_hot  | 0.808       | 65.1        | 0           | 1 1 1      | 0.85687, 0.85669, 0.85663   |
+---------+-------------+-------------+-------------+------------+-----------------------------+

Each run took about 6 CPU minutes on two ngspice threads before failure 3.24 (section 4.11), against the plan's estimate of 2. The same deck with VOUT held by a source took 15 to 19 s, so the regulator's transistors set the time, not the clock or the bridges. The dip is taken from the level before the first step. With the folded-cascode ea that level sat at 0.880 V at ff_hot with only the 0.1 uA keeper as load, and the dip read 76 mV there. Now the output holds its level without load, so the three samples of each corner lie within 0.25 mV of each other. With the steps at their nominal currents (failure 3.34) the dip is 3.5 to 6.0 mV smaller than with the old reference (63.7, 58.9, 76.0 and 71.1 mV in the clean-clone run of commit 63d9b7c), and the samples move by 0.04 mV at most. A run at tt of the earlier design with the waveform written out (a copy of the deck with one wrdata line, 2026-12-25) showed the expected sequence: UV pulsed for about 0.3 us as the 5 mA step dipped VOUT to 0.808 V, the bits left SDO in the three cycles before DONE, and when the 10 mA load was removed VOUT overshot to 0.892 V and OV was high from 43.66 to 44.24 us, after the last sample. That waveform was not written out again for this release.

Under fault_sequencer_settle the logic bench reports 11 failures. The system bench at tt on the same patch still reads the bits 1 1 1 with no bit error, as finding R13 of the design review predicts. The patched sampler judges each step 0.3 us after the load change, before the test load's 1 us ramp has moved VOUT, so the flags are still low and the bits match those of a correct sampler. Only the logic bench catches that fault.

4.8 Flow
--------

``flow/run.sh`` takes the sequencer through the stock OpenROAD flow with CORNERS = slow fast, a 5 % derate and the ihp-sg13g2 settings of the sign-off notes, and times the routed design at each corner in its own openroad session. Its run of 2026-12-25 gave the figures below.

+--------------------------+-------------------------------------------+
| figure                   | value                                     |
+==========================+===========================================+
| setup slack              | 78.83 ns slow, 79.39 ns fast              |
+--------------------------+-------------------------------------------+
| hold slack               | 0.369 ns slow, 0.125 ns fast              |
+--------------------------+-------------------------------------------+
| violations               | 0 routing DRC, 0 antenna, 0 unrouted nets |
+--------------------------+-------------------------------------------+
| cells                    | 109 after synthesis, 135 placed (26       |
|                          | flip-flops), without fill                 |
+--------------------------+-------------------------------------------+
| die                      | 116.0 x 116.0 um, 35 % utilisation        |
+--------------------------+-------------------------------------------+
| time                     | 69 s wall, 82 s CPU, on 2 cores           |
+--------------------------+-------------------------------------------+

The routing DRC count is the detailed router's own check, not the kit's KLayout deck, and the fill cells are placed after it. Both corners are timed with the flow's one extracted parasitics file. The port budgets give a fifth of the 100 ns period outside the block, and UV, OV and RST_N are timed as if they were synchronous to CLK, which only tightens their paths.

4.9 Second output range
-----------------------

Range 1 uses taps T8 to T15 in the upper string and its own window taps, so the string's total and the range 0 ratios are unchanged (failure 3.17). Every range 1 row is met at every corner in the clean-clone run of commit 63d9b7c (README, section 3). The range 1 figures lie within a few tenths of a percent or a few mV of range 0's, except where a figure scales with the output: the 1 ns short peaks 15 to 20 % lower and the PSRR reads 1 to 1.4 dB higher, because beta is 13 % higher.

The loop crosses over about 10 % higher in range 1, as beta rises from 0.82 to 0.93, but its margin at 0.1 mA is 0 to 1.2 deg higher than range 0's, not 2 to 3 deg lower as the plan estimated, because the zero of failure 3.16 sits above the crossover. Sixteen switches on FB in place of eight cost about 0.5 deg at 0.1 mA. With the folded-cascode ea and the schematic divider, the worst margin at 0.1 mA moved from 55.9 to 55.4 deg (ss_cold, ``signoff sim`` of the loop bench, 2026-12-25).

``make range-step-light`` runs the range_step bench at 0.1 mA. Its run of 2026-12-25 (extracted core) gives a fall to within 1.5 % of 0.75 V in 0.26 to 0.32 us, a rise to within 1.5 % of 0.85 V in 0.21 to 0.27 us, a peak input current of 0.25 to 0.34 mA and no excursion beyond the band at any corner. The fall at 0.1 mA is set by the load and the divider discharging 100 pF by 0.1 V, about 0.1 us, and by the gate's return from VIN (failure 3.18).

In the clean-clone run of commit 461db65 the trim bench took 157 of the 265 CPU minutes of the whole-circuit rows, half of them in range 1. The range 1 trim rows run at tt, ss_cold and ff_hot only, because that bench sets supply and temperature itself, so its ss_hot run repeats the ss_cold one to the digit (both ranges, every sample, in that run).

4.10 Standing current of the ea under mismatch
----------------------------------------------

The cases bench prints the standing current of the two starved diodes and of the pull-up at 0.11 mA, with the divider alone and at 5 mA. The table below gives the 5 mA figures over 30 fixed-seed mismatch samples (``signoff sim signoff/maglo.toml cases --schematic --corner tt,ss_cold,ff_hot --samples 30``, schematic, 2026-12-25), for the ea with fixed load sources (commit 71990af) and for the ea with the servo (commit 22fec79). The no-load and 0.11 mA figures lie within 3 % of these.

+---------+---------------------+--------------------------+--------------------------+---------------------------+
| corner  | ea                  | UP diode (uA)            | DOWN diode (uA)          | pull-up (uA)              |
+=========+=====================+==========================+==========================+===========================+
| tt      | fixed load sources  | 0.026 to 0.81            | 0.020 to 0.72            | 0.017 to 0.51             |
|         +---------------------+--------------------------+--------------------------+---------------------------+
|         | servo               | 0.37 to 0.52             | 0.34 to 0.42             | 0.25 to 0.33              |
+---------+---------------------+--------------------------+--------------------------+---------------------------+
| ss_cold | fixed load sources  | 0.0016 to 0.77           | 0.0014 to 0.78           | 0.0010 to 0.48            |
|         +---------------------+--------------------------+--------------------------+---------------------------+
|         | servo               | 0.37 to 0.55             | 0.40 to 0.51             | 0.26 to 0.35              |
+---------+---------------------+--------------------------+--------------------------+---------------------------+
| ff_hot  | fixed load sources  | 0.27 to 0.86             | 0.14 to 0.64             | 0.17 to 0.55              |
|         +---------------------+--------------------------+--------------------------+---------------------------+
|         | servo               | 0.41 to 0.54             | 0.29 to 0.34             | 0.28 to 0.34              |
+---------+---------------------+--------------------------+--------------------------+---------------------------+

Without mismatch the servo holds 0.44 and 0.38 uA at tt, and 0.43 and 0.37 uA at ff, -20 C, 1.32 V, where the fixed sources left 21 and 16 nA (section 1). Every sample stays within 0.81 to 1.21 times its corner's nominal. The ea's gain at the no-load gate voltage at ff_hot spreads from 44.6 to 45.6 dB over the 30 samples with the servo, against 41.8 to 45.7 dB with the fixed sources. The no_load_error row holds in every case that it runs.

On the same schematic runs the PSRR at 10 kHz over 30 samples is 42.7 dB at worst (ss_hot), and the loop's phase margin at 0.1 mA over 10 samples 66.4 deg at worst (tt). On the extracted core, in the clean-clone run of commit 63d9b7c, psrr_mismatch reads 45.8 to 47.7 dB at tt, 45.4 to 47.8 dB at ss_cold, 42.8 to 44.2 dB at ss_hot and 43.7 to 45.1 dB at ff_hot over its 30 samples, against 26.8 dB at ss_cold with the fixed load sources; psrr_fast_cold 49.6 dB in range 0 and 50.6 dB in range 1, against 36.1 and 37.3 dB; phase_margin_mismatch 61.8 deg at worst (tt, sample 8); and servo_stability 89.2 to 89.6 deg at 0.1 and 10 mA.

4.11 CI time of the benches
---------------------------

The table below gives the CPU time of each bench and fault run that changed, measured on the extracted core at tt on 2026-12-25 with ``/usr/bin/time -v signoff sim signoff/maglo.toml BENCH --corner tt --out build/cpu/BENCH -j 1`` (user plus system time of the children), before at commit 71990af and after. The time a run is the command's time over its runs, and the CI figure multiplies it by the runs that CI makes (corners, samples, at-points and fault reruns). Other jobs shared the machine, so a figure can move by about 20 % between runs. The window bench, whose numerics did not change, read 61 and 74 s a run.

+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| bench or fault run             | runs in CI  | before (s a  | after (s a   | CI before   | CI after    |
|                                |             | run)         | run)         | (min)       | (min)       |
+================================+=============+==============+==============+=============+=============+
| trim                           | 77          | 58.3         | 27.1         | 74.8        | 34.8        |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| short, 1 ns short              | 8           | 148.7        | 127.1        | 19.8        | 16.9        |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| short, static (new row)        | 4           |              | 2.6          |             | 0.2         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| fault_replica_drain            | 4           | 130.5        | 2.0          | 8.7         | 0.1         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| fault_divider_width            | 120, then 4 | 2.3          | 27.5         | 4.6         | 1.8         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| system                         | 4           | 470.2        | 354.6        | 31.3        | 23.6        |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| step                           | 12          | 44.9         | 39.5         | 9.0         | 7.9         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| startup                        | 8           | 35.6         | 28.1         | 4.7         | 3.8         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| iq                             | 2           | 19.6         | 5.7          | 0.7         | 0.2         |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+
| total of these runs            |             |              |              | 153.6       | 89.3        |
+--------------------------------+-------------+--------------+--------------+-------------+-------------+

The trim figures come from three mismatch samples in each range (``--samples 3``). The search and hold of the old bench and the single run of the new one gave the same code, trimmed output and spans to the printed digit in all six runs, and error figures within 0.0001 %. Without samples (``--samples 0``) both print code 3, 0.845359 V, spans of 4.0950 and 4.0948 % and an error of 0.5735 % at 1.32 V, -20 C and 10 mA in range 0, at 60.2 s against 36.7 s, and code 3, 0.745918 V, 4.0950 and 4.0977 % and 0.5732 against 0.5731 % in range 1, at 58.3 s against 33.7 s.

The replica drain fault reran the whole short bench at every corner, and under the fault the 1 ns short runs with no limit. Here each faulted corner took 121 to 142 s, so the 12 minutes of wall time in the clean-clone run came from the load of that run. It now reruns short_circuit_static, an operating point with the short closed from the start, which reads 81.9, 64.1, 57.1 and 115.6 mA at tt, ss_cold, ss_hot and ff_hot under the fault, the same as the faulted 1 ns bench. Without the fault the operating point gives the 1 ns bench's current to the printed digit (21.936 mA at tt and 21.6 mA at ff_hot in range 0, 21.933 mA at tt in range 1).

The divider width fault reran untrimmed_error, 30 samples at four corners. It now reruns startup_settling, one transient a corner, which reads 4.07 to 4.26 % under the fault against the 1.5 % limit. function_tt would catch it too, but one system run at tt takes 355 to 470 s against 110 s for the four start-up runs.

The short, step, startup, iq and window benches now save only the nodes that they measure or write. The iq bench, which has no edge, runs with a 100 ns step, and the system bench with a 20 ns step, the clock edges and bridge events keeping their own breakpoints. Every printed figure of these benches is unchanged at tt except the system bench's worst dip, which moved by 8 uV at tt and 11 uV at ss_hot.

On this machine the runs in the table fall from 154 to 89 CPU minutes. The clean-clone run of commit 461db65 spent 157 CPU minutes on the trim rows, 2.1 times this machine's 74.8, and at that ratio the whole of CI would fall from 292 to about 157 CPU minutes.

The clean-clone run of commit 22bcb37 (2026-12-25, all these changes in) took 28 min 3 s of wall time and 202 CPU minutes, and ended SIGNOFF FAIL on two numerical stops (failure 3.24). At ss the trim runs had fallen back to ngspice's transient operating point 291 times, which the estimate above, taken at tt, did not see, and every ngspice run had taken two threads. With the fixes of failure 3.24 the clean-clone run of commit 63d9b7c took 17 min 58 s of wall time and 120 CPU minutes (user and system time of /usr/bin/time over .ci/run), and every configuration ended SIGNOFF PASS. That run was not broken down by bench; the 20 ss_cold trim runs alone fell from 2512 to 392 CPU seconds (failure 3.24).

The first clean-clone run with the retention mode (commit 7e86f72, 2026-12-26) took 34 min 22 s of wall time and 193 CPU minutes and ended SIGNOFF FAIL: the system bench's operating point at ss_cold failed ('timestep too small' in the transient operating point) with the DUT's CLK held low from the start. The system bench then started that clock high and let it fall once at 20 ns (failure 3.29), and the whole-circuit figures at ss_cold and tt ran through in ``signoff sim``. It has since taken the DUT's clock from the logic top (sections 3.31 and 3.32). The clean-clone run of commit add91bf then took 41 min 27 s and 215 CPU minutes, with other simulations sharing the machine. The system bench takes about 520 CPU seconds a run at tt against 355 before, from the larger circuit and the logic top's bridges.

For the retention runs the whole-circuit benches were made cheaper as well. The ea's extracted fingers are merged as the pass array's are (176 devices into 38), which took the loop bench at tt from 117.7 to 98.4 CPU s and the system bench from about 520 to 455 CPU s, and moved the phase margin at 0.1 mA from 62.74 to 63.48 deg. A merged device is the form the schematic uses, since the kit hands ng to the model's finger count, where Magic's netlist gives every finger a device of its own. In the clean-clone run of commit 36de747 the untrimmed error's mean and 3-sigma band at ff_hot narrowed from 0.02 to 1.43 % (commit add91bf) to 0.37 to 1.02 % in range 0, and likewise in range 1, while the mean moved by 0.03 %. The merged ea has 38 devices where Magic's netlist had 176, and with a spread that scales with each device's area both netlists should spread alike. The cause was not traced, and the case stands in signoff/pending (untrimmed_spread_merge). The README and the datasheet then gave 0.37 to 1.02 % (ff_hot) as the row's worst, although tt read 0.01 to 1.18 % in the same run. They now give the widest band of the runs of the present circuit, 0.02 to 1.43 % in range 0 and 0.03 to 1.43 % in range 1 (ff_hot, Magic's netlist, add91bf), with the merged netlist's band beside it, marked as narrower for a reason not found. Under the samples of commit 6250058 (failure 3.34) the merged band reads 0.44 to 1.22 % at ff_hot and 0.31 to 1.06 % at tt in range 0. The system bench also takes ``set xtrtol=7``, which took it to 289 CPU s with every figure unchanged but the worst dip, 14 uV higher (``signoff sim`` at tt, 2026-12-26, each run alone). The clean-clone run of commit 36de747 (2026-12-26), with these changes in and the whole-circuit retention rows outside CI, took 25 min 51 s of wall time and 142 CPU minutes (user and system time of /usr/bin/time over .ci/run), against 220 CPU minutes for CI before the drawing.

The clean-clone run of commit 6250058 (2026-12-26), with the test load reference of failure 3.34 and the load_steps rows in, took 60 min 52 s of wall time and 422 CPU minutes (user and system time of /usr/bin/time over .ci/run), and every configuration ended SIGNOFF PASS. The spec check of signoff/maglo.toml took 3046 s of wall time. Summed over the runs of that check (each run's wall time, read from its files while eight ran at once), the trim bench took 111 minutes, the system bench 64, the short bench 41, the untrimmed bench 33, the window bench 29, the loop and step benches 22 each and the load_steps bench 0.3. Run side by side later that day, the system bench at tt took 567 CPU s on commit c5e0cc6 and 560 s on commit 6250058, where 289 s had been recorded for it above, and three trim samples at ss_cold in each range took 578 and 631 CPU s. The benches thus ran about twice as slow on the machine that day with or without the change, and CI missed the plan's 240 CPU minutes and its 30 minute aim (signoff/pending, ci_time). The clean-clone run of commit fc55460, which changes only documents and a comment, gave every figure the same and took 48 min 20 s of wall time and 338 CPU minutes. No bench was made cheaper in this change.

4.12 Retention mode
-------------------

The retention rows run in CI on the whole circuit with the logic top, from a chained and a light run at each corner (datasheet, section 10). They are not in CI yet, because with the present comparator some of them stop in ngspice during a comparator decision (failure 3.28). The runs that finished (trial runs of 2026-12-26, datasheet section 10) give a limit cycle in RETAIN of 8.3 to 23.5 mV peak to peak at 0.01 mA over the four corners and 4.7 mV at 0.5 mA at tt, against 4.5 to 23.3 mV and 4.2 mV in the model, which runs low at ss_cold (13.4 mV in the transistor run, failure 3.33). With the clock held low outside the loop, as built, the light run ran through at tt and ss_hot at a relative tolerance of 1e-3 (``signoff sim`` of a copy of the bench at 1e-3, 2026-12-26). It read a hold band of +0.96 to +3.15 % and +1.55 to +2.52 %, a limit cycle of 18.6 and 8.3 mV, exit bands of +0.05 to +3.10 % and +0.07 to +2.58 %, errors of 0.65 and 0.68 % 20 us after LEAVE, and ret_iq 14.78 uA at tt. The hold and entry bands and the limit cycles agree with the runs with the clock held high within 0.01 % and 0.01 mV, while the exit band's lowest point rose from -0.74 to +0.05 % at tt and from -0.27 to +0.07 % at ss_hot, and ret_iq from 14.69 to 14.78 uA. The cell and controller runs below were made on 2026-12-25 unless they name another date.

The comparator bench at the four corners (schematic) puts the threshold 10.1 to 11.1 mV above VREF at FB, designed 10.5 mV, and gives a kick of about 2 mV into FB and 1 mV into VREF at each clock edge, and 3.2 to 5.8 uA of supply at 10 MHz. Under 30 fixed-seed mismatch samples (the runs of ``make comparator-offset``) the threshold has a mean of 10.20 mV and a sigma of 0.75 mV at tt, and 9.98 mV and 0.71 mV at ss_cold, with every sample between 8.55 and 11.65 mV.

The ret_pass unit (0.3 um by 2 um) carries 3.65 uA at tt, 3.12 uA at ss_cold, 2.21 uA at ss_hot and 4.63 uA at ff_hot at the digital threshold in range 0, and the full code 0.93, 0.79, 0.56 and 1.17 mA there (ret_pass run of the retention_model bench). In range 1 a unit carries up to 5.27 uA (ff_hot), so one unit moves VOUT by at most 5.8 mV in one period on the 91 pF of cout at ff_hot, within the 10 mV of the plan.

The controller's Icarus bench (38 cases) enters and leaves at 0.01 and 0.5 mA with units of 2.8 and 6.5 uA on its integrating rail model. With the code law of failure 3.25 it holds the rail between 0.8575 and 0.8684 V at 0.01 mA with the slow unit and between 0.8612 and 0.8639 V at 0.5 mA, enters RETAIN 27 to 396 cycles after ENTER begins, and follows the 50 us ramp with a lowest rail of 0.8462 V. A threshold below the analog target and a load beyond the full code each keep ENTER for the 2000 cycles of the case, with the rail held by the analog loop. The planted fault (HOLD asserted on entering ENTER) gave 9447 failures then, and 9510 with the clock gate of failure 3.31 and its 40 cases in the clean-clone run of commit 36de747.

The flow takes maglo_ctrl (730 cells) with a setup slack of 22.75 ns and a hold slack of 0.117 ns, and its power report gives 112 uW at the slow and 170 uW at the fast corner at 10 MHz with the flow's default switching activity (flow bench of the clean-clone run of commit d956288, 2026-12-26).

4.13 Test load under mismatch
-----------------------------

``make load-steps-mismatch`` runs the load_steps bench under 30 fixed-seed mismatch samples at each corner in both ranges and on fast devices at -20 C and 1.32 V. The following table gives its run of 2026-12-26 (schematic bias and testload, commit 6250058). The sigma is taken over the samples of each step and given in % of their mean, and the last column counts the steps, of 90, that fall outside 10 % of 0.1, 5 and 10 mA.

+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| corner                | range | 0.1 mA step     | 5 mA step       | 10 mA step      | sigma (%) | outside   |
|                       |       | (uA)            | (mA)            | (mA)            |           |           |
+=======================+=======+=================+=================+=================+===========+===========+
| tt                    | 0     | 90.7 to 106.9   | 4.53 to 5.41    | 9.21 to 10.88   | 4.2 to    | 0         |
|                       |       |                 |                 |                 | 4.6       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| tt                    | 1     | 89.3 to 105.3   | 4.48 to 5.35    | 9.10 to 10.75   | 4.3 to    | 3         |
|                       |       |                 |                 |                 | 4.6       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ss_cold               | 0     | 84.3 to 101.5   | 4.21 to 5.14    | 8.57 to 10.37   | 4.9 to    | 14        |
|                       |       |                 |                 |                 | 5.2       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ss_cold               | 1     | 82.8 to 99.9    | 4.15 to 5.08    | 8.46 to 10.24   | 4.9 to    | 16        |
|                       |       |                 |                 |                 | 5.2       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ss_hot                | 0     | 88.0 to 100.4   | 4.39 to 5.10    | 8.89 to 10.21   | 3.5 to    | 7         |
|                       |       |                 |                 |                 | 3.7       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ss_hot                | 1     | 86.8 to 99.1    | 4.34 to 5.04    | 8.79 to 10.10   | 3.5 to    | 8         |
|                       |       |                 |                 |                 | 3.8       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ff_hot                | 0     | 96.2 to 110.1   | 4.84 to 5.61    | 9.81 to 11.23   | 3.5 to    | 13        |
|                       |       |                 |                 |                 | 3.7       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ff_hot                | 1     | 94.9 to 108.8   | 4.79 to 5.55    | 9.70 to 11.11   | 3.5 to    | 4         |
|                       |       |                 |                 |                 | 3.7       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ff, -20 C, 1.32 V     | 0     | 96.2 to 116.3   | 4.80 to 5.85    | 9.79 to 11.79   | 4.8 to    | 28        |
|                       |       |                 |                 |                 | 5.1       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+
| ff, -20 C, 1.32 V     | 1     | 94.6 to 114.5   | 4.74 to 5.78    | 9.66 to 11.65   | 4.8 to    | 23        |
|                       |       |                 |                 |                 | 5.2       |           |
+-----------------------+-------+-----------------+-----------------+-----------------+-----------+-----------+

In all, 116 of the 900 steps fall outside 10 %. Block test decks at tt with TL = 10 put most of the spread in the test load itself, a sigma of 3.75 % with an exact 1 uA reference, against 2.3 % in ITL. That share was not split further between the test load's reference leg, its drivers and its single-finger sink diodes. The steps stand within 10 % at every corner without mismatch (rows test_load_*), and the spread under mismatch stands in signoff/pending (test_load_spread). The trim at 5 mA is not moved by it, since the output changes by 0.06 % at most between 5 mA and no load.

5. Open points
==============

- While VIN is below about 0.5 V during start-up, both window outputs follow VIN weakly, so OV reads high. Taking OV from the second inverter would put the hysteresis on the OV trip edge.
- After a 1 ns short from 10 mA the input current stays above 30 mA for 60 to 117 ns against the 50 ns aim (section 4.1).
- ``make trim-yield`` (model/trim_yield.py) predicts the trim yield of range 0 only.
- The model's divider run in range 1 prints ngspice's singular-matrix and pivot warnings during its operating point at some codes, which the range 0 run does not. Its ratios agree with the span bench and the model with the loop (section 4.6), so the warnings were not traced further.
- Mismatch of the divider ratio has been run only inside the untrimmed and trim rows and the model's block runs, not block by block on the transistors.
- Under mismatch 116 of 900 test load steps fall outside 10 % of their nominal (section 4.13).
- The system run takes 289 CPU s at tt (section 4.11), still about two and a half times the plan's estimate.
- The whole-circuit retention runs stop in ngspice during some decisions of the present comparator, so their rows are outside CI (failure 3.28), and on fast devices in the cold the limit cycle exceeds 25 mV (failure 3.33).
