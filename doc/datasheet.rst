..  ===========================================================================
..  datasheet.rst            Maglo regulator datasheet
..  ===========================================================================

=====================================================
Maglo, capacitor-less 0.85 V LDO with replica limit
=====================================================

1. Description
==============

Maglo is a low-dropout regulator on IHP SG13G2 that turns the 1.2 V core supply into a quiet 0.85 V rail of up to 10 mA for the clock-recovery and driver blocks of an optical-link transceiver. A static input RANGE selects a 0.75 V rail instead for the transceiver's low-rate mode. Its only output capacitance is 100 pF of cap_cmim on chip. A PMOS common-source pass device of 640 fingers is driven by an NMOS-input error amplifier whose push-pull output keeps its gain with the pass gate close to VIN, so the output holds its level from no load to 10 mA. A servo inside the amplifier holds the standing current of the nodes that drive that output, so its bandwidth and supply rejection do not rest on the matching of its load sources. The Miller capacitor carries a series resistor whose zero sets the loop's phase margin. One finger of the pass array is a replica whose drain is held at the potential of VOUT, so it carries a fixed fraction of the load current in saturation and in triode alike. Above about 22 mA a clamp pulls the pass gate toward VIN, so a short, an overload or a heavy load at start-up cannot drag down the shared core grid.

A 3-bit trim of eight codes, 1.17 % apart, sets the output after a single measurement in production, and each range has its own eight taps. Two continuous-time comparators flag VOUT below 0.97 times its target (UV, 0.825 or 0.7275 V) and above 1.03 times it (OV, 0.875 or 0.7725 V). A switched test load sinks 0.1, 5 or 10 mA, each within 7 % at every corner, and a test-mode sequencer on sg13g2_stdcell steps it, samples the flags and shifts out one pass bit for each step.

In retention, requested by RET, a clocked comparator and a controller on sg13g2_stdcell hold VOUT through 255 small PMOS units while the analog side is off, so the regulator's own draw falls to the divider and the comparator (section 10).

2. Block diagram
================

::

    VIN ──┬──────────────┬──────────────┬─────────────────────┐
          │          ┌───┴───┐      ┌───┴────┐                │
   VREF ──┼──────────┤  ea   ├─GATE─┤  pass  ├─────────┬──── VOUT ──┬── cout (100 pF)
          │      FB ─┤  +Cc  │  ┌───┤replica ├─RD─┐    │            ├── testload ◄── TL[1:0]
   IBIAS─ bias ──────┴───────┘  │   └────────┘    │    │            │
          │              limit_clamp ◄── EQ, CLAMP ── limit_sense ◄─┤
          │                                                         │
          │ TRIM[2:0], RANGE ──► trim_decode ──► divider ◄───────────┘
          │                                      │ FB, WLO, WHI
          └───────────────────────────► window ──► UV, OV ──► maglo_seq ──► TL, SDO, DONE

The ea, the pass array with its replica and the divider form the drawn regulation core. The other analog cells are schematics, and maglo_seq is placed and routed by the stock OpenROAD flow.

3. Pins
=======

The regulator has the following pins.

+------------+----------------+---------------------------------------------------------------+
| pin        | direction      | function                                                      |
+============+================+===============================================================+
| VIN        | supply         | 1.14 to 1.32 V core supply                                    |
+------------+----------------+---------------------------------------------------------------+
| VSS        | supply         | ground                                                        |
+------------+----------------+---------------------------------------------------------------+
| VOUT       | output         | 0.85 V (RANGE 0) or 0.75 V (RANGE 1), 0.1 to 10 mA            |
+------------+----------------+---------------------------------------------------------------+
| VREF       | input          | 0.7 V reference, no DC current                                |
+------------+----------------+---------------------------------------------------------------+
| IBIAS      | input          | 10 uA sourced into the pin                                    |
+------------+----------------+---------------------------------------------------------------+
| TRIM[2:0]  | input, static  | trim code, 7 gives the highest output, 4 is the reset code    |
+------------+----------------+---------------------------------------------------------------+
| RANGE      | input, static  | output range, 0 for 0.85 V and 1 for 0.75 V                   |
+------------+----------------+---------------------------------------------------------------+
| TL[1:0]    | input          | test load, 00 off, 01 0.1 mA, 10 5 mA, 11 10 mA, each within  |
|            |                | 7 % at every corner (section 5)                               |
+------------+----------------+---------------------------------------------------------------+
| UV         | output         | CMOS on VIN, high while VOUT is below 0.825 V (0.7275 V)      |
+------------+----------------+---------------------------------------------------------------+
| OV         | output         | CMOS on VIN, high while VOUT is above 0.875 V (0.7725 V)      |
+------------+----------------+---------------------------------------------------------------+
| CLK        | input          | from maglo_ctrl's CMP_CLK, clocks the retention comparator,   |
|            |                | held low outside ENTER, RETAIN and WAKE                       |
+------------+----------------+---------------------------------------------------------------+
| EN         | input          | from maglo_ctrl, high turns the analog side on                |
+------------+----------------+---------------------------------------------------------------+
| HOLD       | input          | from maglo_ctrl, high ties the pass gate to its preset        |
+------------+----------------+---------------------------------------------------------------+
| RC[7:0]    | input          | from maglo_ctrl, retention code, active low, bit k drives     |
|            |                | 2^k units                                                     |
+------------+----------------+---------------------------------------------------------------+
| CMP        | output         | to maglo_ctrl, CMOS on VIN, high while FB was below the       |
|            |                | digital threshold at the last falling edge of CLK             |
+------------+----------------+---------------------------------------------------------------+

The logic top maglo_ctrl holds the sequencer maglo_seq and the retention controller maglo_ret, and has the following pins. Its logic runs on VIN.

+------------+----------------+---------------------------------------------------------------+
| pin        | direction      | function                                                      |
+============+================+===============================================================+
| CLK        | input          | 10 MHz test clock                                             |
+------------+----------------+---------------------------------------------------------------+
| RST_N      | input          | reset, asynchronous and active low, released on CLK           |
+------------+----------------+---------------------------------------------------------------+
| START      | input          | starts the test sequence, synchronised on CLK                 |
+------------+----------------+---------------------------------------------------------------+
| UV, OV     | input          | window flags, each through a two-stage synchroniser           |
+------------+----------------+---------------------------------------------------------------+
| TL[1:0]    | output         | test load select, to the regulator's TL[1:0]                  |
+------------+----------------+---------------------------------------------------------------+
| SDO        | output         | pass bits, one a cycle, the 0.1 mA step first                 |
+------------+----------------+---------------------------------------------------------------+
| DONE       | output         | high from the end of the shift until the next START           |
+------------+----------------+---------------------------------------------------------------+
| RET        | input          | retention request, through a two-stage synchroniser           |
+------------+----------------+---------------------------------------------------------------+
| CMP        | input          | comparator flag, registered on the rising edge of CLK         |
+------------+----------------+---------------------------------------------------------------+
| EN, HOLD   | output         | to the regulator (section 10)                                 |
+------------+----------------+---------------------------------------------------------------+
| RC[7:0]    | output         | retention code, active low                                    |
+------------+----------------+---------------------------------------------------------------+
| RET_ACK    | output         | high in RETAIN                                                |
+------------+----------------+---------------------------------------------------------------+
| CMP_CLK    | output         | comparator clock, to the regulator's CLK, equal to CLK in     |
|            |                | ENTER, RETAIN and WAKE and held low otherwise                 |
+------------+----------------+---------------------------------------------------------------+

4. Operating conditions
=======================

The regulator is specified over the following conditions.

+-----------------------------+------------------------------------------------+
| condition                   | range                                          |
+=============================+================================================+
| VIN                         | 1.14 to 1.32 V                                 |
+-----------------------------+------------------------------------------------+
| temperature                 | -20 to 105 C                                   |
+-----------------------------+------------------------------------------------+
| load                        | 0.1 to 10 mA                                   |
+-----------------------------+------------------------------------------------+
| output capacitance          | 100 pF on chip, none outside                   |
+-----------------------------+------------------------------------------------+
| VREF                        | 0.7 V from 2 kOhm or less                      |
+-----------------------------+------------------------------------------------+
| IBIAS                       | 10 uA                                          |
+-----------------------------+------------------------------------------------+
| CLK                         | 10 MHz, needed in test mode and retention      |
+-----------------------------+------------------------------------------------+
| RANGE                       | static, may change while the output is loaded  |
+-----------------------------+------------------------------------------------+

The figures of section 5 are taken at the following corners.

+---------+---------+--------+-------------+--------------------------------------------------+
| corner  | process | VIN    | temperature | resistors, capacitors                            |
+=========+=========+========+=============+==================================================+
| tt      | tt      | 1.2 V  | 27 C        | typical                                          |
+---------+---------+--------+-------------+--------------------------------------------------+
| ss_cold | ss      | 1.14 V | -20 C       | wcs (ea input headroom)                          |
+---------+---------+--------+-------------+--------------------------------------------------+
| ss_hot  | ss      | 1.14 V | 105 C       | wcs (weakest pass device, limit at 10 mA)        |
+---------+---------+--------+-------------+--------------------------------------------------+
| ff_hot  | ff      | 1.32 V | 105 C       | bcs (leakage, highest short and start-up current)|
+---------+---------+--------+-------------+--------------------------------------------------+

5. Electrical characteristics
=============================

The following table gives every row of the specification with its limit and its worst figure in each output range over the four corners of section 4, and over the mismatch samples where the row has them. The range 1 rows and the no-load row are held with the specification's limits, and the rows under mismatch, at the fast, cold, high-supply crossing and of the servo with the plan's. The figures come from the clean-clone run of ``.ci/run`` (``make test``) of commit 6250058 on 2026-12-26. "Extracted core" means the ea, the pass and the divider simulated from their extracted layout with bias, limit_sense, limit_clamp, trim_decode, window, testload and cout as schematics. Because those seven cells are schematics, signoff reports these rows as "met on the schematic". The output noise is an estimate by .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| parameter                  | conditions                     | limit          | range 0, worst     | range 1, worst     | source         |
+============================+================================+================+====================+====================+================+
| Untrimmed output error,    | reset code, 1.14 V, 5 mA, 30   | -3 to 3 %      | 0.02 to 1.43 %     | 0.03 to 1.43 %     | extracted core |
| mean and 3 sigma           | mismatch samples               |                | (ff_hot, unmerged  | (ff_hot, unmerged  |                |
|                            |                                |                | extraction,        | extraction,        |                |
|                            |                                |                | add91bf)           | add91bf)           |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Untrimmed output error on  | as above                       | -3 to 3 %      | 0.44 to 1.22 %     | 0.43 to 1.24 %     | extracted core |
| the merged ea netlist,     |                                |                | (ff_hot)           | (ff_hot)           |                |
| narrower for a reason not  |                                |                |                    |                    |                |
| found                      |                                |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Trim span up               | mean of codes 3 and 4 to code  | 4 % or more    | 4.0869 % (ss_cold) | 4.0877 % (ss_cold) | extracted core |
|                            | 7, 1.2 V, 27 C, 5 mA, 10       |                |                    |                    |                |
|                            | samples                        |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Trim span down             | mean of codes 3 and 4 to code  | 4 % or more    | 4.0873 % (ss_cold) | 4.0889 % (ss_cold) | extracted core |
|                            | 0, as above                    |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Output error after trim    | code held, 0.1 to 10 mA, 1.14  | 1.5 % or less  | 0.70 % (ff_hot)    | 0.73 % (ff_hot)    | extracted core |
|                            | to 1.32 V, -20 to 105 C, 10    |                |                    |                    |                |
|                            | samples                        |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Output change to no load   | reset code, 5 mA to the        | 0.5 % or less  | 0.050 % (ff_hot)   | 0.055 % (ff_hot)   | extracted core |
|                            | divider alone                  |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Phase margin               | 0.1, 1 and 10 mA               | 45 deg or more | 63.5 deg (tt, 0.1  | 64.5 deg (tt, 0.1  | extracted core |
|                            |                                |                | mA)                | mA)                |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Phase margin under         | 0.1 mA, 10 mismatch samples    | 45 deg or more | 61.0 deg (tt)      |                    | extracted core |
| mismatch                   |                                |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Undershoot                 | 0.1 to 10 mA in 1 us, 1.14 V   | 150 mV or less | 107.7 mV (ss_hot)  | 100.6 mV (ss_hot)  | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| PSRR                       | 10 kHz, 5 mA                   | 40 dB or more  | 43.5 dB (ss_hot)   | 44.9 dB (ss_hot)   | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| PSRR under mismatch        | 10 kHz, 5 mA, 30 mismatch      | 40 dB or more  | 43.0 dB (ss_hot)   |                    | extracted core |
|                            | samples                        |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| PSRR, fast and cold        | 10 kHz, 5 mA, ff devices and   | 40 dB or more  | 49.6 dB            | 50.6 dB            | extracted core |
|                            | passives, -20 C, 1.32 V        |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Servo phase margin         | standing current servo of the  | 45 deg or more | 89.2 deg (tt, 10   |                    | extracted core |
|                            | ea, 0.1 and 10 mA              |                | mA)                |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Short-circuit current      | VOUT held at 0 V               | 15 to 30 mA    | 21.64 to 22.35 mA  | 21.63 to 22.34 mA  | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Short-circuit current,     | VOUT shorted from the start    | 15 to 30 mA    | 21.64 to 22.35 mA  |                    | extracted core |
| operating point            |                                |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Limit loop phase margin    | output shorted                 | 45 deg or more | 95.9 deg (ff_hot)  |                    | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Equaliser loop phase       | 0.1 and 10 mA                  | 45 deg or more | 56.5 deg (ff_hot,  |                    | extracted core |
| margin                     |                                |                | 0.1 mA)            |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Start-up peak input        | VIN 0 to 1.2 V in 10 us, 10 mA | 30 mA or less  | 10.45 mA (ff_hot)  | 10.36 mA (ff_hot)  | extracted core |
| current                    | load                           |                |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Start-up error at 20 us    | as above                       | 1.5 % or less  | 0.77 % (ff_hot)    | 0.78 % (ff_hot)    | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Quiescent current          | 0.1 mA, test load off, tt      | 200 uA or less | 94.4 uA            | 93.2 uA            | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Whole-circuit error at the | sequencer in the run, tt and   | 3 % or less    | 0.64 % (tt), 0.81  |                    | extracted core |
| test-load steps            | every corner                   |                | % (ff_hot)         |                    | and RTL        |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Shifted bits against VOUT  | same run                       | 0              | 0                  |                    | extracted core |
|                            |                                |                |                    |                    | and RTL        |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Model against transistors  | reset code, 5 mA               | 3 mV or less   | 0.056 mV (ff_hot)  | 0.048 mV (ff_hot)  | model and      |
|                            |                                |                |                    |                    | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| Output noise (stretch)     | 10 Hz to 10 MHz, 5 mA, .noise  | 150 uV or less | 71.1 uV (ss_hot)   |                    | extracted core |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| UV trip, falling (stretch) | VOUT forced and swept          | within 8 mV of | 0.8250 to 0.8251 V | 0.7275 to 0.7276 V | extracted core |
|                            |                                | 0.825 or       |                    |                    |                |
|                            |                                | 0.7275 V       |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+
| OV trip, rising (stretch)  | as above                       | within 8 mV of | 0.8747 to 0.8749 V | 0.7723 to 0.7724 V | extracted core |
|                            |                                | 0.875 or       |                    |                    |                |
|                            |                                | 0.7725 V       |                    |                    |                |
+----------------------------+--------------------------------+----------------+--------------------+--------------------+----------------+

The untrimmed error is given twice. The first row is the widest band of the runs of the present circuit, from the clean-clone run of commit add91bf on Magic's unmerged extraction of the ea. The circuit on that row's path is the present one, but for gates that the test load's reference has since added to the bias lines, which leave the nominal output as it was. The second row comes from the run of this section, on the ea's merged netlist, and its band is narrower for a reason not found (signoff/pending, untrimmed_spread_merge). A budget should take the first row.

The drawn cells also hold their own rows in configurations of their own, in the same run, and signoff reports those as "met": the regulation loop's phase margin with the ea extracted is 62.7 deg (tt, 0.1 mA), the undershoot with the pass extracted 107.9 mV (ss_hot), and the trim span with the divider extracted 4.093 % in range 0 and 4.090 % (ss_hot) in range 1.

RANGE may change while the output is loaded. The range_step bench moves it from 0 to 1 and back, and the following table gives its figures in the same run, and at 0.1 mA from ``make range-step-light`` of 2026-12-25 (extracted core). UV and OV read the new range's taps at once, so they flag while the output moves, and the test-mode sequence is not run across a range change.

+------------------------------------------+--------------------------------+----------------+--------------------------------+
| parameter                                | conditions                     | limit          | worst                          |
+==========================================+================================+================+================================+
| RANGE 0 to 1, settling to 1.5 % of 0.75  | 1 mA                           | 20 us or less  | 0.37 us (ss_hot)               |
| V                                        |                                |                |                                |
+------------------------------------------+--------------------------------+----------------+--------------------------------+
| RANGE 1 to 0, settling to 1.5 % of 0.85  | 1 mA                           | 20 us or less  | 0.28 us (ss_hot)               |
| V                                        |                                |                |                                |
+------------------------------------------+--------------------------------+----------------+--------------------------------+
| Peak input current, both moves           | 1 mA                           | 30 mA or less  | 1.49 mA (ff_hot)               |
+------------------------------------------+--------------------------------+----------------+--------------------------------+
| Excursion beyond 1.5 % once settled      | 1 mA, both moves               | 0 mV           | 0 mV                           |
+------------------------------------------+--------------------------------+----------------+--------------------------------+
| RANGE 0 to 1 and back, settling          | 0.1 mA, make range-step-light  | 20 us or less  | 0.32 us and 0.27 us (ss_hot)   |
+------------------------------------------+--------------------------------+----------------+--------------------------------+

Under 30 fixed-seed mismatch samples at tt and ss_cold (``make window-mismatch``, 2026-12-25, extracted core with the servo ea, range 0) the UV trip lay between 0.8216 and 0.8285 V and the OV trip between 0.8725 and 0.8781 V, with sigmas of 1.4 to 1.6 mV. One ss_cold sample did not run, because its first operating point stopped (design notes, section 4.4). Range 1 was not run under mismatch.

The test load is read behind the bias cell with VOUT held at the target of the range (load_steps bench). The following table gives its steps over the four corners in the same run, with bias and testload as schematics, and on fast devices at -20 C and 1.32 V.

+---------+-----------+----------------+--------------------+--------------------+---------------------+
| TL      | nominal   | limit          | range 0            | range 1            | ff, -20 C, 1.32 V,  |
|         |           |                |                    |                    | range 0 and 1       |
+=========+===========+================+====================+====================+=====================+
| 01      | 0.1 mA    | within 10 %    | 94.9 to 105.2 uA   | 93.3 to 103.8 uA   | 108.2 and 106.5 uA  |
+---------+-----------+----------------+--------------------+--------------------+---------------------+
| 10      | 5 mA      | within 10 %    | 4.78 to 5.32 mA    | 4.72 to 5.26 mA    | 5.44 and 5.37 mA    |
+---------+-----------+----------------+--------------------+--------------------+---------------------+
| 11      | 10 mA     | within 10 %    | 9.55 to 10.62 mA   | 9.43 to 10.50 mA   | 10.87 and 10.74 mA  |
+---------+-----------+----------------+--------------------+--------------------+---------------------+

The lowest step of each row is at ss_cold and the highest at ff_hot. Under 30 fixed-seed mismatch samples at each corner and at the crossing (``make load-steps-mismatch``, 2026-12-26, schematic) the steps spread with a sigma of 3.5 to 5.2 %, and 116 of 900 steps fall outside 10 %, between 8.46 and 11.79 mA for the 10 mA step. The spread is not met and stands in signoff/pending (design notes, section 4.13).

6. Current limit
================

The limit holds the input current near 22 mA into an overload or a short (21.63 mA at ff_hot to 22.35 mA at ss_cold over both ranges, extracted core, same run as section 5). The output stays within 1 % of its 5 mA level up to a load of 19.63 mA at ff_hot and 19.94 mA at tt, and has sagged 1.8 % at 20 mA at tt (``make knee``, 2026-12-25, extracted core with the ea before its servo, range 0). With the servo ea the knee at tt lies at 19.97 mA, and the output has sagged 1.30 % at 20 mA (knee bench of ``make curves`` at commit 63d9b7c, 2026-12-25, extracted core). The knee curve of section 7 shows the hand-over from regulation to the limit.

A short that arrives in 1 ns from a 10 mA load briefly draws more, because Cc pulls the gate down with VOUT before the clamp can lift it. The short bench gave the figures below in the same run as section 5.

+---------+--------------------+----------------------+--------------------+----------------------+
| corner  | peak, range 0 (mA) | above 30 mA, range 0 | peak, range 1 (mA) | above 30 mA, range 1 |
+=========+====================+======================+====================+======================+
| tt      | 90                 | 80 ns                | 73                 | 77 ns                |
+---------+--------------------+----------------------+--------------------+----------------------+
| ss_cold | 95                 | 103 ns               | 77                 | 99 ns                |
+---------+--------------------+----------------------+--------------------+----------------------+
| ss_hot  | 87                 | 117 ns               | 72                 | 110 ns               |
+---------+--------------------+----------------------+--------------------+----------------------+
| ff_hot  | 80                 | 63 ns                | 67                 | 60 ns                |
+---------+--------------------+----------------------+--------------------+----------------------+

The design aims at 50 ns or less above 30 mA, which is not met at any corner. The shared core grid must carry about 100 mA for about 0.12 us when the rail is shorted in operation.

7. Typical curves
=================

The curves below are drawn by ``tools/curves.py`` (``make curves``) from the data files that the benches themselves write, in ``signoff sim`` runs at tt on the extracted core with the servo ea, at commit 63d9b7c on 2026-12-25. Each plot names its bench.

.. figure:: curves/step.png

   Load step from 0.1 to 10 mA and back with 1 us edges at 1.14 V (step bench).

.. figure:: curves/psrr.png

   Supply rejection against frequency at 5 mA (psrr bench).

.. figure:: curves/loop.png

   Regulation loop gain and phase at 0.1 and 10 mA, loop broken at FB (loop bench).

.. figure:: curves/startup.png

   Start-up with VIN ramped from 0 to 1.2 V in 10 us into 85 Ohm (startup bench).

.. figure:: curves/trim.png

   Output against trim code at 1.2 V, 27 C and 5 mA (trim search).

.. figure:: curves/knee.png

   Output against load current ramped into the limit, down to 0 V (knee bench).

8. Drawn core
=============

The ea, the pass array with its replica and the divider are drawn from the kit's SG13_dev PCells by ``layout/core.py`` (``make layout``), which reads every device size from the cell's netlist. The following table gives each cell (signoff runs of signoff/ea.toml, pass.toml and divider.toml in the run of section 5).

+---------+-----------------+------------+------------+----------------------------------------------+
| cell    | size (um)       | DRC        | LVS        | row on the extracted cell                    |
+=========+=================+============+============+==============================================+
| ea      | 146.3 x 105.3   | no error   | match      | phase margin 62.7 deg (tt, 0.1 mA)           |
+---------+-----------------+------------+------------+----------------------------------------------+
| pass    | 44.1 x 38.8     | no error   | match      | undershoot 107.9 mV (ss_hot)                 |
+---------+-----------------+------------+------------+----------------------------------------------+
| divider | 243.7 x 34.7    | no error   | match      | trim span 4.093 % (range 0) and 4.090 %      |
|         |                 |            |            | (range 1), ss_hot                            |
+---------+-----------------+------------+------------+----------------------------------------------+

.. figure:: core.png

   Drawn core: the ea with its Miller capacitor, the pass array and the divider (``make plot``).

The VIN and VOUT straps of the pass add 0.25 Ohm (0.34 Ohm at the high corner), computed from the kit's sheet resistances, because extraction gives capacitance only. The 100 pF output capacitor, the limit, the window, the test load and the trim decode are not drawn yet.

9. Test mode
============

The sequencer maglo_seq runs one self-test of the regulator through its own test load. Reset is asserted at once by RST_N low and released on the second rising edge of CLK after RST_N rises. While idle, TL is 00, SDO is low and DONE keeps its last level.

A sequence starts when START has been high through its two-stage synchroniser. TL then takes the codes 01, 10 and 11 in turn for 128 cycles each (12.8 us at 10 MHz). Each step is judged in its last cycle from the synchronised flags, as pass = not UV and not OV, so the flags are read about 12.6 us after the load change. The 0.1 to 5 mA step dips VOUT below the UV trip (to 0.797 V at tt in the system run of section 5, and UV was high for about 0.3 us in a waveform of an earlier ea), and the wait lets it recover before the flags are read. After the third step TL returns to 00 and SDO carries the three pass bits, one a cycle, the 0.1 mA step first. DONE rises in the cycle after the third bit and stays high until the next START. A new sequence needs START low once after DONE. When the test load turns off after the third step, VOUT overshoots (0.892 V at tt in the waveform of an earlier ea) and OV is high for about 0.6 us while the bits are shifted out. The flags are not judged then.

The following table gives the timing from the rising edge of START, at 10 MHz.

+--------------------------------------+--------------+-------------+
| event                                | cycles       | time (us)   |
+======================================+==============+=============+
| TL = 01 (0.1 mA)                     | 3            | 0.25        |
+--------------------------------------+--------------+-------------+
| TL = 10 (5 mA), first bit judged     | 131          | 13.05       |
+--------------------------------------+--------------+-------------+
| TL = 11 (10 mA), second bit judged   | 259          | 25.85       |
+--------------------------------------+--------------+-------------+
| TL = 00, third bit judged            | 387          | 38.65       |
+--------------------------------------+--------------+-------------+
| SDO carries bits 1, 2 and 3          | 388 to 390   | 38.75       |
+--------------------------------------+--------------+-------------+
| DONE rises                           | 391          | 39.05       |
+--------------------------------------+--------------+-------------+

The times were read from the system run at tt, in which START rises at 4.9 us, 50 ns before a rising clock edge. A START that arrives elsewhere in the cycle moves every event by up to one cycle.

10. Retention mode
==================

In retention the clock-recovery and driver blocks only hold their state and draw their leakage, 0.01 to 0.5 mA. Maglo then holds VOUT with a digital loop and turns its analog side off. A clocked comparator (ret_comparator) compares FB with VREF on the falling edge of its clock, and the controller maglo_ret in maglo_ctrl sets the code RC[7:0] of ret_pass, 255 PMOS units of 0.3 um by 2 um from VIN to VOUT in eight binary groups, on the next rising edge. CMP is high while FB lies below VREF by more than the comparator's designed threshold, so the loop holds VOUT about 1.5 % above the analog target. EN low turns the bias off in every branch, and HOLD ties the pass gate to a preset node in the ea, a diode of 64 pass fingers that sits at the array's conduction edge while the bias is on and at VIN while it is off.

maglo_ctrl clocks the comparator through CMP_CLK only while the loop uses CMP. CMP_CLK is CLK gated by an enable that changes on the falling edge of CLK, so every phase lasts at least half a period. It is held low in ACTIVE, in LEAVE and while reset is asserted, with the sample switches open and the latch holding its last decision, so the hold capacitor does not load FB in the analog mode. Its first high phase starts one period after the edge that enters ENTER, and its first decision follows half a period later. The sample registered on the edge where the clock first rises is the latch's old decision and is ignored, and the first new decision is applied on the second edge in ENTER. The last high phase starts on the edge that enters LEAVE, which ignores CMP.

The controller has the following states. RET passes a two-stage synchroniser, and every output is registered.

+---------+-----+------+----------------------------+-----------------------------------------------------+
| state   | EN  | HOLD | code                       | leaves when                                         |
+=========+=====+======+============================+=====================================================+
| ACTIVE  | 1   | 0    | zero, RC all high          | RET seen high for 2 cycles, no test running and 200 |
|         |     |      |                            | cycles past reset; then ENTER                       |
+---------+-----+------+----------------------------+-----------------------------------------------------+
| ENTER   | 1   | 0    | loop on                    | the code has reversed direction 8 times, then       |
|         |     |      |                            | RETAIN; RET low, then LEAVE                         |
+---------+-----+------+----------------------------+-----------------------------------------------------+
| RETAIN  | 0   | 1    | loop on, RET_ACK high      | RET seen low; then WAKE                             |
+---------+-----+------+----------------------------+-----------------------------------------------------+
| WAKE    | 1   | 1    | loop on                    | 200 cycles (20 us) for bias, preset and ea to       |
|         |     |      |                            | settle; then LEAVE                                  |
+---------+-----+------+----------------------------+-----------------------------------------------------+
| LEAVE   | 1   | 0    | integral alone, CMP        | code zero; then ACTIVE                              |
|         |     |      | ignored, one step down     |                                                     |
|         |     |      | every cycle above 16 and   |                                                     |
|         |     |      | every 16 cycles at 16 and  |                                                     |
|         |     |      | below                      |                                                     |
+---------+-----+------+----------------------------+-----------------------------------------------------+

While the loop runs, the code applied is an integral code plus one step while CMP is high. The integral steps toward CMP when a run of equal CMP samples reaches 2 samples, again every 3 samples while the run lasts, and every 2 samples from the 16th sample of a run, saturating at 0 and 255. In steady state CMP alternates, the runs stay short and the integral rests, while a slow change of the load lengthens the runs until the integral follows it. ENTER needs the rail at the digital threshold, and so the pass off, before the code can reverse, so the analog loop hands the load over gradually and goes on holding the rail if the code cannot settle (a load beyond the full code, or a threshold below the analog target). RET_ACK then stays low.

Retention needs the following conditions. CLK runs at 10 MHz while RET or RET_ACK is high, since with a stopped clock the code freezes and the fall of RET is never seen. IBIAS may be removed in RETAIN and must be back before RET falls. RANGE, TRIM[2:0] and START do not change while RET or RET_ACK is high, and START is ignored outside ACTIVE. RST_N low in retention restarts the regulator as at power-up, and the rail is not held.

The retention rows of the plan (hold, limit cycle, ramp, entry, exit, the output 20 us after LEAVE and the retention quiescent current) are not signed off yet. They come from two whole-circuit runs a corner with the logic top in Icarus through d_cosim (benches/retention.sp, ``make retention``). The chained run enters at 0.01 mA, holds 10 us, ramps the load to 0.5 mA over 50 us, holds 10 us more and leaves. The light run enters, holds 10 us and leaves at 0.01 mA, with IBIAS taken away in RETAIN and back 0.5 us before RET falls. With the present comparator some of these runs stop in ngspice with 'timestep too small' during a comparator decision, so they stay outside CI (signoff/pending, ret_rows). The current into a short is signed off in CI from an operating point of RETAIN with the code at its ceiling, which a short reaches about 51 us after it closes (benches/ret_short.sp): 1.36 mA at tt and 1.64 mA at worst (ff_hot) against 30 mA, in the clean-clone run of commit 6250058.

The following table gives the runs that ran to their end (trial runs on the extracted core on 2026-12-26, with the comparator's clock then held high outside the loop, Gear steps at a relative tolerance of 1e-3, 5e-4 for the chained run and 1e-4 at ss_cold). Bands are in % of the target. The ramp's lowest output in the chained run at tt was +0.22 %. The chained runs at ss_cold, ss_hot and ff_hot did not finish. With the clock held low outside the loop, as built, the light runs at tt and ss_hot at 1e-3 read the same hold and entry bands and limit cycles within 0.01 % and 0.01 mV, exit bands of +0.05 to +3.10 % and +0.07 to +2.58 % (the lowest point higher than with the clock held high), and 14.78 uA at tt.

+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| run             | corner            | hold band (%)  | limit      | entry band (%) | exit band (%)  | after     | IBIAS away |
|                 |                   |                | cycle (mV) |                |                | LEAVE (%) | (uA)       |
+=================+===================+================+============+================+================+===========+============+
| light, 0.01 mA  | tt                | +0.96 to +3.15 | 18.6       | +0.64 to +3.23 | -0.74 to +3.20 | 0.65      | 14.69      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| light, 0.01 mA  | ss_cold           | +1.38 to +2.95 | 13.4       | +0.59 to +2.65 | -0.55 to +2.79 | 0.60      | 13.10      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| light, 0.01 mA  | ss_hot            | +1.55 to +2.52 | 8.3        | +0.68 to +2.57 | -0.27 to +2.58 | 0.68      | 12.48      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| light, 0.01 mA  | ff_hot            | +0.77 to +3.53 | 23.5       | +0.50 to +2.90 | -0.21 to +3.39 | 0.82      | 17.99      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| light, 0.01 mA  | ff, -20 C, 1.32 V | +0.34 to +3.91 | 30.4       | +0.64 to +3.99 | -0.55 to +3.84 | 0.65      | 17.10      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| chained, 0.5 mA | tt                | +1.80 to +2.35 | 4.7        | +0.64 to +3.23 | -0.77 to +2.49 | 0.64      |            |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+
| limit           |                   | -5 to 5        | 25 or less | -5 to 5        | -5 to 5        | 1.5 or    | 15 or less |
|                 |                   |                |            |                |                | less      | at tt      |
+-----------------+-------------------+----------------+------------+----------------+----------------+-----------+------------+

On fast devices at -20 C and 1.32 V the limit cycle exceeds the 25 mV of the row (signoff/pending, ret_ripple_fast_cold). With the pass carrying the divider and 10 uA beside 128 ret_pass units, as at the end of ENTER and the start of LEAVE, the analog loop keeps 69.7 to 74.4 deg of phase margin (loop bench, printed only).

The following table gives the retention loop of the model at each corner in range 0 (``retention_model`` bench, discrete-time model on the ret_pass, divider and cout runs of the corner, schematic cells), beside the figures of the plan.

+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+
| corner  | unit (uA) | full code     | 0.01 mA, peak to  | 0.01 mA, band (%) | ramp, lowest  | 0.5 mA, peak to   |
|         |           | (mA)          | peak (mV)         |                   | (%)           | peak (mV)         |
+=========+===========+===============+===================+===================+===============+===================+
| limit   | 10 or     | 0.6 or more   | 25 or less        | -5 to 5           | -5 or more    | 25 or less        |
|         | less      | at ss_cold    |                   |                   |               |                   |
+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+
| tt      | 3.65      | 0.93          | 14.4              | 1.19 to 2.88      | -1.11         | 4.2               |
+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+
| ss_cold | 3.12      | 0.79          | 4.5               | 1.76 to 2.28      | 0.12          | 1.5               |
+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+
| ss_hot  | 2.21      | 0.56          | 4.9               | 1.86 to 2.44      | -1.16         | 2.6               |
+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+
| ff_hot  | 4.63      | 1.17          | 23.3              | 0.74 to 3.47      | 0.31          | 2.4               |
+---------+-----------+---------------+-------------------+-------------------+---------------+-------------------+

The unit and full-code currents are read at the digital threshold, about 0.868 V. The comparator's threshold lies 10.1 to 11.1 mV above VREF at FB over the four corners (designed 10.5 mV, set by a capacitor ratio and so following VIN rather than temperature), and it draws 3.2 to 5.8 uA at 10 MHz (comparator bench, schematic). The logic's own power at 10 MHz is 112 uW at the slow and 170 uW at the fast corner of the flow's power report, with the flow's default switching activity, and is not part of the regulator's quiescent current.

11. Production test
===================

11.1 Power-up
-------------

The part is powered with VIN at 1.2 V, VREF at 0.7 V, IBIAS at 10 uA, TRIM[2:0] at the reset code 100, RANGE at 0, TL at 00 and RST_N low. VOUT needs no load from the tester, because the output moves by 0.06 % at most from 5 mA to the divider alone (row no_load_error, section 5). RST_N is released once VIN has settled, and CLK runs at 10 MHz with START low.

11.2 Trim
---------

A trim code is chosen once for each range, at 1.2 V, 27 C and a 5 mA load (the test load at TL = 10, which sinks 5.07 mA at tt in range 0 and 5.01 mA in range 1, section 5). With RANGE at 0, VOUT is measured at each of the eight codes, and the code whose output is nearest 0.85 V is kept, the lower code on a tie. RANGE is then set to 1 and the search repeated against 0.75 V. The two ranges use separate taps, so the two codes can differ. The code steps VOUT by about 1.17 %, so the residual is 0.59 % at most. Both codes are written into the part's own trim store, which drives TRIM[2:0] with the code of the selected range as a static level. Maglo holds no trim state, and the code is never searched again over supply, temperature or load. The trim bench runs the same search on the transistors and holds its code over VIN 1.14 to 1.32 V, -20 to 105 C and 0.1 to 10 mA (row trimmed_output, section 5).

11.3 Test-mode sequence
-----------------------

With the code held, the tester raises START and waits for DONE (39.1 us at 10 MHz, section 9). It reads SDO on the three rising edges of CLK before DONE rises, the 0.1 mA step first. The part passes when all three bits are 1. Each bit is 1 only when VOUT lies between the window trips (0.825 and 0.875 V) about 12.6 us after its load step. OV may read high for about a microsecond after the sequence, as the output recovers from the removal of the 10 mA load, and is not part of the result. START is then lowered.

11.4 Quiescent current
----------------------

With TL at 00 and a 0.1 mA load on VOUT, the input current less the load current must be below 200 uA at 1.2 V and 27 C (94.4 uA in the iq bench at tt, section 5). The current is averaged over 10 us once VOUT has settled, as in the iq bench (30 to 40 us after its start).

11.5 Short-circuit current
--------------------------

VOUT is forced to 0 V through a source that sinks 40 mA or more. The input current must lie between 15 and 30 mA. A short that arrives from a 10 mA load briefly draws more than 100 mA (section 6), so the tester's supply must not be current-limited below about 150 mA for that check.

11.6 Window trips
-----------------

VOUT is forced through a low-impedance source that sinks the limit current (about 22 mA), swept up from 0.80 V to 0.90 V and back at 1 mV/us or slower. OV must rise between 0.867 and 0.883 V, and UV must rise on the way down between 0.817 and 0.833 V. With RANGE at 1 the sweep runs from 0.70 to 0.80 V, and the trips must lie between 0.7645 and 0.7805 V (OV) and between 0.7195 and 0.7355 V (UV). These limits are the specification's stretch goals, so a part outside them is logged rather than rejected.

12. Model
=========

``model/regulator.py`` states the DC output as

    VOUT = (VREF + Vos + (Vg(I) - Vg0) / A) / beta(code)

where Vos is the ea's input offset read with its output at Vg0, A its gain there, Vg(I) the gate voltage at which the pass device carries the load I into the range's target, and beta the divider ratio FB / VOUT at the trim code of the selected range. The load and the string current are both taken from VOUT, and the equation is solved for VOUT. Vg0 is the gate voltage that passes 5 mA, so the gain term carries only the loop's departure from that load. The output noise is the ea density (with the 2 kOhm of VREF) and the divider density at FB, times 1 / beta, rolled off by a single pole at the loop's unity-gain frequency, beta times the ea's own.

The model bench (``model/bench.py``) takes these parameters at each corner from three block runs on the same netlists that sign-off simulates: the ea with the bias cell, swept at 0.7 V common mode (Vos, A, Vg0, its noise and its AC gain), the divider driven by trim_decode at the eight codes of the selected range with VOUT held at that range's target (beta, the string resistance, its noise at code 4) and the pass with the limit cells as in the top level, its gate swept with VOUT held at the target (Vg(I)). It then simulates the closed loop at the reset code and 5 mA and prints both outputs and their difference (rows model_agreement and model_agreement_range1, section 5) and both noise figures.

The following table gives the model bench at each corner and range in the clean-clone run of commit 63d9b7c (model, with its block runs and the closed loop on the extracted core). In the run of section 5, with the enable and hold devices in the ea, the difference is 0.056 mV at most in range 0 and 0.048 mV in range 1.

+---------+-------+----------------+----------------+-----------------+------------------------------+
| corner  | range | model VOUT (V) | loop VOUT (V)  | difference (mV) | noise, model and .noise (uV) |
+=========+=======+================+================+=================+==============================+
| tt      | 0     | 0.855384       | 0.855379       | 0.0050          | 66.4 and 65.3                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| tt      | 1     | 0.754768       | 0.754764       | 0.0042          | 57.2 and 55.2                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ss_cold | 0     | 0.854977       | 0.854975       | 0.0017          | 63.6 and 61.5                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ss_cold | 1     | 0.754419       | 0.754417       | 0.0015          | 54.4 and 51.6                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ss_hot  | 0     | 0.855612       | 0.855606       | 0.0058          | 73.6 and 71.3                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ss_hot  | 1     | 0.755015       | 0.755010       | 0.0052          | 64.3 and 62.3                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ff_hot  | 0     | 0.856753       | 0.856698       | 0.0554          | 69.4 and 67.6                |
+---------+-------+----------------+----------------+-----------------+------------------------------+
| ff_hot  | 1     | 0.755986       | 0.755939       | 0.0475          | 60.9 and 58.5                |
+---------+-------+----------------+----------------+-----------------+------------------------------+

The model also predicts the trim yield, which is too long a record for the transistors. ``make trim-yield`` runs the model bench under 30 fixed-seed mismatch samples at tt, takes the sigmas of the ea offset and of the divider ratio from them and draws 100,000 parts at a fixed seed. The following table gives its run of 2026-12-25 at commit 63d9b7c (model, extracted core with the servo ea, tt, 1.2 V, 27 C).

+----------------------------------------------+--------------------------+
| figure                                       | value                    |
+==============================================+==========================+
| ea offset, mean and sigma                    | 0.13 mV and 1.13 mV      |
+----------------------------------------------+--------------------------+
| divider ratio sigma at code 4                | 131 ppm                  |
+----------------------------------------------+--------------------------+
| untrimmed error, mean and sigma              | 0.60 % and 0.16 %        |
+----------------------------------------------+--------------------------+
| untrimmed error, 3-sigma range               | 0.12 to 1.09 %           |
+----------------------------------------------+--------------------------+
| worst error after trim, 0.1 to 10 mA         | 0.60 %                   |
+----------------------------------------------+--------------------------+
| parts within 1.5 % after trim                | 100 %                    |
+----------------------------------------------+--------------------------+
| parts trimmed away from code 4               | 54.3 %                   |
+----------------------------------------------+--------------------------+

The prediction covers the trim residual and the load at 1.2 V and 27 C, not supply or temperature, which the trim bench covers on the transistors. The untrimmed bench on the transistors at tt and 1.14 V gave a 3-sigma range of 0.31 to 1.06 % under its own 30 samples in the run of section 5, on the ea's merged netlist.
