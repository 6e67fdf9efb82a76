..  ===========================================================================
..  datasheet.rst            Maglo regulator datasheet
..  ===========================================================================

=====================================================
Maglo, capacitor-less 0.85 V LDO with replica limit
=====================================================

1. Description
==============

Maglo is a low-dropout regulator on IHP SG13G2 that turns the 1.2 V core supply into a quiet 0.85 V rail of up to 10 mA for the clock-recovery and driver blocks of an optical-link transceiver. Its only output capacitance is 100 pF of cap_cmim on chip. A PMOS common-source pass device of 640 fingers is driven by an NMOS-input folded-cascode error amplifier with Miller compensation. One finger of the pass array is a replica whose drain is held at the potential of VOUT, so it carries a fixed fraction of the load current in saturation and in triode alike. Above about 22 mA a clamp pulls the pass gate toward VIN, so a short, an overload or a heavy load at start-up cannot drag down the shared core grid.

A 3-bit trim of eight codes, 1.17 % apart, sets the output after a single measurement in production. Two continuous-time comparators flag VOUT below 0.825 V (UV) and above 0.875 V (OV). A switched test load sinks 0.1, 5 or 10 mA, and a test-mode sequencer on sg13g2_stdcell steps it, samples the flags and shifts out one pass bit for each step.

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
          │ TRIM[2:0] ──► trim_decode ──► divider ◄──────────────────┘
          │                               │ FB, WLO, WHI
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
| VOUT       | output         | 0.85 V, 0.1 to 10 mA                                          |
+------------+----------------+---------------------------------------------------------------+
| VREF       | input          | 0.7 V reference, no DC current                                |
+------------+----------------+---------------------------------------------------------------+
| IBIAS      | input          | 10 uA sourced into the pin                                    |
+------------+----------------+---------------------------------------------------------------+
| TRIM[2:0]  | input, static  | trim code, 7 gives the highest output, 4 is the reset code    |
+------------+----------------+---------------------------------------------------------------+
| TL[1:0]    | input          | test load, 00 off, 01 0.1 mA, 10 5 mA, 11 10 mA               |
+------------+----------------+---------------------------------------------------------------+
| UV         | output         | CMOS on VIN, high while VOUT is below 0.825 V                 |
+------------+----------------+---------------------------------------------------------------+
| OV         | output         | CMOS on VIN, high while VOUT is above 0.875 V                 |
+------------+----------------+---------------------------------------------------------------+

The sequencer maglo_seq has the following pins. Its logic runs on VIN.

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
| CLK                         | 10 MHz, needed only in test mode               |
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

The following table gives every row of the specification with its limit and its worst figure over the four corners of section 4, and over the mismatch samples where the row has them. The figures come from the clean-clone run of ``.ci/run`` (``make test``) of 2026-12-25. "Extracted core" means the ea, the pass and the divider simulated from their extracted layout with every other cell as its schematic. The output noise is an estimate by .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| parameter                  | conditions                     | limit        | worst              | where          | source         |
+============================+================================+==============+====================+================+================+
| Untrimmed output error, 3  | reset code, 1.14 V, 5 mA, 30   | -3 to 3 %    | -0.06 to 1.44 %    | ff_hot         | extracted core |
| sigma                      | mismatch samples               |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Trim span up               | mean of codes 3 and 4 to code  | 4 % or more  | 4.09 %             | ss_cold        | extracted core |
|                            | 7, 1.2 V, 27 C, 5 mA, 10       |              |                    |                |                |
|                            | samples                        |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Trim span down             | mean of codes 3 and 4 to code  | 4 % or more  | 4.09 %             | ss_cold        | extracted core |
|                            | 0, as above                    |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Output error after trim    | code held, 0.1 to 10 mA, 1.14  | 1.5 % or     | 0.93 %             | ff_hot         | extracted core |
|                            | to 1.32 V, -20 to 105 C, 10    | less         |                    |                |                |
|                            | samples                        |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Phase margin               | 0.1, 1 and 10 mA               | 45 deg or    | 55.9 deg           | ss_cold, 0.1   | extracted core |
|                            |                                | more         |                    | mA             |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Undershoot                 | 0.1 to 10 mA in 1 us, 1.14 V   | 150 mV or    | 93.7 mV            | ss_hot         | extracted core |
|                            |                                | less         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| PSRR                       | 10 kHz, 5 mA                   | 40 dB or     | 43.5 dB            | ss_hot         | extracted core |
|                            |                                | more         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Short-circuit current      | VOUT held at 0 V               | 15 to 30 mA  | 21.99 to 22.66 mA  | ff_hot,        | extracted core |
|                            |                                |              |                    | ss_cold        |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Limit loop phase margin    | output shorted                 | 45 deg or    | 70.0 deg           | ff_hot         | extracted core |
|                            |                                | more         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Equaliser loop phase       | 0.1 and 10 mA                  | 45 deg or    | 56.5 deg           | ff_hot, 0.1 mA | extracted core |
| margin                     |                                | more         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Start-up peak input        | VIN 0 to 1.2 V in 10 us, 85    | 30 mA or     | 10.4 mA            | ss_hot         | extracted core |
| current                    | Ohm                            | less         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Start-up error at 20 us    | as above                       | 1.5 % or     | 0.72 %             | ff_hot         | extracted core |
|                            |                                | less         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Quiescent current          | 0.1 mA, test load off          | 200 uA or    | 82.4 uA            | tt             | extracted core |
|                            |                                | less         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Output error at the test-  | whole circuit with the         | 3 % or less  | 0.69 % (tt), 1.10  | ff_hot         | extracted core |
| load steps                 | sequencer, at each sample      |              | %                  |                | and RTL        |
|                            | instant                        |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Shifted bits that disagree | same run                       | 0            | 0                  | every corner   | extracted core |
| with VOUT                  |                                |              |                    |                | and RTL        |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Model against transistors  | reset code, 5 mA               | 3 mV or less | 0.045 mV           | ff_hot         | model and      |
|                            |                                |              |                    |                | extracted core |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Sequencer bench failures   | Icarus, 12 sequences           | 0            | 0                  |                | RTL            |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Unknown outputs after      | Icarus, reset at power-up and  | 0            | 0                  |                | RTL            |
| reset                      | inside a step                  |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Setup slack                | routed, slow and fast, 5 %     | 0 ns or more | 78.83 ns           | slow           | routed layout  |
|                            | derate                         |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Hold slack                 | as above                       | 0 ns or more | 0.125 ns           | fast           | routed layout  |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Routing violations         | router DRC, antenna, unrouted  | 0            | 0                  |                | routed layout  |
|                            | nets                           |              |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| Output noise (stretch)     | 10 Hz to 10 MHz, 5 mA, .noise  | 150 uV or    | 95.1 uV            | ff_hot         | extracted core |
|                            |                                | less         |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| UV trip, falling (stretch) | VOUT swept at 1 mV/us          | 0.817 to     | 0.8250 to 0.8252 V |                | extracted core |
|                            |                                | 0.833 V      |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+
| OV trip, rising (stretch)  | as above                       | 0.867 to     | 0.8748 to 0.8749 V |                | extracted core |
|                            |                                | 0.883 V      |                    |                |                |
+----------------------------+--------------------------------+--------------+--------------------+----------------+----------------+


The drawn cells also hold their own rows in configurations of their own, in the same run: the regulation loop's phase margin with the ea extracted is 55.9 deg (ss_cold, 0.1 mA), the undershoot with the pass extracted 93.7 mV (ss_hot), and the trim span with the divider extracted 4.09 % up and down (ss_hot).

Under 30 fixed-seed mismatch samples at tt and ss_cold (``make window-mismatch``, 2026-12-25, extracted core) the UV trip lies between 0.8218 and 0.8278 V and the OV trip between 0.8701 and 0.8771 V, with sigmas of 1.3 to 1.5 mV.

6. Current limit
================

The limit holds the input current near 22 mA into an overload or a short (21.99 mA at ff_hot to 22.66 mA at ss_cold, extracted core, same run). The output stays within 1 % of its 5 mA level up to a load of 19.70 mA at ff_hot and 19.97 mA at tt, and has sagged 1.2 % at 20 mA at tt (``make knee``, 2026-12-25, extracted core). The knee curve of section 7 shows the hand-over from regulation to the limit.

A short that arrives in 1 ns from a 10 mA load briefly draws more, because Cc pulls the gate down with VOUT before the clamp can lift it. The short bench gave the figures below in the same run as section 5.

+---------+-------------------+---------------------+
| corner  | peak current (mA) | time above 30 mA    |
+=========+===================+=====================+
| tt      | 123               | 64 ns               |
+---------+-------------------+---------------------+
| ss_cold | 132               | 82 ns               |
+---------+-------------------+---------------------+
| ss_hot  | 108               | 102 ns              |
+---------+-------------------+---------------------+
| ff_hot  | 116               | 51 ns               |
+---------+-------------------+---------------------+

The design aims at 50 ns or less above 30 mA, which is not met at any corner. The shared core grid must carry about 130 mA for about 0.1 us when the rail is shorted in operation.

7. Typical curves
=================

The curves below are drawn by ``tools/curves.py`` (``make curves``) from the data files that the benches themselves write, in ``signoff sim`` runs at tt on the extracted core on 2026-12-25. Each plot names its bench.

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

The ea, the pass array with its replica and the divider are drawn from the kit's SG13_dev PCells by ``layout/core.py`` (``make layout``), which reads every device size from the cell's netlist. The following table gives each cell (signoff runs of signoff/ea.toml, pass.toml and divider.toml, clean-clone run of 2026-12-25).

+---------+-----------------+------------+------------+----------------------------------------------+
| cell    | size (um)       | DRC        | LVS        | row on the extracted cell                    |
+=========+=================+============+============+==============================================+
| ea      | 105.3 x 66.2    | no error   | match      | phase margin 55.9 deg (ss_cold, 0.1 mA)      |
+---------+-----------------+------------+------------+----------------------------------------------+
| pass    | 44.1 x 38.8     | no error   | match      | undershoot 93.7 mV (ss_hot)                  |
+---------+-----------------+------------+------------+----------------------------------------------+
| divider | 204.5 x 31.5    | no error   | match      | trim span 4.09 % up and down (ss_hot)        |
+---------+-----------------+------------+------------+----------------------------------------------+

.. figure:: core.png

   Drawn core: the ea with its Miller capacitor, the pass array and the divider (``make plot``).

The VIN and VOUT straps of the pass add 0.25 Ohm (0.34 Ohm at the high corner), computed from the kit's sheet resistances, because extraction gives capacitance only. The 100 pF output capacitor, the limit, the window, the test load and the trim decode are not drawn yet.

9. Test mode
============

The sequencer maglo_seq runs one self-test of the regulator through its own test load. Reset is asserted at once by RST_N low and released on the second rising edge of CLK after RST_N rises. While idle, TL is 00, SDO is low and DONE keeps its last level.

A sequence starts when START has been high through its two-stage synchroniser. TL then takes the codes 01, 10 and 11 in turn for 128 cycles each (12.8 us at 10 MHz). Each step is judged in its last cycle from the synchronised flags, as pass = not UV and not OV, so the flags are read about 12.6 us after the load change. The 0.1 to 5 mA step dips VOUT below the UV trip (to 0.808 V at tt in the system run, with UV high for about 0.3 us), and the wait lets it recover before the flags are read. After the third step TL returns to 00 and SDO carries the three pass bits, one a cycle, the 0.1 mA step first. DONE rises in the cycle after the third bit and stays high until the next START. A new sequence needs START low once after DONE. When the test load turns off after the third step, VOUT overshoots (0.892 V at tt in the system run) and OV is high for about 0.6 us while the bits are shifted out. The flags are not judged then.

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

10. Production test
===================

10.1 Power-up
-------------

The part is powered with VIN at 1.2 V, VREF at 0.7 V, IBIAS at 10 uA, TRIM[2:0] at the reset code 100, TL at 00 and RST_N low. The tester loads VOUT with 0.1 mA or more, because the output rises above its set point without load (0.880 V at ff_hot with 0.1 uA in the system run). RST_N is released once VIN has settled, and CLK runs at 10 MHz with START low.

10.2 Trim
---------

The trim code is chosen once, at 1.2 V, 27 C and a 5 mA load (the test load at TL = 10, or 170 Ohm on the tester). VOUT is measured at each of the eight codes, and the code whose output is nearest 0.85 V is kept, the lower code on a tie. The code steps VOUT by about 1.17 %, so the residual is 0.59 % at most. The chosen code is written into the part's own trim store and driven on TRIM[2:0] as a static level from power-up on. Maglo holds no trim state, and the code is never searched again over supply, temperature or load. The trim bench runs the same search on the transistors and holds its code over VIN 1.14 to 1.32 V, -20 to 105 C and 0.1 to 10 mA (row trimmed_output, section 5).

10.3 Test-mode sequence
-----------------------

With the code held, the tester raises START and waits for DONE (39.1 us at 10 MHz, section 9). It reads SDO on the three rising edges of CLK before DONE rises, the 0.1 mA step first. The part passes when all three bits are 1. Each bit is 1 only when VOUT lies between the window trips (0.825 and 0.875 V) about 12.6 us after its load step. OV may read high for about a microsecond after the sequence, as the output recovers from the removal of the 10 mA load, and is not part of the result. START is then lowered.

10.4 Quiescent current
----------------------

With TL at 00 and a 0.1 mA load on VOUT, the input current less the load current must be below 200 uA at 1.2 V and 27 C (82.4 uA in the iq bench at tt). The current is averaged over 10 us once VOUT has settled, as in the iq bench (30 to 40 us after its start).

10.5 Short-circuit current
--------------------------

VOUT is forced to 0 V through a source that sinks 40 mA or more. The input current must lie between 15 and 30 mA. A short that arrives from a 10 mA load briefly draws more than 100 mA (section 6), so the tester's supply must not be current-limited below about 150 mA for that check.

10.6 Window trips
-----------------

VOUT is forced through a low-impedance source that sinks the limit current (about 22 mA), swept up from 0.80 V to 0.90 V and back at 1 mV/us or slower. OV must rise between 0.867 and 0.883 V, and UV must rise on the way down between 0.817 and 0.833 V. These limits are the specification's stretch goals, so a part outside them is logged rather than rejected.

11. Model
=========

``model/regulator.py`` states the DC output as

    VOUT = (VREF + Vos + (Vg(I) - Vg0) / A) / beta(code)

where Vos is the ea's input offset read with its output at Vg0, A its gain there, Vg(I) the gate voltage at which the pass device carries the load I into 0.85 V, and beta the divider ratio FB / VOUT at the trim code. The load and the string current are both taken from VOUT, and the equation is solved for VOUT. Vg0 is the gate voltage that passes 5 mA, so the gain term carries only the loop's departure from that load. The output noise is the ea density (with the 2 kOhm of VREF) and the divider density at FB, times 1 / beta, rolled off by a single pole at the loop's unity-gain frequency, beta times the ea's own.

The model bench (``model/bench.py``) takes these parameters at each corner from three block runs on the same netlists that sign-off simulates: the ea with the bias cell, swept at 0.7 V common mode (Vos, A, Vg0, its noise and its AC gain), the divider driven by trim_decode at every code (beta, the string resistance, its noise at code 4) and the pass with the limit cells as in the top level, its gate swept with VOUT held at 0.85 V (Vg(I)). It then simulates the closed loop at the reset code and 5 mA and prints both outputs and their difference (row model_agreement, section 5) and both noise figures.

The following table gives the model bench at each corner in the run of section 5 (model, with its block runs and the closed loop on the extracted core).

+----------+-----------------+-----------------+------------------+------------------+--------------+
| corner   | model VOUT (V)  | loop VOUT (V)   | difference (mV)  | model noise (uV) | .noise (uV)  |
+==========+=================+=================+==================+==================+==============+
| tt       | 0.855421        | 0.855416        | 0.0054           | 84.1             | 82.7         |
+----------+-----------------+-----------------+------------------+------------------+--------------+
| ss_cold  | 0.855087        | 0.855085        | 0.0018           | 76.6             | 75.4         |
+----------+-----------------+-----------------+------------------+------------------+--------------+
| ss_hot   | 0.855400        | 0.855393        | 0.0067           | 94.5             | 90.4         |
+----------+-----------------+-----------------+------------------+------------------+--------------+
| ff_hot   | 0.856625        | 0.856580        | 0.0448           | 97.2             | 95.1         |
+----------+-----------------+-----------------+------------------+------------------+--------------+


The model also predicts the trim yield, which is too long a record for the transistors. ``make trim-yield`` runs the model bench under 30 fixed-seed mismatch samples at tt, takes the sigmas of the ea offset and of the divider ratio from them and draws 100,000 parts at a fixed seed. The following table gives its run of 2026-12-25 (model, extracted core, tt, 1.2 V, 27 C).

+----------------------------------------------+--------------------------+
| figure                                       | value                    |
+==============================================+==========================+
| ea offset, mean and sigma                    | 0.78 mV and 1.81 mV      |
+----------------------------------------------+--------------------------+
| divider ratio sigma at code 4                | 196 ppm                  |
+----------------------------------------------+--------------------------+
| untrimmed error, mean and sigma              | 0.70 % and 0.26 %        |
+----------------------------------------------+--------------------------+
| untrimmed error, 3-sigma range               | -0.08 to 1.48 %          |
+----------------------------------------------+--------------------------+
| worst error after trim, 0.1 to 10 mA         | 0.64 %                   |
+----------------------------------------------+--------------------------+
| parts within 1.5 % after trim                | 100 %                    |
+----------------------------------------------+--------------------------+
| parts trimmed away from code 4               | 66.7 %                   |
+----------------------------------------------+--------------------------+

The prediction covers the trim residual and the load at 1.2 V and 27 C, not supply or temperature, which the trim bench covers on the transistors. The untrimmed bench on the transistors at tt and 1.14 V gave a 3-sigma range of -0.04 to 1.31 % under its own 30 samples in the run of section 5.
