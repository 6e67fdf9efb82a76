..  ===========================================================================
..  design_review.rst        faults found in the plan and what covers them
..  ===========================================================================

===============================
Maglo design review
===============================

1. Findings
===========

Each finding below is a failing case found in the plan before design work, with its severity, the fix taken into the first-cut circuit (or the reason for none) and the test or run that covers it. The figures come from make test of 2026-12-25 on the extracted ea, pass and divider with the other cells as schematics, at the corners tt, ss_cold, ss_hot and ff_hot, unless the row names another run.

The following table lists the findings.

+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| id  | failing case                | severity          | fix or reason for none                      | covered by                                 |
+=====+=============================+===================+=============================================+============================================+
| R1  | Equal unit segments reach   | breaks            | The divider segments are graded so the      | trim bench, rows trim_span_up and          |
|     | only -3.87 % at code 0.     | trim_span_down    | eight codes sit 1.17 % apart in VOUT. Span  | trim_span_down: 4.09 % or more at every    |
|     |                             |                   | -4.10 % to +4.10 % about codes 3 and 4.     | corner and sample.                         |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R2  | FB on the inverting input   | breaks every row  | FB drives the non-inverting input (XM1 of   | every DC bench regulates at 0.85 V. The    |
|     | latches the loop.           |                   | ea) and VREF the inverting one. The planted | planted fault fault_feedback_tap is caught |
|     |                             |                   | fault is recast as FB on the 0.825 V tap.   | by model_agreement: 29.97 to 30.06 mV.     |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R3  | PSRR at ss_hot near 41.6 dB | risk to psrr      | The first cut keeps a fixed tail current.   | psrr row at four corners: 43.5 dB worst    |
|     | with a fixed tail current.  |                   | The loop crosses over at 1.16 to 1.50 MHz   | (ss_hot, extracted core), 44.3 dB or more  |
|     |                             |                   | at ss_hot. A tail rising with temperature   | at the eight crossings (design notes,      |
|     |                             |                   | is the next lever if margin is needed.      | 4.3).                                      |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R4  | ea gain collapses at        | risk to           | Pass of 640 um at L = 0.2 um leaks 1.09 uA  | trimmed_output at ff_hot: 0.93 % (met,     |
|     | ff_hot, 0.11 mA.            | trimmed_output    | at ff_hot. The gain requirement is not met  | extracted core). The cases bench prints    |
|     |                             | and function      | there (26 dB against 45 dB), see the design | the gain at every corner (make cases);     |
|     |                             |                   | notes. The error stays inside the row.      | ea_light_load_gain stands in               |
|     |                             |                   |                                             | signoff/pending.                           |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R5  | Kit-inverter load edges dip | risk to function  | Each testload segment gate ramps over about | system bench, rows function_tt (0.69 %)    |
|     | VOUT by 0.3 V.              |                   | 1 us. system.error_pct is taken at the      | and function (1.10 % worst, ff_hot),       |
|     |                             |                   | sample instant, and the worst dip printed.  | extracted core. Worst dip 48 mV at tt and  |
|     |                             |                   |                                             | 77 mV at ff_hot, with the sequencer in the |
|     |                             |                   |                                             | run.                                       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R6  | Equaliser loop stability    | breaks            | The equaliser amplifier is in limit_sense   | equaliser bench, row equaliser_stability:  |
|     | never shown.                | verification      | and its series device in limit_clamp, so    | 56.5 deg worst (ff_hot, 0.1 mA, extracted  |
|     |                             |                   | the loop crosses the EQ port.               | core), 55.8 deg or more at the crossings.  |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R7  | Limit loop probe inside a   | breaks            | maglo_open splits FB, CLAMP and EQ at cell  | loop, limit and equaliser benches probe    |
|     | cell that will be drawn.    | verification      | ports. The benches inject at those ports.   | the split ports on the extracted core:     |
|     |                             |                   |                                             | 55.9, 70.0 and 56.5 deg worst.             |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R8  | A 1 ns short from 10 mA     | risk to the       | Not met. The clamp mirror gain is 2 to keep | short bench prints peak_iin_ma and         |
|     | conducts 55 to 60 mA.       | purpose of the    | the limit loop stable, so the gate recovers | above_30ma_ns: 108 to 132 mA peak, 51 to   |
|     |                             | limit             | in 51 to 102 ns against the 50 ns aim.      | 102 ns above 30 mA on the extracted core   |
|     |                             |                   |                                             | (short_recovery in signoff/pending).       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R9  | Pass headroom at ss_hot     | risk              | The pass carries 10 mA at ss_hot, 1.14 V    | trimmed_output at ss_hot (extracted core). |
|     | after trim.                 |                   | with its gate at 0.414 V, above the 0.3 V   | The pass straps add 0.25 Ohm, 0.34 Ohm at  |
|     |                             |                   | floor. The divider senses VOUT at the load. | the high corner (design notes, 2.2).       |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R10 | CI time on an extracted     | risk to the 30    | Magic extracts every finger of the pass,    | The pass fingers are merged after          |
|     | pass of single fingers.     | minute aim        | 643 devices, which tripled the run time of  | extraction (design notes, 2.1). .ci/run,   |
|     |                             |                   | every whole-circuit bench. The project      | which calls make test, took 14 min 44 s on |
|     |                             |                   | merges parallel fingers into multi-finger   | 8 cores (87 CPU min, 2026-12-25) with the  |
|     |                             |                   | devices, and signoff checks that netlist    | model, the logic and the flow.             |
|     |                             |                   | against the schematic.                      |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R11 | The 1 ns short, sampled at  | misleading figure | The short is a conductance ramped to 10 S   | short bench: 108 to 132 mA peak, 51 to 102 |
|     | a 1 ns step, printed a 1015 |                   | over 1 ns, with a breakpoint every 20 ps    | ns above 30 mA (short_recovery in          |
|     | mA peak at ff_hot.          |                   | for 200 ns (design notes, 3.9). The ideal   | signoff/pending).                          |
|     |                             |                   | switch of the first bench had closed at one |                                            |
|     |                             |                   | instant.                                    |                                            |
+-----+-----------------------------+-------------------+---------------------------------------------+--------------------------------------------+
| R12 | Circuit faults inside a     | breaks the faults | fault_replica_drain is written in           | faults check of signoff/maglo.toml:        |
|     | drawn cell never reach a    | check             | ip/maglo.sp and fault_divider_width in      | short_circuit 56 to 114 mA and             |
|     | row.                        |                   | ip/divider.sp, which the layout script      | untrimmed_error 4.93 % under the faults.   |
|     |                             |                   | reads (build make layout).                  | fault_feedback_tap is caught by            |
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
