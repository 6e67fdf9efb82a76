# Maglo

Maglo is a capacitor-less low-dropout regulator on IHP SG13G2. It turns the 1.2 V core supply (1.14 to 1.32 V) into a quiet 0.85 V rail of up to 10 mA for the clock-recovery and driver blocks of an optical-link transceiver, with only 100 pF of cap_cmim on chip at its output. A replica of one pass finger senses the load current, and above about 21 mA a clamp pulls the pass gate back toward VIN, so a short, an overload or a heavy load at start-up cannot drag down the shared core grid.

The circuit is a set of SPICE subcircuits under `ip/`, one block a file, using sg13_lv devices, rppd resistors and cap_cmim.

## 1. Block diagram

```
 VIN ──┬──────────────┬──────────────┬─────────────────────┐
       │          ┌───┴───┐      ┌───┴────┐                │
VREF ──┼──────────┤  ea   ├─GATE─┤  pass  ├─────────┬──── VOUT ──┬── cout (100 pF)
       │      FB ─┤  +Cc  │  ┌───┤replica ├─RD─┐    │            ├── testload ◄── TL[1:0]
IBIAS─ bias ──────┴───────┘  │   └────────┘    │    │            │
       │              limit_clamp ◄── EQ, CLAMP ── limit_sense ◄─┤
       │                                                         │
       │      TRIM[2:0] ──► divider ◄────────────────────────────┘
       │                      │ FB, WLO, WHI
       └──────────────────► window ──► UV, OV
```

The following table lists the cells.

| cell | file | function |
|---|---|---|
| bias | ip/bias.sp | NMOS and PMOS bias lines, cascode levels, window and test-load currents from IBIAS |
| ea | ip/ea.sp | NMOS-input folded cascode with the 6.3 pF Miller capacitor |
| pass | ip/pass.sp | 640 fingers of 1 um by 0.2 um, and one replica finger |
| limit_sense | ip/limit_sense.sp | replica drain equaliser amplifier, 32.8 uA reference sink, comparator |
| limit_clamp | ip/limit_clamp.sp | replica series device and pass gate clamp |
| divider | ip/divider.sp | graded rppd string, eight trim taps 1.17 % apart, transmission-gate mux, window taps |
| window | ip/window.sp | two continuous-time comparators, UV below 0.825 V and OV above 0.875 V |
| testload | ip/testload.sp | 0.1, 5 and 10 mA sinks with gate ramps of about 1 us |
| cout | ip/cout.sp | 100 pF cap_cmim array |

`ip/maglo.sp` holds `maglo_open`, in which the three loops are split at cell ports (FB, CLAMP and EQ), and `maglo`, which joins them. The junction areas and perimeters of every MOS were filled in from its w and ng by `tools/junctions.py` (`make junctions`). The rest of each netlist is hand-written.

## 2. Ports

The top-level ports are these.

| port | direction | value |
|---|---|---|
| VIN, VSS | supply | 1.14 to 1.32 V |
| VOUT | output | 0.85 V, 0.1 to 10 mA |
| VREF | input | 0.7 V, no DC current |
| IBIAS | input | 10 uA sourced into the pin |
| TRIM[2:0] | input, static | code 7 gives the highest output, code 4 is the reset code |
| TL[1:0] | input | 00 off, 01 0.1 mA, 10 5 mA, 11 10 mA |
| UV, OV | output | CMOS on VIN |

## 3. Results

The figures below come from the signoff run of 2026-12-24 on the schematic netlists (no layout exists yet). Each is the worst over the corners tt, ss_cold, ss_hot and ff_hot and over the mismatch samples where the row has them.

| row | limit | worst | where |
|---|---|---|---|
| untrimmed error, 3 sigma of 30 samples | within 3 % | 1.24 % | ff_hot, 1.14 V |
| trim span up | 4 % or more | 4.09 % | ss_cold |
| trim span down | 4 % or more | 4.09 % | ss_cold |
| output after trim, held over supply, temperature and load | 1.5 % or less | 0.97 % | ff_hot |
| phase margin, 0.1 to 10 mA | 45 deg or more | 58.0 deg | tt, 0.1 mA |
| undershoot, 0.1 to 10 mA in 1 us at 1.14 V | 150 mV or less | 93.4 mV | ss_hot |
| PSRR at 10 kHz, 5 mA | 40 dB or more | 43.4 dB | ss_hot |
| current into a shorted output | 15 to 30 mA | 21.99 to 22.66 mA | ff_hot, ss_cold |
| current-limit loop phase margin | 45 deg or more | 69.6 deg | ff_hot |
| equaliser loop phase margin | 45 deg or more | 53.3 deg | ff_hot, 0.1 mA |
| start-up peak input current | 30 mA or less | 10.4 mA | ss_hot |
| start-up error at 20 us | 1.5 % or less | 0.72 % | ff_hot |
| quiescent current at 0.1 mA | 200 uA or less | 82.4 uA | tt |
| whole circuit through the test-load steps | 3 % or less | 0.69 % at tt, 1.10 % at ff_hot | |
| output noise, 10 Hz to 10 MHz (stretch, .noise) | 150 uV or less | 93.7 uV | ff_hot |
| UV trip (stretch) | 0.817 to 0.833 V | 0.8251 to 0.8252 V | |
| OV trip (stretch) | 0.867 to 0.883 V | 0.8747 to 0.8748 V | |

The rows of the model, the sequencer and its flow are not built yet. They stand in `signoff/pending`, which CI prints, with every other part of the specification that is still open.

## 4. Use

Every bench at the typical corner:

    make tt

The tests (unit tests of the measurement scripts, then `signoff run` on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and calls `make test`.

## 5. Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the sign-off command of this machine. signoff runs the benches at every corner and mismatch sample, holds each figure to the specification's limit and gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 6. Documents

`doc/design_review.rst` keeps the faults found in the plan and what covers each. `doc/design_notes.rst` keeps the design failures met and their fixes, with the design cases of the first cut.
