#!/usr/bin/env python3
# =============================================================================
# trim.py                   trim search and held code in one ngspice run
# =============================================================================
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

# The held sweeps step one select source through every supply and load, with
# temperature as the outer sweep where its step lands on the wanted values.
HELD_SWEEPS = ((-20.0, 27.0), (105.0,))
CONDITIONS = [(supply, load) for load in LOADS for supply in SUPPLIES]
MATCH = 1e-6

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


def match(value, wanted, what, where):
    """The wanted value that a printed one stands for."""
    found = [candidate for candidate in wanted if abs(value - candidate) <= MATCH]
    if not found:
        raise TrimError(f"{where} holds {what} {value}, not one of {list(wanted)}")
    return found[0]


def read_held(path):
    """{(supply, temperature, load): volts} from a held sweep's wrdata file of select, VIN, VOUT and temperature."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path.name} was not written: {error.strerror}") from None
    points = {}
    for number, line in enumerate((line for line in text.splitlines() if line.strip()), 1):
        where = f"row {number} of {path.name}"
        try:
            select, supply, volts, temperature = (float(field) for field in line.split())
        except ValueError:
            raise TrimError(f"{where} is not four numbers: {line.strip()!r}") from None
        if not all(map(math.isfinite, (select, supply, volts, temperature))):
            raise TrimError(f"{where} is not finite: {line.strip()!r}")
        index = match(select, range(len(CONDITIONS)), "select", where)
        wanted_supply, load = CONDITIONS[index]
        if abs(supply - wanted_supply) > MATCH:
            raise TrimError(f"{where} holds VIN {supply} V at select {index}, which stands for {wanted_supply} V")
        key = (wanted_supply, match(temperature, TEMPERATURES, "temperature", where), load)
        if key in points:
            raise TrimError(f"{path.name} holds {key[0]} V, {key[1]} C and {key[2] * 1e3:g} mA twice")
        points[key] = volts
    return points


def every_condition(points):
    """The held points, once each of the 27 conditions is present."""
    missing = [(supply, temperature, load) for supply in SUPPLIES for temperature in TEMPERATURES
               for load in LOADS if (supply, temperature, load) not in points]
    if missing:
        supply, temperature, load = missing[0]
        raise TrimError(f"no held point at {supply} V, {temperature} C and {load * 1e3:g} mA")
    return points


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------


def held_file(temperatures):
    return "held_{}.txt".format("_".join(f"{value:.0f}c".replace("-", "m") for value in temperatures))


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


def conditions(selected):
    """VIN and the resistive load of each held condition, picked by the select source (load * 3 + supply)."""
    supply = "(v(sel) - 3 * floor(v(sel) / 3 + 0.1))"
    load = "floor(v(sel) / 3 + 0.1)"
    low, middle, high = SUPPLIES
    light, nominal, heavy = (f"{current / TARGETS[selected]:.12g}" for current in LOADS)
    return (f"VSEL   SEL     0       {CONDITIONS.index((SEARCH[0], SEARCH[2]))}\n"
            f"BVIN   VIN     0       v = {supply} < 0.5 ? {low} : {supply} < 1.5 ? {middle} : {high}\n",
            f"BLOAD  VOUT    0       i = v(vout) * ({load} < 0.5 ? {light} : {load} < 1.5 ? {nominal} : {heavy})\n"
            "BTEMP  TEMPS   0       v = temper\n"
            "RTEMP  TEMPS   0       1meg\n")


def deck(header, netlist, selected=0):
    target = TARGETS[selected]
    temperature = SEARCH[1]
    lines = [f"option temp = {temperature}", f"dc vcode {CODES[0]} {CODES[-1]} 1"]

    # every code, then the nearest
    for code in CODES:
        lines += [f"let reading = v(vout)[{code}]", f"echo \"code_{code} = $&reading\""]
    lines += [f"let distance = abs(v(vout) - {target})", "let chosen = 0", "let nearest = distance[0]"]
    for code in CODES[1:]:
        lines += [f"if distance[{code}] < nearest", f"let chosen = {code}", f"let nearest = distance[{code}]", "end"]
    lines += ["echo \"chosen_code = $&chosen\"", "alter vcode dc = $&chosen", "set wr_singlescale"]

    # held code over supply, load and temperature
    for temperatures in HELD_SWEEPS:
        sweep = f"dc vsel 0 {len(CONDITIONS) - 1} 1"
        if len(temperatures) > 1:
            step = temperatures[1] - temperatures[0]
            sweep += f" temp {temperatures[0]} {temperatures[-1]} {step}"
        else:
            lines.append(f"option temp = {temperatures[0]}")
        lines += [sweep, f"wrdata {held_file(temperatures)} v(vin) v(vout) v(temps)"]

    supply, load = conditions(selected)
    top = fixture(header, netlist, "trim search and held code", supply, controls(selected), load)
    return top + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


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
        for temperatures in HELD_SWEEPS:
            for key, reading in read_held(folder / held_file(temperatures)).items():
                if key in held:
                    raise TrimError(f"two held sweeps hold {key}")
                held[key] = reading
        every_condition(held)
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
