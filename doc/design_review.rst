..  ===========================================================================
..  design_review.rst        faults found in the plan and what covers them
..  ===========================================================================

===============================
Maglo design review
===============================

1. Findings
===========

Each finding below is a failing case found in the plan before design work, with its severity, the fix taken into the first-cut circuit (or the reason for none) and the test or run that covers it. The figures come from the clean-clone run of .ci/run (make test) of commit 63d9b7c on 2026-12-25, on the extracted ea, pass and divider with the other cells as schematics, at the corners tt, ss_cold, ss_hot and ff_hot, unless the row names another run.

The following table lists the findings.

+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| id  | failing case                | severity          | fix or reason for none                      | covered by                                 |
+=====+=============================+===================+=============================================+============================================+
| R1  | Equal unit segments reach   | breaks            | The divider segments are graded so the      | trim bench, rows trim_span_up and          |
|     | only -3.87 % at code 0.     | trim_span_down    | eight codes sit 1.17 % apart in VOUT. Span  | trim_span_down: 4.086 % or more at every   |
|     |                             |                   | -4.10 % to +4.10 % about codes 3 and 4.     | corner and sample, and 4.087 % or more in  |
|     |                             |                   |                                             | range 1.                                   |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R2  | FB on the inverting input   | breaks every row  | FB drives the non-inverting input (XM1 of   | every DC bench regulates at the target.    |
|     | latches the loop.           |                   | ea) and VREF the inverting one. The planted | The planted fault fault_feedback_tap is    |
|     |                             |                   | fault is recast as FB on the 0.825 V tap.   | caught by model_agreement: 29.97 to 30.08  |
|     |                             |                   |                                             | mV.                                        |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R3  | PSRR at ss_hot near 41.6 dB | risk to psrr      | The tail current is fixed (20 uA since the  | psrr row at four corners: 43.5 dB worst    |
|     | with a fixed tail current.  |                   | ea of design notes 3.15). The loop crosses  | (ss_hot, extracted core), 44.9 dB in range |
|     |                             |                   | over at 1.46 MHz at ss_hot and 0.1 mA. A    | 1; 42.9 dB or more at the nine crossings   |
|     |                             |                   | tail rising with temperature is the next    | (design notes, 4.3).                       |
|     |                             |                   | lever if margin is needed.                  |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R4  | ea gain collapses at        | risk to           | Pass of 640 um at L = 0.2 um leaks 1.09 uA  | trimmed_output at ff_hot (met, extracted   |
|     | ff_hot, 0.11 mA.            | trimmed_output    | at ff_hot. The folded cascode reached only  | core), row no_load_error (0.054 % worst).  |
|     |                             | and function      | 26 dB there. The ea now drives its pull-up  | The cases bench prints the gain at every   |
|     |                             |                   | from a node with voltage gain, so it keeps  | corner (make cases).                       |
|     |                             |                   | 60.3 dB at 0.11 mA and 45.3 dB with no load |                                            |
|     |                             |                   | at ff_hot (design notes, 3.15).             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R5  | Kit-inverter load edges dip | risk to function  | Each testload segment gate ramps over about | system bench, rows function_tt (0.64 %)    |
|     | VOUT by 0.3 V.              |                   | 1 us. system.error_pct is taken at the      | and function (0.81 % worst, ff_hot),       |
|     |                             |                   | sample instant, and the worst dip printed.  | extracted core. Worst dip 64 mV at tt and  |
|     |                             |                   |                                             | 76 mV at ss_hot, with the sequencer in the |
|     |                             |                   |                                             | run.                                       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R6  | Equaliser loop stability    | breaks            | The equaliser amplifier is in limit_sense   | equaliser bench, row equaliser_stability:  |
|     | never shown.                | verification      | and its series device in limit_clamp, so    | 56.5 deg worst (ff_hot, 0.1 mA, extracted  |
|     |                             |                   | the loop crosses the EQ port.               | core), 55.8 deg or more at the nine        |
|     |                             |                   |                                             | crossings.                                 |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R7  | Limit loop probe inside a   | breaks            | maglo_open splits FB, CLAMP and EQ at cell  | loop, limit and equaliser benches probe    |
|     | cell that will be drawn.    | verification      | ports. The benches inject at those ports.   | the split ports on the extracted core:     |
|     |                             |                   |                                             | 62.9, 96.3 and 56.5 deg worst.             |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R8  | A 1 ns short from 10 mA     | risk to the       | Not met. The clamp mirror gain is 2 to keep | short bench prints peak_iin_ma and         |
|     | conducts 55 to 60 mA.       | purpose of the    | the limit loop stable, so the gate recovers | above_30ma_ns: 80 to 96 mA peak, 63 to 117 |
|     |                             | limit             | in 61 to 117 ns against the 50 ns aim.      | ns above 30 mA on the extracted core in    |
|     |                             |                   |                                             | range 0 (short_recovery in                 |
|     |                             |                   |                                             | signoff/pending).                          |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R9  | Pass headroom at ss_hot     | risk              | The pass carries 10 mA at ss_hot, 1.14 V    | trimmed_output at ss_hot (extracted core). |
|     | after trim.                 |                   | with its gate at 0.414 V, above the 0.3 V   | The pass straps add 0.25 Ohm, 0.34 Ohm at  |
|     |                             |                   | floor. The divider senses VOUT at the load. | the high corner (design notes, 2.2).       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R10 | CI time on an extracted     | risk to the 30    | Magic extracts every finger of the pass,    | The pass fingers are merged after          |
|     | pass of single fingers.     | minute aim        | 643 devices, which tripled the run time of  | extraction (design notes, 2.1). .ci/run,   |
|     |                             |                   | every whole-circuit bench. The project      | which calls make test, took 17 min 58 s on |
|     |                             |                   | merges parallel fingers into multi-finger   | 8 cores and 120 CPU minutes (commit        |
|     |                             |                   | devices, and signoff checks that netlist    | 63d9b7c, 2026-12-25), 47 min 41 s and 292  |
|     |                             |                   | against the schematic.                      | CPU minutes at the release of the second   |
|     |                             |                   |                                             | range (M8).                                |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R11 | The 1 ns short, sampled at  | misleading figure | The short is a conductance ramped to 10 S   | short bench: 80 to 96 mA peak, 63 to 117   |
|     | a 1 ns step, printed a 1015 |                   | over 1 ns, with a breakpoint every 20 ps    | ns above 30 mA in range 0 (short_recovery  |
|     | mA peak at ff_hot.          |                   | for 200 ns (design notes, 3.9). The ideal   | in signoff/pending).                       |
|     |                             |                   | switch of the first bench had closed at one |                                            |
|     |                             |                   | instant.                                    |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R12 | Circuit faults inside a     | breaks the faults | fault_replica_drain is written in           | faults check of signoff/maglo.toml:        |
|     | drawn cell never reach a    | check             | ip/maglo.sp and fault_divider_width in      | short_circuit_static 57 to 116 mA and      |
|     | row.                        |                   | ip/divider.sp, which the layout script      | startup_settling 4.06 to 4.26 % under the  |
|     |                             |                   | reads (build make layout).                  | faults. fault_feedback_tap is caught by    |
|     |                             |                   |                                             | model_agreement.                           |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R13 | A sampler without its       | breaks the logic  | Taken into the plan of the sequencer bench, | logic bench: 11 failures under             |
|     | settle wait returns the     | fault             | whose analog model holds UV high for 100    | fault_sequencer_settle, which the faults   |
|     | same bits.                  |                   | cycles after each TL change.                | check reports caught.                      |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R14 | A swapped gate in the       | weak test         | fault_replica_contact lands the replica's   | faults check of signoff/pass.toml: caught  |
|     | layout tests nothing        |                   | drain contact on the array's VOUT strap in  | by lvs (VOUT and RD shorted).              |
|     | special to Maglo.           |                   | layout/pass_array.py.                       |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R15 | Analog configurations would | breaks the wire-  | benches/dut.sp includes the undrawn cells   | signoff/ea.toml, pass.toml and             |
|     | read the other drawn cells  | load rule         | from ip/ and the drawn ones from            | divider.toml: SIGNOFF PASS on the          |
|     | as schematics without wire  |                   | build/extracted/, made by make extract      | extracted cells.                           |
|     | loads.                      |                   | before sign-off. signoff replaces each      |                                            |
|     |                             |                   | listed cell with its own netlist.           |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R16 | The limit was marked as     | inconsistency     | limit_sense and limit_clamp stay            | layout/core.py draws those three cells     |
|     | drawn, with no locked       |                   | schematics. The drawn core is the ea, the   | only.                                      |
|     | configuration.              |                   | pass and the divider.                       |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R17 | Behind the bias cell the    | breaks the test   | ITL from its own copy of XMN0 at the        | rows test_load_*.                          |
|     | test load's steps ran 4 to  | load's steps      | diode's drain voltage (design notes 3.34).  |                                            |
|     | 25 % high, because ITL      |                   |                                             |                                            |
|     | copied PB.                  |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+


2. Findings on the modes
========================

The plan for the second output range, the retention mode and the drawing of every analog cell was reviewed in the same way once the specification stood, by reading, hand calculation and a time-step hand model of the loops. The following table lists its findings with what covers each. Section 4 gives what covers the findings on the retention mode now that it is built.

+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| id  | failing case                | severity          | fix or reason for none                      | covered by                                 |
+=====+=============================+===================+=============================================+============================================+
| M1  | RETAIN at 0.01 mA: the rail | breaks ret_hold   | Proportional-integral code law, with one    | The code law as built and the model's      |
|     | and a plain up/down code    | and ret_ripple    | step switched directly by CMP and the       | retention loop, section 4 (M1 and M14).    |
|     | are two integrators with a  |                   | integral moved after 8 equal samples. The   |                                            |
|     | sign decision and a period  |                   | model steps the loop in discrete time.      |                                            |
|     | of delay, and the swing     |                   |                                             |                                            |
|     | grows until the code hits   |                   |                                             |                                            |
|     | zero.                       |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M2  | LEAVE at 0.01 mA, ss_cold:  | breaks ret_leave  | HOLD ties the gate to a preset at the       | The hold switch and preset in the ea,      |
|     | the gate waits at VIN and   |                   | pass's conduction edge while the bias is    | section 4 (M2).                            |
|     | the ea slews 0.39 V while   |                   | on, and LEAVE steps the integral down one   |                                            |
|     | Cc kicks VOUT down,         |                   | step every 16 periods.                      |                                            |
|     | estimated -13 %.            |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M3  | A range tap fault that      | breaks the faults | fault_range_tap swaps the outputs of range  | Row trim_span_up_range1 (span bench, whole |
|     | decodes code 7 onto T7 of   | check             | 1's code 6 and code 7 selects in            | circuit): 4.090 % or more at every corner, |
|     | range 0 gives +18 %, which  |                   | ip/trim_decode.sp, so code 7 closes the     | 2.924 to 2.925 % under the fault, which    |
|     | a minimum-only span row     |                   | code 6 tap and the span up falls to about   | the faults check reports caught.           |
|     | passes.                     |                   | 2.9 %.                                      |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M4  | The top of the retention    | risk to ret_hold  | Threshold at +1.5 %, comparator sigma 1 mV  | ret_comparator and its threshold bench,    |
|     | band: designed offset,      |                   | or less, limit cycle 25 mV or less, offset  | section 4 (M4).                            |
|     | offset difference, trim     |                   | set by a device ratio.                      |                                            |
|     | residual and half the limit |                   |                                             |                                            |
|     | cycle reach +5.7 % against  |                   |                                             |                                            |
|     | +5 %.                       |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M5  | Range 1 reruns, separate    | breaks the 30     | Retention rows from one chained run a       | With the second output range .ci/run took  |
|     | retention runs and          | minute aim        | corner plus a short one, range_step at 0.1  | 47 min 41 s and 292 CPU minutes on 8 cores |
|     | range_step would take about |                   | mA and mismatch as make targets. The range  | (commit 461db65), over the aim and inside  |
|     | 400 CPU minutes of CI.      |                   | 1 trim rows skip ss_hot, which repeats      | the 120 minute limit; 120 CPU minutes and  |
|     |                             |                   | ss_cold in that bench.                      | 17 min 58 s at commit 63d9b7c (M8). The    |
|     |                             |                   |                                             | retention runs are built but stay outside  |
|     |                             |                   |                                             | CI (section 4, M17).                       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M6  | With no load VOUT rose to   | breaks ret_enter  | The ea drives both output devices from      | Row no_load_error in both ranges: 0.054 %  |
|     | 0.880 V (+3.5 %) at ff_hot, | at ff_hot         | starved-diode nodes, so the pull-up keeps   | worst (ff_hot, range 1). The cases bench   |
|     | because the folded          |                   | its gain in triode near VIN (design notes,  | gives 45.3 dB at the no-load gate voltage  |
|     | cascode's output branch     |                   | 3.15).                                      | and 60.3 dB or more at 0.11 mA (design     |
|     | left saturation near VIN    |                   |                                             | notes, section 1).                         |
|     | (26 dB).                    |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+

3. Findings on the second range
===============================

The release of the second range was read as netlists and logs, and its rows were rerun under mismatch where the ea's design depends on matching (M7 and M8). A second reading of the resulting plan against the budgets and the retention plan, by hand calculation, gave M9 and M10, and M11 to M13, which concern the retention mode (section 4). The figures come from the clean-clone run of commit 63d9b7c unless the row names another run. No requirement was eased.

The following table lists the findings on the ea's standing current and on CI's budget.

+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| id  | failing case                | severity          | fix or reason for none                      | covered by                                 |
+=====+=============================+===================+=============================================+============================================+
| M7  | The ea's starved diodes,    | breaks psrr under | A servo in the ea sets one finger of each   | rows psrr_mismatch: 42.8 dB worst (ss_hot, |
|     | and the push-pull output    | mismatch and at a | load source from a series copy of the two   | 30 samples a corner), psrr_fast_cold: 49.6 |
|     | that copies them, ran on    | crossing          | diodes against a sink from IBIAS (design    | dB (range 0) and 50.6 dB (range 1),        |
|     | the difference between each |                   | notes, 3.20 and 3.21). The diodes stand at  | phase_margin_mismatch: 61.8 deg (tt, 10    |
|     | 9.5 uA half of the tail and |                   | 0.29 to 0.55 uA over 30 samples at tt,      | samples a corner), extracted core; make    |
|     | a mirrored 9 uA load        |                   | ss_cold and ff_hot, 0.81 to 1.21 times      | crossings: 42.9 dB or more at nine         |
|     | source: 0.019 to 0.81 uA    |                   | nominal, and at 0.43 and 0.37 uA at ff, -20 | crossings (design notes, 4.3).             |
|     | over 30 samples at tt, 1.3  |                   | C, 1.32 V (cases bench, schematic, design   |                                            |
|     | nA to 0.78 uA at ss_cold,   |                   | notes 4.10).                                |                                            |
|     | 16 nA at ff, -20 C, 1.32 V  |                   |                                             |                                            |
|     | without mismatch. PSRR on   |                   |                                             |                                            |
|     | the extracted core fell to  |                   |                                             |                                            |
|     | 26.8 dB (ss_cold sample),   |                   |                                             |                                            |
|     | and to 36.1 dB at that      |                   |                                             |                                            |
|     | crossing.                   |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M8  | CI took 292 CPU minutes (47 | breaks the 30     | The trim bench in one ngspice run, its code | .ci/run on a clean clone of commit         |
|     | min 41 s on 8 cores), 157   | minute aim        | a dc sweep decoded by behavioural sources   | 63d9b7c: 17 min 58 s and 120 CPU minutes   |
|     | of them in the trim bench   |                   | and its held points dc sweeps (design       | on 8 cores, against 150 (README, section   |
|     | of 35 separate operating    |                   | notes, 3.22); fault_replica_drain on an     | 3; design notes, 4.11).                    |
|     | points a run. The modes and |                   | operating point and fault_divider_width on  |                                            |
|     | every cell extracted would  |                   | startup_settling; only the measured nodes   |                                            |
|     | take it past its budget.    |                   | saved; one ngspice thread a run, and a 1    |                                            |
|     |                             |                   | TOhm shunt in the trim bench, whose ss runs |                                            |
|     |                             |                   | had fallen back to the transient operating  |                                            |
|     |                             |                   | point at every point (design notes, 3.24).  |                                            |
|     |                             |                   | No row, corner, sample or limit was         |                                            |
|     |                             |                   | dropped.                                    |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M9  | A standing current set by   | breaks            | The standing current is held by the servo,  | row no_load_error: 0.054 % worst (ff_hot,  |
|     | one ratio of every current  | no_load_error and | not by a ratio, so the diodes keep a small  | range 1, extracted core). The gain of 42.9 |
|     | would scale the diode       | ret_enter         | part of the pair current (about 0.4 of 9.5  | dB at the ff_slowRC crossing stays open as |
|     | current with the pair's,    |                   | uA). The ea keeps 45.3 dB at the no-load    | ea_no_load_gain in signoff/pending.        |
|     | and the gain near VIN would |                   | gate voltage at ff_hot and 44.6 to 45.6 dB  |                                            |
|     | fall to that of the pull-up |                   | over 30 samples there (cases bench,         |                                            |
|     | alone, about 25 dB, so the  |                   | schematic). The first servo sources, in     |                                            |
|     | no-load error at ff_hot     |                   | triode, gave 43.1 dB (design notes, 3.20).  |                                            |
|     | grows toward 0.8 %.         |                   |                                             |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M10 | A local loop inside the     | breaks            | The servo's line leaves the ea on SERVO_AMP | row servo_stability: 89.2 to 89.6 deg at   |
|     | drawn ea would have no port | verification      | and returns on SERVO_GATE. maglo_open       | 0.1 and 10 mA at the four corners          |
|     | at which a bench can open   |                   | splits it as it splits FB, CLAMP and EQ,    | (extracted core); 89.1 deg or more at the  |
|     | it, so its stability could  |                   | and maglo joins it; the servo bench injects | nine crossings (design notes, 4.3).        |
|     | not be shown.               |                   | at that split.                              |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+

4. Findings on the retention mode
=================================

The retention mode was built with the controller's Icarus bench and the model's retention loop before the whole-circuit runs. The following table gives what covers the findings of section 2 and section 3 on the mode, and the findings of that work (M14 to M19). No requirement was eased.

+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| id    | failing case                  | severity          | fix or reason for none                      | covered by                                 |
+=======+===============================+===================+=============================================+============================================+
| M1    | RETAIN at 0.01 mA with a      | breaks ret_hold   | Proportional-integral law with one step     | Light runs (trial retention runs of        |
|       | plain up/down code: the swing | and ret_ripple    | switched by CMP, and the retention loop of  | 2026-12-26 (extracted core, comparator     |
|       | grows until the code hits     |                   | the model stepped in discrete time (M14 for | clock then held high outside the loop)):   |
|       | zero.                         |                   | the law as built).                          | limit cycle 8.3 to 23.5 mV peak to peak at |
|       |                               |                   |                                             | 0.01 mA over the four corners, 4.7 mV at   |
|       |                               |                   |                                             | 0.5 mA at tt (chained run), against 4.5 to |
|       |                               |                   |                                             | 23.3 mV in the model (retention_model      |
|       |                               |                   |                                             | bench). 30.4 mV at ff, -20 C, 1.32 V       |
|       |                               |                   |                                             | (M19). Not in CI (ret_rows).               |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M2    | LEAVE at 0.01 mA, ss_cold:    | breaks ret_leave  | HOLD ties GATE to PRESET, a diode of 64     | PRESET at 0.79 to 1.24 V, the array at 5.3 |
|       | the gate starts at VIN and Cc |                   | pass fingers fed 0.52 uA from IBIAS,        | to 6.4 uA over four corners (schematic, ea |
|       | kicks VOUT down.              |                   | through a PMOS switch in the ea, and series | with its bias). Light run at ss_cold       |
|       |                               |                   | switches cut the ea's output devices from   | (trial retention runs of 2026-12-26        |
|       |                               |                   | GATE while HOLD is high. LEAVE steps the    | (extracted core, comparator clock then     |
|       |                               |                   | code down every 16 cycles at code 16 and    | held high outside the loop)): exit band    |
|       |                               |                   | below.                                      | -0.55 to +2.79 %. Not in CI (ret_rows).    |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M4    | The top of the retention band | risk to ret_hold  | Threshold 10.5 mV above VREF at FB, set by  | comparator bench: threshold 10.1 to 11.1   |
|       | reached +5.7 % with a 17 mV   |                   | a capacitor ratio in ret_comparator, input  | mV over four corners; make                 |
|       | designed offset.              |                   | pair of 120 um2 a side.                     | comparator-offset: sigma 0.75 mV at tt and |
|       |                               |                   |                                             | 0.71 mV at ss_cold over 30 samples         |
|       |                               |                   |                                             | (schematic). Model band 0.7 to 3.5 % above |
|       |                               |                   |                                             | the target at 0.01 mA.                     |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M11   | The integral of M1 steps once | breaks ret_ramp   | Faster steps while a run of equal samples   | retention_model bench: lowest output -1.16 |
|       | every 8 samples and loses the |                   | lasts (the form built is given in M14).     | % during the ramp (model). Controller      |
|       | 0.01 to 0.5 mA ramp.          |                   |                                             | bench: -0.45 % with its slow unit.         |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M12   | LEAVE at one step every 16    | breaks the CI     | A step every cycle above code 16.           | rtl/maglo_ret.sv; controller bench checks  |
|       | cycles takes 82 to 340 us     | budget            |                                             | the step rule and the exact WAKE of 200    |
|       | from 0.5 mA.                  |                   |                                             | cycles.                                    |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M13   | The retention cells signed    | breaks the CI     | The light run (run 1 of                     | Light run (run 1 of benches/retention.sp), |
|       | off on the chained run.       | budget            | benches/retention.sp) gives ret_hold_light  | apart from the chained run; make           |
|       |                               |                   | alone.                                      | retention. Not in CI (M17).                |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M14   | The law of M11, a step every  | breaks            | Steps at run lengths 2, 5, 8, 11 and 14,    | retention_model bench and the controller   |
|       | sample once a run passes 8,   | ret_hold_light    | then every second sample from 16, chosen by | bench's law check; ret_logic.              |
|       | locks the rail at 0.01 mA     | and ret_ripple    | a scan of the model over 1080 cases (design |                                            |
|       | into a cycle of 234 to 352 mV |                   | notes 3.25).                                |                                            |
|       | peak to peak at every corner, |                   |                                             |                                            |
|       | 16 % below to 29 % above the  |                   |                                             |                                            |
|       | target (model), 256 mV in the |                   |                                             |                                            |
|       | controller bench.             |                   |                                             |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M15   | ENTER ends after 8 reversals  | breaks ret_enter  | ENTER ends after 8 reversals of the code    | Controller bench entry at 0.01 and 0.5 mA  |
|       | of the integral, which never  |                   | applied, which need the rail at the digital | with two unit sizes; ret_logic;            |
|       | come once the loop rests: at  |                   | threshold and so the pass off (design notes | fault_ret_handover.                        |
|       | 0.5 mA the rail settles       |                   | 3.26).                                      |                                            |
|       | within a period, and at 0.01  |                   |                                             |                                            |
|       | mA at ss_hot and ff_hot in    |                   |                                             |                                            |
|       | the model.                    |                   |                                             |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M16   | With its clock held, the      | risk to quiescent | maglo_ctrl holds the comparator's clock low | iq bench (extracted core); controller      |
|       | comparator's latches settle   | (196.7 uA at      | outside ENTER, RETAIN and WAKE (CMP_CLK),   | bench checks of CMP_CLK in every state     |
|       | balanced at an operating      | ff_hot)           | so the latch keeps a decision and draws     | (design notes 3.31).                       |
|       | point and draw 8 to 118 uA,   |                   | nothing; the analog-mode benches take one   |                                            |
|       | which the quiescent rows      |                   | decision at 20 ns and hold CLK low, as the  |                                            |
|       | read.                         |                   | product does.                               |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M17   | The whole circuit with the    | breaks the CI     | xtrtol of 7, Gear steps, the ea's fingers   | ret_rows in signoff/pending; make          |
|       | comparator clocked takes      | budget            | merged, kit cells that never switch         | retention. The light run at tt took 622    |
|       | about 36 CPU s a simulated    |                   | replaced by digital inverters, and the      | CPU s at a relative tolerance of 1e-3 with |
|       | microsecond at tt, 178 time   |                   | comparator's clock held outside the loop    | the clock held outside the loop, against   |
|       | points a clock period,        |                   | (design notes 3.28). The runs still stop in | 963 s with it running.                     |
|       | against the 4.5 of the plan;  |                   | ngspice during some comparator decisions at |                                            |
|       | the retention runs would take |                   | every tolerance tried, so they stay outside |                                            |
|       | about 11 CPU hours at four    |                   | CI.                                         |                                            |
|       | corners.                      |                   |                                             |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M18   | Holding the comparator in its | costs 4.8 deg of  | The clock is held low, in the decision      | Loop bench at tt: 63.48 deg held low       |
|       | sample phase outside the loop | phase margin      | phase, with a falling-edge enable so that   | against 58.72 deg held high at 0.1 mA      |
|       | leaves its 0.34 pF hold       |                   | no runt pulse reaches the comparator        | (extracted core, 2026-12-26); controller   |
|       | capacitor on FB, behind 15    |                   | (design notes 3.31).                        | bench and its mutation counts.             |
|       | kOhm.                         |                   |                                             |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| M19   | On fast devices at -20 C and  | breaks ret_ripple | None yet. A longer unit misses the full     | ret_ripple_fast_cold in signoff/pending;   |
|       | 1.32 V a unit carries most,   | at the crossing   | code at ss_cold (design notes 3.33).        | make retention runs the crossing.          |
|       | and the light run's limit     |                   |                                             |                                            |
|       | cycle reaches 30.4 mV peak to |                   |                                             |                                            |
|       | peak.                         |                   |                                             |                                            |
+-------+-------------------------------+-------------------+---------------------------------------------+--------------------------------------------+
