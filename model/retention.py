# =============================================================================
# retention.py              retention loop stepped one clock period a step
# =============================================================================
"""The digital loop of the retention mode in discrete time.

The rail is the output capacitance C, the divider's conductance G, a load
current sink and ret_pass, whose units sit in triode, so each carries
Iu + gu (V - Vth) near the threshold Vth. With the code k held, the rail
obeys C dV/dt = k (Iu + gu (V - Vth)) - Iload - G V, which is solved exactly
over each part of a period. The comparator samples V on the falling edge of
the clock, and the controller applies the new code on the rising edge, a lag
of half a period later.

The code applied is the integral plus one step while CMP is high. The
integral steps towards CMP when a run of equal samples reaches FIRST, and
again every NEXT samples while the run lasts. From the FAST-th sample of a
run it steps every FAST_NEXT samples, so a slow load ramp is followed. In
ENTER the analog loop still holds the rail at its own target while the pass
can supply the difference, and ENTER ends once CMP has changed eight times,
that is once the rail has crossed the digital threshold both ways.
"""

import math
from dataclasses import dataclass

CODE_MAX = 255
PERIOD = 100e-9
LAG = 0.5
CROSSINGS = 8


class RetentionError(Exception):
    """A rail or a law that the loop cannot be stepped with."""


@dataclass(frozen=True)
class Rail:
    capacitance: float    # F
    conductance: float    # S, divider and resistive load
    unit: float           # A, one unit at the threshold
    unit_slope: float     # A/V, one unit's change with VOUT, negative in triode
    threshold: float      # V at VOUT where CMP falls


@dataclass(frozen=True)
class Law:
    first: int = 2
    next: int = 3
    fast: int = 16
    fast_next: int = 2
    proportional: bool = True


@dataclass
class Trace:
    samples: list         # V at each falling edge
    codes: list           # code applied after each rising edge
    extremes: list        # (low, high) of V over each period
    states: list          # "ENTER" or "RETAIN" for each period

    def window(self, start, stop):
        """(lowest, highest) V over the periods start to stop."""
        part = self.extremes[start:stop]
        if not part:
            raise RetentionError(f"periods {start} to {stop} lie outside the {len(self.extremes)} stepped")
        return min(low for low, _ in part), max(high for _, high in part)


def check(rail, law):
    if not (rail.capacitance > 0 and rail.conductance >= 0 and rail.unit > 0):
        raise RetentionError("the rail needs a positive capacitance and unit current and no negative conductance")
    if rail.unit_slope > 0:
        raise RetentionError("a unit whose current rises with VOUT makes the rail unstable on its own")
    if not all(math.isfinite(value) for value in vars(rail).values()):
        raise RetentionError("a rail parameter is not finite")
    if min(law.first, law.next, law.fast, law.fast_next) < 1:
        raise RetentionError("FIRST, NEXT, FAST and FAST_NEXT are counts of one or more samples")


def settle(rail, code, load, voltage, duration):
    """V after the code and load have been held for the duration."""
    decay = (rail.conductance - code * rail.unit_slope) / rail.capacitance
    drive = (code * (rail.unit - rail.unit_slope * rail.threshold) - load) / rail.capacitance
    if decay == 0:
        return voltage + drive * duration
    final = drive / decay
    return final + (voltage - final) * math.exp(-decay * duration)


def held(rail, code, load, voltage, duration, target):
    """settle(), with the analog loop keeping V from falling below its target."""
    voltage = max(voltage, target)
    after = settle(rail, code, load, voltage, duration)
    return max(after, target)


def step_law(law, state, cmp):
    """One sample of the code law. state holds integral, run, last and changes."""
    if state["last"] is not None and cmp != state["last"]:
        state["changes"] += 1
    state["run"] = state["run"] + 1 if cmp == state["last"] else 1
    state["last"] = cmp
    run = state["run"]
    if run >= law.fast:
        moves = (run - law.fast) % law.fast_next == 0
    else:
        moves = run >= law.first and (run - law.first) % law.next == 0
    if moves:
        state["integral"] = min(max(state["integral"] + (1 if cmp else -1), 0), CODE_MAX)
    proportional = 1 if (cmp and law.proportional) else 0
    return min(state["integral"] + proportional, CODE_MAX)


def run(rail, law, load, periods, voltage, integral=0, analog_target=None, lag=LAG, period=PERIOD):
    """Step the loop. load is a function of the period index.

    With analog_target set the loop starts in ENTER with the analog loop
    holding the rail, and turns to RETAIN after eight changes of CMP.
    """
    check(rail, law)
    if not 0 < lag < 1:
        raise RetentionError(f"the lag of {lag} periods must lie between 0 and 1")
    state = {"integral": integral, "run": 0, "last": None, "changes": 0}
    code = integral
    entering = analog_target is not None
    trace = Trace(samples=[], codes=[], extremes=[], states=[])
    for index in range(periods):
        current = load(index)
        trace.samples.append(voltage)
        trace.states.append("ENTER" if entering else "RETAIN")
        cmp = voltage < rail.threshold
        start = voltage
        if entering:
            middle = held(rail, code, current, voltage, lag * period, analog_target)
        else:
            middle = settle(rail, code, current, voltage, lag * period)
        code = step_law(law, state, cmp)
        if entering and state["changes"] >= CROSSINGS:
            entering = False
        if entering:
            voltage = held(rail, code, current, middle, (1 - lag) * period, analog_target)
        else:
            voltage = settle(rail, code, current, middle, (1 - lag) * period)
        trace.codes.append(code)
        trace.extremes.append((min(start, middle, voltage), max(start, middle, voltage)))
    return trace


def retained(trace):
    """Index of the first period in RETAIN, or None when ENTER never ended."""
    for index, state in enumerate(trace.states):
        if state == "RETAIN":
            return index
    return None
