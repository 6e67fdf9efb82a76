..  ===========================================================================
..  design_notes.rst         design failures met, causes and fixes
..  ===========================================================================

=====================
Maglo design notes
=====================

1. Design cases of the first cut
================================

The cases bench (``make cases``, ``benches/design_cases.sp``) checks the sizing cases of the plan on the whole schematic with the loop opened at FB. The figures below come from ``signoff sim`` of that bench on 2026-12-24 at each corner, on the schematic netlists.

+---------------------------------------------+-------------+---------+---------+---------+---------+
| case                                        | requirement | tt      | ss_cold | ss_hot  | ff_hot  |
+=============================================+=============+=========+=========+=========+=========+
| pair Vgs plus tail Vdsat at 0.7 V (V)       | 0.65 or less| 0.450   | 0.496   | 0.483   | 0.398   |
+---------------------------------------------+-------------+---------+---------+---------+---------+
| ea gain at the 0.11 mA gate voltage (dB)    | 45 or more  | 52.4    | 56.8    | 45.2    | 26.0    |
+---------------------------------------------+-------------+---------+---------+---------+---------+
| gate voltage at 0.11 mA (V)                 |             | 0.848   | 0.694   | 0.803   | 1.102   |
+---------------------------------------------+-------------+---------+---------+---------+---------+
| gate voltage at 10 mA (V)                   | 0.3 or more | 0.516   | 0.388   | 0.414   | 0.732   |
+---------------------------------------------+-------------+---------+---------+---------+---------+
| pass leakage at Vsg = 0 (uA)                | 3 or less   | 0.007   | 0.00004 | 0.054   | 1.09    |
+---------------------------------------------+-------------+---------+---------+---------+---------+

The light-load ceiling at ff_hot is the one case not met. The gate must sit 0.22 V below VIN (1.32 V) to pass 0.11 mA, while the folding source and the PMOS cascode of the output branch need about 0.2 V and 0.1 V at 105 C. The output branch then leaves saturation and the ea gain falls to 26 dB. The trimmed output still holds at 0.97 % there, so the case is kept open as a margin item rather than a failed row. The remaining levers are a smaller pass with the floor rechecked, a lower cascode level, and a sink from VOUT that tracks the pass leakage.

The 1 ns short from 10 mA is printed by the short bench (signoff run of 2026-12-24, schematic). The peak input current is 121 mA at tt, 205 mA at ss_cold, 118 mA at ss_hot and 1015 mA at ff_hot, and the current stays above 30 mA for 64, 82, 104 and 52 ns. The 640 um pass at full gate drive is the cause of the ff_hot peak, and the weak clamp mirror (gain 2, chosen for the stability of the limit loop) sets the recovery time.

2. Failures met
===============

The figures of a failed version come from schematic runs of that version made during design, on the project's benches or on block test decks that were not kept. The figures of the fix come from the signoff run of 2026-12-24 (schematic) unless another run is named. Every figure in 2.4 to 2.6 comes from the block test decks of the window, the divider and the test load.

2.1 Error amplifier gain of 45 dB
---------------------------------

The first ea reached only 45 to 51 dB. The folding sources (8u/2u at 10 uA) had 0.15 V across them and sat at the edge of triode, with an output conductance of 21 uS, and the NMOS cascodes at L = 0.5 um added little. The folding sources were widened to 32u/1u to put them in weak inversion, the NMOS cascodes lengthened to 1 um, and both cascode levels raised to 0.2 V. The gain at the light-load gate voltage is now 52.4 dB at tt and 56.8 dB at ss_cold (cases bench, section 1).

2.2 Clamp leakage at ff_hot
---------------------------

At ff_hot and 10 mA the output sat 28 mV low. The comparator NMOS leaked enough at 105 C, with SNS at 58 mV, to source 1.9 uA into the pass gate through the clamp mirror, which the ea had to cancel with a 24 mV input error. A 1 uA pull-up on CLAMP now has to be overcome before the clamp conducts at all.

2.3 Limit loop oscillation
--------------------------

The first limit loop had a phase margin of -16 degrees at tt and oscillated by 10 mA peak to peak into a short. SNS and the pass gate were both high-impedance nodes, and the loop gain was 72 dB. The gate is now the single dominant pole. The clamp mirror gain was cut from 10 to 2, the comparator lengthened to 1u/1u, and a 20 kOhm and 5.4 pF network on SNS puts a zero near 1.5 MHz. The margin is 70 to 76 degrees and the short current is steady at 22 mA.

2.4 Window comparator edges
---------------------------

The first two hysteresis circuits made each output bounce once at its edge, and in one of them a trip moved by 1 to 2 mV. The gate kick of the hysteresis switch opposed the transition. The switch now sits between the mirror node and the hysteresis sink and is driven from the second inverter, so its kick helps the edge. A 150 fF capacitor on IB cleared a 'timestep too small' at some edges and keeps one comparator's edge off the other's bias.

2.5 Divider mux resistance
--------------------------

With 1 um PMOS switches the FB source resistance was 28.5 kOhm at ss_cold. The switches were widened to 4u (PMOS) and 2u (NMOS), which gives 14.6 kOhm at tt and 17.4 kOhm at ss_cold. The cost is a kick of about 21 mV on FB for about 10 ns when the code changes. Note that this is still above the 12 kOhm of the noise estimate.

2.6 Test load leakage and accuracy
----------------------------------

The sinks leaked 17 uA at ff_hot with their gates at 0 V, and the leakage of the 5 mA segments added 55 % to the 0.1 mA code. Each segment group now has a source switch whose gate falls over 3 to 5 us, so it opens only after the sinks have ramped down. The load currents were 24 % high at tt from the Vds error of the reference leg in weak inversion, which L = 4 um cut to within 5 %. Diodes narrower than the sink fingers read up to 35 % off at ss_cold from the narrow-width effect, so each diode is now one finger of its sink.

2.7 Testbench traps
-------------------

- A node named EQ cannot be read in a control block, because ngspice parses eq as an operator. The probe nodes of the stability benches are named PROBE_DRIVE and PROBE_SENSE.
- An ideal current sink as the load let the operating point at ss_hot settle with VOUT at -7 V. The DC benches load VOUT with resistors.
- .noise needs an input source with an AC value, so the noise bench names VIN.
- A control-block meas cannot read a deck parameter, so the window bench uses .meas cards for its trip points.

3. Open points
==============

- While VIN is below about 0.5 V during start-up, both window outputs follow VIN weakly, so OV reads high. Taking OV from the second inverter would put the hysteresis on the OV trip edge.
- Mismatch of the window comparators, the test load and the divider ratio has been run only inside the untrimmed and trim rows, not block by block.
