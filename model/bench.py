#!/usr/bin/env python3
# =============================================================================
# bench.py                  model block runs against the transistors
# =============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import regulator  # noqa: E402
import retention  # noqa: E402
from regulator import ModelError  # noqa: E402
from spice_run import RunError, parse_values, simulate  # noqa: E402
import top_level  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

VREF = 0.7
CODE = 4
LOADS = (1e-4, regulator.NOMINAL_LOAD, 1e-2)
NOISE_SWEEP = "dec 20 10 10meg"

# retention runs, as the retention bench takes them
RETENTION_MARGIN = 0.015
RETENTION_LIGHT = 10e-6
RETENTION_HEAVY = 0.5e-3
HOLD_PERIODS = 100
RAMP_PERIODS = 500
ENTER_PERIODS = 2000

# ea sweeps of FB - VREF
COARSE_SPAN_V = 0.03
COARSE_STEP_V = 50e-6
FINE_STEP_V = 1e-6
FINE_GATE_SPAN_V = 0.1

# The noise run's input is read off the fine sweep, so its gate lands within
# a few mV of Vg0 where the gain is near 80 dB, and only a broken run is
# further off than this.
NOISE_GATE_TOLERANCE_V = 0.05

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------


def read_table(path, columns):
    """A wrdata file with a single scale as an array of the given width."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{Path(path).name} was not written: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise ModelError(f"row {number} of {Path(path).name} holds {len(row)} values, not {columns}")
    return regulator.finite_columns(rows, columns, Path(path).name)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------


def preamble(title, header, netlist):
    return f"""{title}
{top_level.ONE_THREAD}.include "{header}"
.include "{netlist}"
"""


def bias_lines():
    return """VIN    VIN     0       {vdd}
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg
REN    VIN     EN      1k
"""


def pass_deck(header, netlist, supply, target):
    # The gate is driven through 1 kOhm, so the clamp can still pull it when
    # the current passes the limit, and v(gate) is what the ea must deliver.
    return preamble(f"model pass run, gate swept at VOUT {target:g} V", header, netlist) + bias_lines() + f"""
* window and test load currents returned to ground
XBIAS  IBIAS   PB      PC      NC      0       0       EN      VIN     0       bias

* pass with the replica path as in the top level
VGS    GS      0       0.5
RG     GS      GATE    1k
VOS    VOS     0       {target:g}
RVOS   VOS     VOUT    0.01
XPASS  GATE    VIN     VOUT    RD                                      pass
XSENSE RD VOUT SNS EQ CLAMP IBIAS PB PC EN VIN 0                       limit_sense
XCLAMP RD EQ SNS CLAMP GATE VIN 0                                      limit_clamp

.control
set wr_singlescale
dc VGS 0 {supply:g} 1m
wrdata pass_sweep.txt v(gate) i(VOS)
.endc
.end
"""


def ea_circuit(title, header, netlist, target):
    # FB is fed through 10 Ohm, so its source adds no noise. The divider's
    # noise comes from the divider run and VREF keeps its 2 kOhm.
    return preamble(title, header, netlist) + bias_lines() + f"""
* window and test load currents returned to ground
XBIAS  IBIAS   PB      PC      NC      0       0       EN      VIN     0       bias

* inputs at the 0.7 V common mode of the loop
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
VFBS   FBS     0       0.7     ac 1
RFB    FBS     FB      10

* Cc returned to a held VOUT, gate unloaded, servo closed, gate not held
VOS    VOS     0       {target:g}
RVOS   VOS     VOUT    1
RHOLD  HOLD    0       1k
XEA    FB      VREF    GATE    VOUT    IBIAS   PB      PC      NC      SERVO   SERVO   EN      HOLD
+      VIN     0       ea
"""


def ea_coarse_deck(header, netlist, target):
    low, high = VREF - COARSE_SPAN_V, VREF + COARSE_SPAN_V
    return ea_circuit("model ea run, coarse input sweep", header, netlist, target) + f"""
.control
set wr_singlescale
dc VFBS {low:.6f} {high:.6f} {COARSE_STEP_V:.6g}
wrdata ea_coarse.txt v(fb)-v(vref) v(gate)
.endc
.end
"""


def ea_fine_deck(header, netlist, target, low, high):
    return ea_circuit("model ea run, fine sweep", header, netlist, target) + f"""
.control
set wr_singlescale
dc VFBS {low:.7f} {high:.7f} {FINE_STEP_V:.6g}
wrdata ea_fine.txt v(fb)-v(vref) v(gate)
.endc
.end
"""


def ea_noise_deck(header, netlist, target, bias):
    return ea_circuit("model ea run, noise and gain at Vg0", header, netlist, target) + f"""
.control
set wr_singlescale
alter VFBS dc = {bias:.8f}
op
echo "noise_gate = $&v(gate)"
noise v(gate) VFBS {NOISE_SWEEP}
setplot previous
wrdata ea_noise.txt inoise_spectrum

ac dec 20 1k 1g
let gain = mag(v(gate) / (v(fb) - v(vref)))
wrdata ea_gain.txt gain
.endc
.end
"""


def divider_deck(header, netlist, supply, selected):
    def select(code):
        return [f"alter VT{bit} dc = {supply if (code >> bit) & 1 else 0:g}" for bit in range(3)]

    target = top_level.TARGETS[selected]
    lines = []
    for code in regulator.CODES:
        lines += select(code) + ["op", "let beta = v(fb) / v(vout)", f"echo \"beta_{code} = $&beta\""]
    lines += select(CODE) + ["op", "let string_ohm = -v(vout) / i(VOS)", "echo \"string_ohm = $&string_ohm\""]
    control = "\n".join(lines)
    return preamble(f"model divider run, every code of range {selected} at VOUT {target:g} V", header, netlist) + f"""VIN    VIN     0       {{vdd}}

* trim code and range through 1 kOhm, the code set by the control block
{top_level.trim_sources(0, "{vdd}")}{top_level.range_source(selected, "{vdd}")}XDEC   TRIM0 TRIM1 TRIM2 RANGE
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN 0                                         trim_decode

* string held at the target, FB and the window taps unloaded
VOS    VOS     0       {target:g}    ac 1
RVOS   VOS     VOUT    1
XDIV   VOUT FB WLO WHI
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+      SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+      RSEL RSELN VIN 0                                         divider

.control
set wr_singlescale
{control}

noise v(fb) VOS {NOISE_SWEEP}
setplot previous
wrdata divider_noise.txt onoise_spectrum
.endc
.end
"""


def loop_deck(header, netlist, selected):
    return top_level.circuit(header, netlist, "model closed loop at 5 mA, reset code", "{vdd}", CODE, selected) + f"""
.control
op
echo "loop_vout = $&v(vout)"
noise v(vout) VIN {NOISE_SWEEP}
let loop_noise = onoise_total
echo "loop_noise = $&loop_noise"
.endc
.end
"""


def ret_pass_deck(header, netlist, supply):
    lines = []
    for name, code in (("unit", 1), ("full", retention.CODE_MAX)):
        lines += [f"alter VRC{bit} dc = {0 if (code >> bit) & 1 else supply:g}" for bit in range(8)]
        lines += ["dc VOS 0.6 1.0 1m", f"wrdata ret_{name}.txt i(VOS)"]
    control = "\n".join(lines)
    sources = "".join(f"VRC{bit}   RC{bit}     0       {supply:g}\n" for bit in range(8))
    return preamble("model ret_pass run, one unit and the full code against VOUT", header, netlist) + f"""VIN    VIN     0       {supply:g}
{sources}VOS    VOUT    0       0.85
XRET   RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 VIN VOUT                       ret_pass

.control
set wr_singlescale
{control}
.endc
.end
"""


def cout_deck(header, netlist):
    return preamble("model cout run, capacitance at 1 MHz", header, netlist) + """VOS    VOUT    0       0.85    ac 1
XCOUT  VOUT    0       cout

.control
ac lin 1 1meg 1meg
let farad = -imag(i(VOS)) / (2 * pi * 1meg)
echo "cout_farad = $&farad"
.endc
.end
"""


# -----------------------------------------------------------------------------
# Block parameters
# -----------------------------------------------------------------------------


def input_for(sweep, gate):
    """FB - VREF at the first point where the gate of a sweep passes the given level."""
    differential, gates = sweep[:, 0], sweep[:, 1]
    above = np.nonzero(gates >= gate)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the ea sweep never takes the gate through {gate:.4f} V "
                         f"(it spans {gates.min():.4f} to {gates.max():.4f} V)")
    k = above[0]
    return float(np.interp(gate, gates[k - 1:k + 1], differential[k - 1:k + 1]))


def pass_run(folder, header, netlist, supply, target):
    simulate(folder, "pass", pass_deck(header, netlist, supply, target))
    sweep = read_table(folder / "pass_sweep.txt", 3)
    return regulator.pass_device(sweep[:, 1], sweep[:, 2])


def ea_run(folder, header, netlist, target, gate0):
    """(amplifier, noise spectrum as frequency and V/rtHz at FB, unity-gain frequency)."""
    simulate(folder, "ea_coarse", ea_coarse_deck(header, netlist, target))
    coarse = read_table(folder / "ea_coarse.txt", 3)[:, 1:]
    # The window is cut short where the ea runs into its own rails, as it can
    # near the light-load ceiling at ff_hot.
    bottom = max(gate0 - FINE_GATE_SPAN_V, coarse[:, 1].min() + 1e-3)
    top = min(gate0 + FINE_GATE_SPAN_V, coarse[:, 1].max() - 1e-3)
    low, high = (input_for(coarse, gate) for gate in (bottom, top))

    simulate(folder, "ea_fine", ea_fine_deck(header, netlist, target, VREF + low, VREF + high))
    fine = read_table(folder / "ea_fine.txt", 3)[:, 1:]
    ea = regulator.amplifier(fine[:, 0], fine[:, 1], gate0)

    # The noise run is biased from the fine sweep, because one coarse step
    # moves the gate by up to 0.5 V where the ea's gain is near 80 dB.
    log = simulate(folder, "ea_noise", ea_noise_deck(header, netlist, target, VREF + ea.offset))
    noise_gate = parse_values(log, ["noise_gate"])["noise_gate"]
    if abs(noise_gate - gate0) > NOISE_GATE_TOLERANCE_V:
        raise ModelError(f"the ea noise run sits with its gate at {noise_gate:.4f} V, not near Vg0 = {gate0:.4f} V")
    spectrum = read_table(folder / "ea_noise.txt", 2)
    gain = read_table(folder / "ea_gain.txt", 2)
    return ea, spectrum, regulator.unity_frequency(gain[:, 0], gain[:, 1])


def divider_run(folder, header, netlist, supply, selected):
    log = simulate(folder, "divider", divider_deck(header, netlist, supply, selected))
    names = [f"beta_{code}" for code in regulator.CODES]
    values = parse_values(log, names + ["string_ohm"])
    string = regulator.divider({code: values[f"beta_{code}"] for code in regulator.CODES}, values["string_ohm"])
    return string, read_table(folder / "divider_noise.txt", 2)


def ret_pass_run(folder, header, netlist, supply):
    """(one unit, full code) as arrays of VOUT and the current into it."""
    simulate(folder, "ret_pass", ret_pass_deck(header, netlist, supply))
    return read_table(folder / "ret_unit.txt", 2), read_table(folder / "ret_full.txt", 2)


def cout_run(folder, header, netlist):
    log = simulate(folder, "cout", cout_deck(header, netlist))
    farad = parse_values(log, ["cout_farad"])["cout_farad"]
    if not 50e-12 < farad < 200e-12:
        raise ModelError(f"cout reads {farad * 1e12:.4g} pF, far from its 100 pF")
    return farad


def unit_at(sweep, voltage):
    """(current, slope) of a ret_pass sweep at the voltage."""
    vout, current = sweep[:, 0], sweep[:, 1]
    if not (np.diff(vout) > 0).all() or not vout[0] < voltage < vout[-1]:
        raise ModelError(f"the ret_pass sweep does not step VOUT upward through {voltage:.4f} V")
    if not (current > 0).all():
        raise ModelError("ret_pass carries no current into VOUT somewhere in its sweep")
    slope = np.gradient(current, vout)
    return float(np.interp(voltage, vout, current)), float(np.interp(voltage, vout, slope))


def retention_figures(rail, target, analog_target):
    """Ripple and band of the light run and the chained run's ramp and hold."""
    law = retention.Law()

    def light(index):
        return RETENTION_LIGHT

    def chained(index):
        ramp = min(max(index - ENTER_PERIODS - HOLD_PERIODS, 0), RAMP_PERIODS) / RAMP_PERIODS
        return RETENTION_LIGHT + ramp * (RETENTION_HEAVY - RETENTION_LIGHT)

    figures = {}
    trace = retention.run(rail, law, light, ENTER_PERIODS + HOLD_PERIODS, analog_target, analog_target=analog_target)
    first = retention.retained(trace)
    if first is None:
        raise ModelError(f"the model's ENTER does not end within {ENTER_PERIODS} periods at 0.01 mA")
    low, high = trace.window(ENTER_PERIODS, ENTER_PERIODS + HOLD_PERIODS)
    figures["ret_enter_periods"] = f"{first}"
    figures["ret_light_pp_mv"] = f"{(high - low) * 1e3:.2f}"
    figures["ret_light_low_pct"] = f"{(low / target - 1) * 100:.3f}"
    figures["ret_light_high_pct"] = f"{(high / target - 1) * 100:.3f}"

    end = ENTER_PERIODS + 2 * HOLD_PERIODS + RAMP_PERIODS
    trace = retention.run(rail, law, chained, end, analog_target, analog_target=analog_target)
    ramp_low, _ = trace.window(ENTER_PERIODS + HOLD_PERIODS, end - HOLD_PERIODS)
    low, high = trace.window(end - HOLD_PERIODS, end)
    figures["ret_ramp_low_pct"] = f"{(ramp_low / target - 1) * 100:.3f}"
    figures["ret_heavy_pp_mv"] = f"{(high - low) * 1e3:.2f}"
    figures["ret_heavy_low_pct"] = f"{(low / target - 1) * 100:.3f}"
    figures["ret_heavy_high_pct"] = f"{(high / target - 1) * 100:.3f}"
    return figures


def dc_error_mv(model, transistors):
    """(magnitude, signed difference) of the model's output from the transistors', in mV."""
    signed = (model - transistors) * 1e3
    return abs(signed), signed


def same_frequencies(first, second):
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0], rtol=1e-9):
        raise ModelError("the ea and divider noise runs were swept over different frequencies")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def settings():
    """(header, netlist, folder, supply, range) from signoff, or None after saying what is missing."""
    try:
        header, netlist, folder, supply = (os.environ[name] for name in
                                           ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
        supply = float(supply)
        selected = top_level.output_range(os.environ)
    except KeyError as missing:
        print(f"bench.py needs {missing} from signoff", file=sys.stderr)
        return None
    except ValueError:
        print(f"bench.py: SIGNOFF_VDD is {supply!r}, not a number", file=sys.stderr)
        return None
    except top_level.RangeError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return None
    return header, netlist, Path(folder), supply, selected


def retention_main():
    """The retention loop stepped on the ret_pass, divider and cout runs of the corner."""
    found = settings()
    if found is None:
        return 2
    header, netlist, folder, supply, selected = found
    target = top_level.TARGETS[selected]
    try:
        string, _ = divider_run(folder, header, netlist, supply, selected)
        unit_sweep, full_sweep = ret_pass_run(folder, header, netlist, supply)

        # The analog target leaves out the ea's offset, a few tenths of a mV.
        analog_target = VREF / string.beta[CODE]
        threshold = analog_target * (1 + RETENTION_MARGIN)
        unit, unit_slope = unit_at(unit_sweep, threshold)
        full, _ = unit_at(full_sweep, threshold)
        rail = retention.Rail(capacitance=cout_run(folder, header, netlist), conductance=1 / string.resistance,
                              unit=unit, unit_slope=unit_slope, threshold=threshold)
        held = retention_figures(rail, target, analog_target)
    except (ModelError, RunError, retention.RetentionError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "output_range": f"{selected}",
        "ret_threshold_v": f"{threshold:.5f}",
        "ret_unit_ua": f"{unit * 1e6:.3f}",
        "ret_unit_slope_us": f"{unit_slope * 1e6:.3f}",
        "ret_full_ma": f"{full * 1e3:.4f}",
        "cout_pf": f"{rail.capacitance * 1e12:.2f}",
        "string_kohm": f"{string.resistance * 1e-3:.3f}",
        **held,
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def main():
    found = settings()
    if found is None:
        return 2
    header, netlist, folder, supply, selected = found
    target = top_level.TARGETS[selected]
    load_resistance = target / regulator.NOMINAL_LOAD
    try:
        device = pass_run(folder, header, netlist, supply, target)
        gates = {load: device.gate_for(load) for load in LOADS}

        # Vg0 is the gate that passes 5 mA, because the offset of an ea of
        # finite gain depends on the gate level at which it is read. The gain
        # term then carries only the loop's departure from that load.
        ea, ea_noise, ea_unity = ea_run(folder, header, netlist, target, gates[regulator.NOMINAL_LOAD])
        string, divider_noise = divider_run(folder, header, netlist, supply, selected)

        log = simulate(folder, "loop", loop_deck(header, netlist, selected))
        loop = parse_values(log, ["loop_vout", "loop_noise"])

        vout, gate = regulator.regulated_output(VREF, ea, string, device, CODE, load_resistance)
        same_frequencies(ea_noise, divider_noise)


        # loop unity gain, beta gm1 / (2 pi Cc)
        beta = string.beta[CODE]
        bandwidth = beta * ea_unity
        noise = regulator.output_noise(ea_noise[:, 0], ea_noise[:, 1], divider_noise[:, 1], beta, bandwidth)
    except (ModelError, RunError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    magnitude, signed = dc_error_mv(vout, loop["loop_vout"])
    figures = {
        "output_range": f"{selected}",
        "model_vout_v": f"{vout:.6f}",
        "vout_v": f"{loop['loop_vout']:.6f}",
        "dc_error_mv": f"{magnitude:.4f}",
        "dc_error_signed_mv": f"{signed:.4f}",
        "model_noise_uv": f"{noise * 1e6:.2f}",
        "noise_uv": f"{loop['loop_noise'] * 1e6:.2f}",
        "vos_uv": f"{ea.offset * 1e6:.2f}",
        "gain_db": f"{20 * math.log10(ea.gain):.2f}",
        "vg0_v": f"{ea.gate0:.5f}",
        "gate_v": f"{gate:.5f}",
        "gate_100ua_v": f"{gates[LOADS[0]]:.5f}",
        "gate_10ma_v": f"{gates[LOADS[2]]:.5f}",
        "loop_unity_mhz": f"{bandwidth * 1e-6:.3f}",
        "ea_noise_10khz_nv": f"{np.interp(1e4, ea_noise[:, 0], ea_noise[:, 1]) * 1e9:.2f}",
        "divider_noise_10khz_nv": f"{np.interp(1e4, divider_noise[:, 0], divider_noise[:, 1]) * 1e9:.2f}",
        "string_kohm": f"{string.resistance * 1e-3:.3f}",
        **{f"beta_{code}": f"{string.beta[code]:.7f}" for code in regulator.CODES},
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["retention"]:
        sys.exit(retention_main())
    if sys.argv[1:]:
        print(f"bench.py: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
