#!/usr/bin/env python3
# =============================================================================
# trim.py                   trim search at 1.2 V, 27 C, 5 mA, then held code
# =============================================================================
"""Command bench of the trim rows.

The search run measures VOUT at every code of the output range at 1.2 V,
27 C and 5 mA and picks the code nearest the range's target. The hold run
keeps that code and sweeps supply, temperature and load. Both runs use the
same header, so the same mismatch sample, and the hold run measures the
search point again to prove it.
"""

import os
import sys
from pathlib import Path

from spice_run import RunError, parse_values, simulate

TARGETS = {0: 0.85, 1: 0.75}
CODES = range(8)
SEARCH = (1.2, 27.0, 5e-3)
SUPPLIES = (1.14, 1.2, 1.32)
TEMPERATURES = (-20.0, 27.0, 105.0)
LOADS = (1e-4, 5e-3, 1e-2)
# ngspice prints six digits, 1 uV at 0.85 V, and the two operating points start
# from different codes. Two mismatch samples differ by about 1.5 mV.
SAME_SAMPLE_V = 5e-6

ROOT = Path(__file__).resolve().parent.parent

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------


class TrimError(RunError):
    """A trim search whose readings cannot be used."""


def choose_code(volts, target=TARGETS[0]):
    """The code whose output is nearest the target; the lower code on a tie."""
    if sorted(volts) != list(CODES):
        raise TrimError(f"the search needs all eight codes, got {sorted(volts)}")
    return min(CODES, key=lambda code: (abs(volts[code] - target), code))


def spans(volts):
    """(rise to code 7, fall to code 0) in percent of the mid-scale output, the mean of codes 3 and 4."""
    if sorted(volts) != list(CODES):
        raise TrimError(f"the span needs all eight codes, got {sorted(volts)}")
    middle = (volts[3] + volts[4]) / 2
    if middle <= 0:
        raise TrimError(f"mid-scale output is {middle} V")
    return (volts[7] / middle - 1) * 100, (1 - volts[0] / middle) * 100


def same_sample(search, again):
    """Whether the hold run's reading of the search point is the search run's own."""
    return abs(search - again) <= SAME_SAMPLE_V


def worst_error(points, target=TARGETS[0]):
    """(largest |VOUT / target - 1| in percent, its conditions) over {conditions: volts}."""
    if not points:
        raise TrimError("no held-code point was measured")
    where = max(points, key=lambda key: abs(points[key] / target - 1))
    return abs(points[where] / target - 1) * 100, where


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------


def output_range(environment):
    """The output range from SIGNOFF_RANGE, 0 when it is not set."""
    text = environment.get("SIGNOFF_RANGE", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in TARGETS:
        raise TrimError(f"SIGNOFF_RANGE is {text!r}, and the output range is 0 or 1")
    return int(value)


def point_name(supply, temperature, load):
    return "v_{:.0f}mv_{}c_{:.0f}ua".format(supply * 1000, f"{temperature:.0f}".replace("-", "m"), load * 1e6)


def trim_sources(code, supply):
    """The trim bits of a code through 1 kOhm, each at the supply or at ground."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "".join(f"VT{bit}    TRIMS{bit}  0       {supply if level else 0}\nRT{bit}    TRIMS{bit}  TRIM{bit}   1k\n"
                   for bit, level in enumerate(bits))


def range_source(selected, supply):
    """RANGE through 1 kOhm, at the supply for range 1."""
    return f"VRNG   RANGES  0       {supply if selected else 0}\nRRNG   RANGES  RANGE   1k\n"


def circuit(header, netlist, title="trim search and held code", supply="1.2", code=4, selected=0, load_resistance=None):
    """The top level in its fixture, VIN carrying the AC source of a noise run."""
    if load_resistance is None:
        load_resistance = TARGETS[selected] / SEARCH[2]
    top = (ROOT / "ip/maglo.sp").read_text()
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{kit}"
{top}
VIN    VIN     0       {supply}   ac 1
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg
{trim_sources(code, supply)}{range_source(selected, supply)}RTL0   TL0     0       1k
RTL1   TL1     0       1k
XLUV   UVN     UV      VIN     0       sg13g2_inv_1
XLOV   OVN     OV      VIN     0       sg13g2_inv_1
RLOAD  VOUT    0       {load_resistance:g}
XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE maglo
"""


def set_point(code, supply, temperature, load, selected=0):
    """Control lines that move the bench to one code and condition. The trim bits and RANGE follow the supply."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"alter vin dc = {supply}", f"option temp = {temperature}", f"alter rload = {TARGETS[selected] / load}"]
    lines += [f"alter vt{bit} dc = {supply * level}" for bit, level in enumerate(bits)]
    lines += [f"alter vrng dc = {supply * selected}"]
    return lines


def search_deck(header, netlist, selected=0):
    control = []
    for code in CODES:
        control += set_point(code, *SEARCH, selected) + ["op", f"echo \"code_{code} = $&v(vout)\""]
    return circuit(header, netlist, selected=selected) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def hold_deck(header, netlist, code, selected=0):
    control = set_point(code, *SEARCH, selected) + ["op", "echo \"search_again = $&v(vout)\""]
    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            for load in LOADS:
                control += set_point(code, supply, temperature, load, selected)
                control += ["op", f"echo \"{point_name(supply, temperature, load)} = $&v(vout)\""]
    return circuit(header, netlist, selected=selected) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"trim.py needs {missing} from signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        selected = output_range(os.environ)
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2
    target = TARGETS[selected]
    try:
        log = simulate(folder, "search", search_deck(header, netlist, selected))
        volts = {code: value for code, value in zip(CODES, parse_values(log, [f"code_{code}" for code in CODES]).values())}
        code = choose_code(volts, target)
        up, down = spans(volts)

        names = {point_name(*point): point for point in
                 ((s, t, i) for s in SUPPLIES for t in TEMPERATURES for i in LOADS)}
        log = simulate(folder, "hold", hold_deck(header, netlist, code, selected))
        held = parse_values(log, ["search_again", *names])
        if not same_sample(volts[code], held.pop("search_again")):
            raise TrimError("the hold run did not reproduce the search point, so it is another sample")
        error, where = worst_error(held, target)
    except RunError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"output_range = {selected}")
    print(f"code = {code}")
    print(f"trimmed_v = {volts[code]:.6f}")
    print(f"span_up_pct = {up:.4f}")
    print(f"span_down_pct = {down:.4f}")
    print(f"error_pct = {error:.4f}")
    supply, temperature, load = names[where]
    print(f"worst_vdd = {supply}")
    print(f"worst_temp = {temperature}")
    print(f"worst_iload_ma = {load * 1000:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
