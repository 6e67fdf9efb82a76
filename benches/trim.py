#!/usr/bin/env python3
# =============================================================================
# trim.py                   trim search and held code in one ngspice run
# =============================================================================
"""Command bench of the trim rows.

A dc sweep of one code source reads VOUT at every code of the output range
at 1.2 V, 27 C and 5 mA, and the control block keeps the code nearest the
range's target. Nested dc sweeps of supply and of the load select, in tenths
between the held currents, then hold that code at each temperature. Both
parts run in one ngspice process, so on one mismatch sample, with a 1 TOhm
shunt on every node, and the choice is checked here against the printed
code voltages.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice_run import RunError, parse_values, simulate  # noqa: E402
from top_level import CODES, TARGETS, RangeError, fixture, output_range  # noqa: E402

SEARCH = (1.2, 27.0, 5e-3)
SUPPLIES = (1.14, 1.2, 1.32)
TEMPERATURES = (-20.0, 27.0, 105.0)
LOADS = (1e-4, 5e-3, 1e-2)

# A step of 60 mV lands on every supply wanted. Its extra point at 1.26 V is
# read and dropped.
SUPPLY_STEP = 0.06
SWEEP_MATCH_V = 1e-6

# The load select moves in tenths between the held currents, so each outer
# step of the held sweep starts near the last point. With whole steps, the
# return from 1.32 V and 0.1 mA to 1.14 V and 5 mA did not converge at
# ss_cold in one mismatch sample. The points between are read and dropped.
LOAD_STEP = 0.1

# 1 TOhm from every node to ground. Without it, at ss and 27 C each code
# point of the search failed Newton, gmin and source stepping and was reached
# only by ngspice's transient operating point, about 9 s a point, and in two
# mismatch samples at ss_cold a point stopped with 'timestep too small' even
# there. With it every point converges without that fallback, and the
# readings move by 1 uV or less. The shunt passes 1 pA a volt, against 78 nA
# in the ea's servo sink.
SHUNT = ".option rshunt=1e12\n"

# The search prints six digits, 1 uV at 0.85 V, and the held sweep reaches
# the search point along another path. Two mismatch samples differ by about
# 1.5 mV.
SAME_SAMPLE_V = 5e-6
PRINT_V = 1e-6

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------


class TrimError(RunError):
    """A trim run whose readings cannot be used."""


def choose_code(volts, target=TARGETS[0]):
    """The code whose output is nearest the target; the lower code on a tie."""
    if sorted(volts) != list(CODES):
        raise TrimError(f"the search needs all eight codes, got {sorted(volts)}")
    return min(CODES, key=lambda code: (abs(volts[code] - target), code))


def check_choice(volts, chosen, target=TARGETS[0]):
    """The deck's choice, if it is the nearest code to within the printed resolution."""
    nearest = choose_code(volts, target)
    if chosen not in CODES:
        raise TrimError(f"the deck chose code {chosen}, which the output range does not have")
    if abs(volts[chosen] - target) > abs(volts[nearest] - target) + PRINT_V:
        raise TrimError(f"the deck chose code {chosen} at {volts[chosen]} V, "
                        f"but code {nearest} at {volts[nearest]} V is nearer {target} V")
    return chosen


def spans(volts):
    """(rise to code 7, fall to code 0) in percent of the mid-scale output, the mean of codes 3 and 4."""
    if sorted(volts) != list(CODES):
        raise TrimError(f"the span needs all eight codes, got {sorted(volts)}")
    middle = (volts[3] + volts[4]) / 2
    if middle <= 0:
        raise TrimError(f"mid-scale output is {middle} V")
    return (volts[7] / middle - 1) * 100, (1 - volts[0] / middle) * 100


def same_sample(search, again):
    """Whether the held sweep's reading of the search point is the search's own."""
    return abs(search - again) <= SAME_SAMPLE_V


def worst_error(points, target=TARGETS[0]):
    """(largest |VOUT / target - 1| in percent, its conditions) over {conditions: volts}."""
    if not points:
        raise TrimError("no held-code point was measured")
    where = max(points, key=lambda key: abs(points[key] / target - 1))
    return abs(points[where] / target - 1) * 100, where


def read_held(path, temperature):
    """{(supply, temperature, load): volts} from one held sweep's wrdata file of VIN, VOUT and the load select."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path.name} was not written: {error.strerror}") from None
    points = {}
    for number, line in enumerate((line for line in text.splitlines() if line.strip()), 1):
        try:
            supply, volts, select = (float(field) for field in line.split())
        except ValueError:
            raise TrimError(f"row {number} of {path.name} is not three numbers: {line.strip()!r}") from None
        if not all(map(math.isfinite, (supply, volts, select))):
            raise TrimError(f"row {number} of {path.name} is not finite: {line.strip()!r}")
        index = round(select)
        if not -SWEEP_MATCH_V <= select <= len(LOADS) - 1 + SWEEP_MATCH_V:
            raise TrimError(f"row {number} of {path.name} selects load {select}, outside 0 to {len(LOADS) - 1}")
        wanted = [value for value in SUPPLIES if abs(supply - value) <= SWEEP_MATCH_V]
        if not wanted or abs(select - index) > SWEEP_MATCH_V:
            continue
        key = (wanted[0], temperature, LOADS[index])
        if key in points:
            raise TrimError(f"{path.name} holds {wanted[0]} V at {LOADS[index] * 1e3:g} mA twice")
        points[key] = volts
    missing = [(supply, load) for supply in SUPPLIES for load in LOADS if (supply, temperature, load) not in points]
    if missing:
        supply, load = missing[0]
        raise TrimError(f"{path.name} has no point at {supply} V and {load * 1e3:g} mA")
    return points


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------


def held_file(temperature):
    return "held_{}c.txt".format(f"{temperature:.0f}".replace("-", "m"))


def controls(selected):
    """Trim bits decoded from the code source, and RANGE. Each hangs from VIN, so it follows the supply sweeps."""
    lines = ["VCODE  CODE    0       0\n"]
    for bit in range(3):
        # A half step keeps floor() clear of the integer codes.
        weight = 2 ** bit
        level = f"floor(v(code) / {weight} + {0.5 / weight:g}) - 2 * floor(v(code) / {2 * weight} + {0.25 / weight:g})"
        lines.append(f"BT{bit}    TRIMS{bit}  0       v = v(vin) * ({level})\n")
        lines.append(f"RT{bit}    TRIMS{bit}  TRIM{bit}   1k\n")
    lines.append(f"BRNG   RANGES  0       v = v(vin) * {selected}\n")
    lines.append("RRNG   RANGES  RANGE   1k\n")
    return "".join(lines)


def load(selected):
    """The resistive load of each held current at the select source's whole values (0, 1, 2), straight lines between."""
    low, middle, high = (f"{current / TARGETS[selected]:.12g}" for current in LOADS)
    return ("VLOAD  LOADSEL 0       1\n"
            f"BLOAD  VOUT    0       i = v(vout) * ({low} + ({middle} - {low}) * min(v(loadsel), 1)"
            f" + ({high} - {middle}) * max(v(loadsel) - 1, 0))\n")


def deck(header, netlist, selected=0):
    target = TARGETS[selected]
    supply, temperature, current = SEARCH
    lines = [f"option temp = {temperature}",
             f"alter vin dc = {supply}",
             f"alter vload dc = {LOADS.index(current)}",
             f"dc vcode {CODES[0]} {CODES[-1]} 1"]

    # every code, then the nearest
    for code in CODES:
        lines += [f"let reading = v(vout)[{code}]", f"echo \"code_{code} = $&reading\""]
    lines += [f"let distance = abs(v(vout) - {target})", "let chosen = 0", "let nearest = distance[0]"]
    for code in CODES[1:]:
        lines += [f"if distance[{code}] < nearest", f"let chosen = {code}", f"let nearest = distance[{code}]", "end"]
    lines += ["echo \"chosen_code = $&chosen\"", "alter vcode dc = $&chosen", "set wr_singlescale"]

    # held code over supply and load at each temperature
    for temperature in TEMPERATURES:
        lines += [f"option temp = {temperature}",
                  f"dc vin {min(SUPPLIES)} {max(SUPPLIES)} {SUPPLY_STEP} vload 0 {len(LOADS) - 1} {LOAD_STEP}",
                  f"wrdata {held_file(temperature)} v(vout) v(loadsel)"]

    top = fixture(header, netlist, "trim search and held code", supply, controls(selected), load(selected))
    return top + SHUNT + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"trim.py needs {missing} from signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        selected = output_range(os.environ)
    except RangeError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2
    target = TARGETS[selected]
    try:
        log = simulate(folder, "trim", deck(header, netlist, selected))
        volts = {code: value for code, value in zip(CODES, parse_values(log, [f"code_{code}" for code in CODES]).values())}

        # the deck's choice, checked against the printed codes
        chosen = parse_values(log, ["chosen_code"])["chosen_code"]
        if chosen != round(chosen):
            raise TrimError(f"the deck chose code {chosen}, not a whole number")
        code = check_choice(volts, round(chosen), target)
        up, down = spans(volts)

        # held code at every condition
        held = {}
        for temperature in TEMPERATURES:
            held |= read_held(folder / held_file(temperature), temperature)
        if not same_sample(volts[code], held[SEARCH]):
            raise TrimError(f"the held sweep reads {held[SEARCH]} V at the search point, "
                            f"where the search read {volts[code]} V")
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
    supply, temperature, current = where
    print(f"worst_vdd = {supply}")
    print(f"worst_temp = {temperature}")
    print(f"worst_iload_ma = {current * 1000:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
