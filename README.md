# Maglo

Maglo is a capacitor-less low-dropout regulator on IHP SG13G2. It turns the 1.2 V core supply (1.14 to 1.32 V) into a quiet 0.85 V rail of up to 10 mA for the clock-recovery and driver blocks of an optical-link transceiver, or a 0.75 V rail for their low-rate mode when the static input RANGE is high, with only 100 pF of cap_cmim on chip at its output. A replica of one pass finger senses the load current, and above about 21 mA a clamp pulls the pass gate back toward VIN, so a short, an overload or a heavy load at start-up cannot drag down the shared core grid.

In retention, requested by RET, a clocked comparator and a controller in SystemVerilog hold VOUT through 255 small PMOS units with the analog side off, so the regulator's own draw falls to the divider and the comparator.

The circuit is a set of SPICE subcircuits under `ip/`, one block a file, using sg13_lv devices, rppd resistors and cap_cmim. The regulation core (the ea, the pass array with its replica finger, and the divider) is drawn from the kit's PCells by a KLayout script under `layout/` and signed off on its extracted netlists.

## 1. Block diagram

```
 VIN ──┬──────────────┬──────────────┬─────────────────────┐
       │          ┌───┴───┐      ┌───┴────┐                │
VREF ──┼──────────┤  ea   ├─GATE─┤  pass  ├─────────┬──── VOUT ──┬── cout (100 pF)
       │      FB ─┤  +Cc  │  ┌───┤replica ├─RD─┐    │            ├── testload ◄── TL[1:0]
IBIAS─ bias ──────┴───────┘  │   └────────┘    │    │            │
       │              limit_clamp ◄── EQ, CLAMP ── limit_sense ◄─┤
       │                                                         │
       │ TRIM[2:0], RANGE ──► trim_decode ──► divider ◄───────────┘
       │                                         │ FB, WLO, WHI
       └───────────────────────────► window ──► UV, OV ──► maglo_seq ──► TL, SDO, DONE
```

In retention the digital loop takes over the rail:

```
 VIN ──────────┬──────────────────────────────┐
          ┌────┴─────┐                        │
 RC[7:0] ─┤ ret_pass ├────────────────────── VOUT
          └──────────┘                        │
 FB, VREF ── ret_comparator ── CMP ──► maglo_ret ──► RC[7:0], EN, HOLD, RET_ACK, CMP_CLK
                   ▲ CMP_CLK               ▲ RET, CLK, RST_N
```

The following table lists the cells.

| cell | file | function | drawn |
|---|---|---|---|
| bias | ip/bias.sp | NMOS and PMOS bias lines, cascode levels and the window current from IBIAS, the test-load current from its own copy of the IBIAS diode, all off with EN low | no |
| ea | ip/ea.sp | NMOS-input pair with starved loads and a driven push-pull output, a servo that holds the starved diodes' standing current, 6.3 pF Miller capacitor with a 4 kOhm zero resistor, the gate hold switch and its preset | yes |
| pass | ip/pass.sp | 640 fingers of 1 um by 0.2 um, and one replica finger | yes |
| limit_sense | ip/limit_sense.sp | replica drain equaliser amplifier, 32.8 uA reference sink, comparator | no |
| limit_clamp | ip/limit_clamp.sp | replica series device and pass gate clamp | no |
| trim_decode | ip/trim_decode.sp | 4-to-16 decode of RANGE and TRIM[2:0] driving the mux, range select of the window taps | no |
| divider | ip/divider.sp | graded rppd string, eight trim taps 1.17 % apart in each range, sixteen-way transmission-gate mux, window taps of both ranges | yes |
| window | ip/window.sp | two continuous-time comparators, UV below 0.97 and OV above 1.03 times the target | no |
| testload | ip/testload.sp | 0.1, 5 and 10 mA sinks with gate ramps of about 1 us, each step within 7 % of its value at the four corners (93.3 to 105.2 uA, 4.72 to 5.32 mA and 9.43 to 10.62 mA over both ranges, schematic, load_steps bench of the run of section 3) | no |
| cout | ip/cout.sp | 100 pF cap_cmim array | no |
| ret_pass | ip/ret_pass.sp | 255 retention units of 0.3 um by 2 um in eight binary groups on RC[7:0] | no |
| ret_comparator | ip/ret_comparator.sp | sampled StrongARM comparator of FB against VREF on the falling edge of CLK, threshold 10.5 mV set by a capacitor ratio, set-reset latch on CMP | no |
| maglo_seq | rtl/maglo_seq.sv | test-mode sequencer in SystemVerilog on sg13g2_stdcell | inside maglo_ctrl |
| maglo_ret | rtl/maglo_ret.sv | retention controller: RET synchroniser, the states ACTIVE, ENTER, RETAIN, WAKE and LEAVE, proportional-integral code law, comparator clock gate | inside maglo_ctrl |
| maglo_ctrl | rtl/maglo_ctrl.sv | logic top holding maglo_seq and maglo_ret | placed and routed by the stock flow |

`ip/maglo.sp` holds `maglo_open`, in which the four loops are split at cell ports (FB, CLAMP, EQ and the ea's servo line SERVO), and `maglo`, which joins them. The junction areas and perimeters of every MOS were filled in from its w and ng by `tools/junctions.py` (`make junctions`). The rest of each netlist is hand-written. The drawn cells carry no wire-load capacitors, because their extraction supplies those loads. `model/` holds the Python model of the output and its noise (numpy and scipy), whose parameters come from block runs at each corner.

## 2. Ports

The top-level ports are these.

| port | direction | value |
|---|---|---|
| VIN, VSS | supply | 1.14 to 1.32 V |
| VOUT | output | 0.85 V (RANGE 0) or 0.75 V (RANGE 1), 0.1 to 10 mA |
| VREF | input | 0.7 V, no DC current |
| IBIAS | input | 10 uA sourced into the pin |
| TRIM[2:0] | input, static | code 7 gives the highest output, code 4 is the reset code |
| RANGE | input, static | 0: VOUT 0.85 V, 1: VOUT 0.75 V |
| TL[1:0] | input | 00 off, 01 0.1 mA, 10 5 mA, 11 10 mA |
| UV, OV | output | CMOS on VIN, high below 0.97 or above 1.03 times the target |
| CLK | input | from maglo_ctrl (CMP_CLK): clocks the retention comparator, follows the 10 MHz CLK in ENTER, RETAIN and WAKE and is held low otherwise |
| EN, HOLD | input | from maglo_ctrl: analog side on, pass gate tied to its preset |
| RC[7:0] | input | from maglo_ctrl: retention code, active low |
| CMP | output | to maglo_ctrl: FB below the digital threshold at the last falling edge of CLK |

## 3. Results

The figures below come from the run of `.ci/run` on a clean clone of commit 6250058 on 2026-12-26, which calls `make test`. Each is the worst over the corners tt, ss_cold, ss_hot and ff_hot and over the mismatch samples where the row has them. Every configuration in `signoff/` ended in SIGNOFF PASS. The range 0 rows are the specification's own, locked in `signoff/maglo.limits.toml`. The range 1 rows, the no-load row, the range-change rows, the rows of the ea's standing current, the test-load rows and the retention controller's row are the project's own, with the specification's limits or those of the plan, in `signoff/maglo.toml`. `doc/datasheet.rst` gives the same figures with their conditions.

The ea, the pass and the divider are simulated from their extracted layout. bias, limit_sense, limit_clamp, trim_decode, window, testload and cout are still schematics, so signoff reports every row of `signoff/maglo.toml` as "met on the schematic", although the drawn cells in those runs are extracted. The drawn cells' own configurations (section 4), in which every other cell comes from an extracted netlist or is not on the row's path, report "met". In the table, "extracted core" means the three drawn cells extracted and the seven others as schematics.

The untrimmed error is given twice. The first row is the widest band of the runs of the present circuit, from the clean-clone run of commit add91bf, which simulated Magic's unmerged extraction of the ea. The circuit on that row's path is the present one, but for gates that the test load's reference has since added to the bias lines, which leave the nominal output as it was. The second row is the run above, on the ea's merged netlist, whose band is narrower for a reason not found (untrimmed_spread_merge in `signoff/pending`). A budget should take the first row.

| row | limit | range 0 (0.85 V) | range 1 (0.75 V) | source |
|---|---|---|---|---|
| untrimmed error, mean and 3 sigma of 30 samples, 1.14 V | within 3 % | 0.02 to 1.43 % (ff_hot, unmerged extraction, add91bf) | 0.03 to 1.43 % (ff_hot, unmerged extraction, add91bf) | extracted core |
| untrimmed error as above on the merged ea netlist, narrower for a reason not found | within 3 % | 0.44 to 1.22 % (ff_hot) | 0.43 to 1.24 % (ff_hot) | extracted core, ea merged |
| trim span up, 10 samples | 4 % or more | 4.0869 % (ss_cold) | 4.0877 % (ss_cold) | extracted core |
| trim span down, 10 samples | 4 % or more | 4.0873 % (ss_cold) | 4.0889 % (ss_cold) | extracted core |
| trim span up and down, span bench | 4 % or more | 4.093 % (drawn divider alone) | 4.090 % (ss_hot) | extracted divider, extracted core |
| output after trim, held over supply, temperature and load, 10 samples | 1.5 % or less | 0.70 % (ff_hot) | 0.73 % (ff_hot) | extracted core |
| output from 5 mA to no load | 0.5 % or less | 0.050 % (ff_hot) | 0.055 % (ff_hot) | extracted core |
| phase margin, 0.1 to 10 mA | 45 deg or more | 63.5 deg (tt, 0.1 mA) | 64.5 deg (tt, 0.1 mA) | extracted core |
| phase margin at 0.1 mA, 10 samples | 45 deg or more | 61.0 deg (tt) | | extracted core |
| undershoot, 0.1 to 10 mA in 1 us at 1.14 V | 150 mV or less | 107.7 mV (ss_hot) | 100.6 mV (ss_hot) | extracted core |
| PSRR at 10 kHz, 5 mA | 40 dB or more | 43.5 dB (ss_hot) | 44.9 dB (ss_hot) | extracted core |
| PSRR at 10 kHz, 5 mA, 30 samples | 40 dB or more | 43.0 dB (ss_hot) | | extracted core |
| PSRR at 10 kHz, 5 mA, ff at -20 C and 1.32 V | 40 dB or more | 49.6 dB | 50.6 dB | extracted core |
| servo phase margin, 0.1 and 10 mA | 45 deg or more | 89.2 deg (tt, 10 mA) | | extracted core |
| current into a shorted output | 15 to 30 mA | 21.64 to 22.35 mA | 21.63 to 22.34 mA | extracted core |
| current into an output shorted from the start, operating point | 15 to 30 mA | 21.64 to 22.35 mA | | extracted core |
| current-limit loop phase margin | 45 deg or more | 95.9 deg (ff_hot) | | extracted core |
| equaliser loop phase margin | 45 deg or more | 56.5 deg (ff_hot, 0.1 mA) | | extracted core |
| start-up peak input current | 30 mA or less | 10.45 mA (ff_hot) | 10.36 mA (ff_hot) | extracted core |
| start-up error at 20 us | 1.5 % or less | 0.77 % (ff_hot) | 0.78 % (ff_hot) | extracted core |
| quiescent current at 0.1 mA | 200 uA or less | 94.4 uA (tt) | 93.2 uA (tt) | extracted core |
| whole circuit with the logic top, error at the test-load steps | 3 % or less | 0.64 % at tt, 0.81 % at ff_hot | | extracted core and RTL |
| shifted bits that disagree with VOUT | 0 | 0 at every corner | | extracted core and RTL |
| test load at TL = 01, VOUT held at the target | within 10 % of 0.1 mA | 94.9 to 105.2 uA | 93.3 to 103.8 uA | schematic bias and testload |
| test load at TL = 10, VOUT held at the target | within 10 % of 5 mA | 4.78 to 5.32 mA | 4.72 to 5.26 mA | schematic bias and testload |
| test load at TL = 11, VOUT held at the target | within 10 % of 10 mA | 9.55 to 10.62 mA | 9.43 to 10.50 mA | schematic bias and testload |
| test load steps, ff at -20 C and 1.32 V | within 10 % | 108.2 uA, 5.44 mA, 10.87 mA | 106.5 uA, 5.37 mA, 10.74 mA | schematic bias and testload |
| model against the transistors at 5 mA | 3 mV or less | 0.056 mV (ff_hot) | 0.048 mV (ff_hot) | model and extracted core |
| sequencer bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL, Icarus |
| retention controller bench failures and unknown outputs | 0 | 0 | | RTL, Icarus |
| current into a short in RETAIN, code at its ceiling | 30 mA or less | 1.64 mA (ff_hot) | | extracted core |
| phase margin at the hand-over, 128 units on (stretch, printed) | 45 deg or more | 69.7 deg (ss_cold) | | extracted core |
| setup and hold slack of maglo_ctrl, slow and fast, 5 % derate | 0 ns or more | 22.75 ns and 0.117 ns | | routed layout |
| routing DRC, antenna and unrouted nets | 0 | 0 | | routed layout |
| RANGE 0 to 1 at 1 mA, settling to 1.5 % | 20 us or less | | 0.37 us (ss_hot) | extracted core |
| RANGE 1 to 0 at 1 mA, settling to 1.5 % | 20 us or less | 0.28 us (ss_hot) | | extracted core |
| input current during the range moves | 30 mA or less | 1.49 mA (ff_hot), both moves | | extracted core |
| excursion beyond 1.5 % once settled | 0 mV | 0 mV at every corner, both moves | | extracted core |
| output noise, 10 Hz to 10 MHz (stretch, .noise) | 150 uV or less | 71.1 uV (ss_hot) | | extracted core |
| UV trip (stretch) | within 8 mV of 0.825 V or 0.7275 V | 0.8250 to 0.8251 V | 0.7275 to 0.7276 V | extracted core |
| OV trip (stretch) | within 8 mV of 0.875 V or 0.7725 V | 0.8747 to 0.8749 V | 0.7723 to 0.7724 V | extracted core |

The faults check reports all seven planted faults caught: fault_replica_drain by the current into an output shorted from the start (57 to 116 mA), fault_divider_width by the start-up error at 20 us (4.07 to 4.26 %), fault_feedback_tap by the model's agreement (29.97 to 30.08 mV), fault_range_tap by the range 1 span up (2.92 %), fault_sequencer_settle by the sequencer bench (11 failures), fault_ret_handover by the retention controller's bench (9510 failures) and fault_replica_contact by the LVS of the pass.

The short bench also prints what a 1 ns short from 10 mA does. The input current peaks at 67 to 95 mA and stays above 30 mA for 60 to 117 ns, against an aim of 50 ns. The corner crossings, the mismatch runs, the model's trim yield and the range change at 0.1 mA are recorded in `doc/design_notes.rst`, section 4.

`signoff/pending`, which CI prints, holds the design cases of the plan that are still open, the spread of the test load's steps under mismatch, the retention items not yet met or not yet run, the CI time and the undrawn cells. The whole-circuit retention rows are not in CI: with the present comparator some of the chained and light runs stop in ngspice with 'timestep too small' during a comparator decision, at every tolerance tried, and `make retention` runs them (`doc/design_notes.rst`, failure 3.28). The runs that finished (the light run at the four corners, the chained run at tt) met every retention row that they measure, and the light run's limit cycle on fast devices at -20 C and 1.32 V, 30.4 mV against 25 mV, is open (failure 3.33; datasheet, section 10).

`.ci/run` on the clean clone of commit 6250058 took 60 min 52 s of wall time on 8 cores and 422 CPU minutes (user and system time of all its processes, /usr/bin/time), against the plan's budget of 240 CPU minutes and its aim of 30 minutes, so the budget is not met (ci_time in `signoff/pending`). A second clean-clone run, of commit fc55460, which changes only documents and a comment, gave every figure the same and took 48 min 20 s and 338 CPU minutes. The benches themselves ran slower on the machine that day: the system bench at tt took 567 CPU s on the previous commit and 560 s on this one, run side by side, where 289 s had been recorded for it before (`doc/design_notes.rst`, section 4.11).

## 4. Layout

`make layout` draws the ea, the pass and the divider from SG13_dev PCells into `build/gds/` (`layout/core.py`, with one module a cell). Each device's size is read from the cell's netlist in `ip/`. The GDS files are built, never committed. `make extract` then writes their extracted netlists, and merges the extracted fingers of the pass array (640 fingers) and of the ea (176 devices into 38) into multi-finger devices (`tools/merge_fingers.py`), which signoff checks against the schematic and simulates in the whole-circuit configuration. A merged device is the form the schematic uses, since the kit hands ng to the model's finger count; at tt the phase margin at 0.1 mA moved from 62.74 to 63.48 deg with the ea merged (loop bench, 2026-12-26). The pass configuration simulates the same merged netlist; Magic's finger-by-finger one stalls its step bench at ss_hot (`doc/design_notes.rst`, failure 3.13).

![Drawn core: ea with its Miller capacitor, pass array, divider](doc/core.png)

The picture is made by `make plot` (`layout/plot.py`) from the GDS files.

The following table gives each drawn cell (signoff runs of signoff/ea.toml, pass.toml and divider.toml in the clean-clone run of section 3, extracted).

| cell | size | DRC | LVS | row on the extracted cell |
|---|---|---|---|---|
| ea | 146.3 x 105.3 um | no error | match | phase margin 62.7 deg |
| pass | 44.1 x 38.8 um | no error | match | undershoot 107.9 mV |
| divider | 243.7 x 34.7 um | no error | match | trim span 4.093 % in range 0, 4.090 % in range 1 |

The VIN and VOUT straps of the pass add 0.25 Ohm (0.34 Ohm at the high corner), computed from the kit's sheet resistances. `make rules` measures the latch-up tie distance (6.5 um at most against 20 um) and the space beside wide metal lines on each GDS. The kit's DRC deck is the gate for both.

## 5. Use

Every bench at the typical corner:

    make tt

The tests (unit tests of the measurement scripts and the model, the drawn core and its extraction, the rule measurements, the compiled sequencer for the system bench, then `signoff run` on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and calls `make test`. Runs too long for CI are make targets whose results are recorded in the design notes: `make crossings`, `make window-mismatch`, `make load-steps-mismatch`, `make trim-yield`, `make range-step-light`, `make knee`, `make cases`, `make comparator-offset`, and the whole-circuit retention runs `make retention`, `make retention-mismatch` and `make retention-range1`. `make curves` draws the datasheet's typical curves from the benches' own data, `make flow` runs the sequencer through the stock flow by hand, and `make plot` draws the core.

## 6. Tools

The project needs ngspice 45 with OSDI and its d_cosim Icarus shim, the IHP SG13G2 kit under `PDK_ROOT`, KLayout with the kit's PCells, Icarus Verilog, Yosys with read_slang, OpenROAD and the stock OpenROAD flow under `FLOW_HOME`, Python 3.11 with pytest, numpy, scipy and the klayout module (matplotlib for `make curves` only), and `signoff`, the sign-off command of this machine. signoff runs the benches at every corner and mismatch sample, checks DRC, LVS and extraction of the drawn cells, holds each figure to the specification's limit and gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 7. Documents

`doc/datasheet.rst` is the datasheet, with the production test procedure. `doc/design_review.rst` keeps the faults found in the plan and what covers each. `doc/design_notes.rst` keeps the drawn core, the design failures met and their fixes, and the characterisation runs outside CI.
