# =============================================================================
# test_retention.py         discrete-time model of the retention loop
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import retention  # noqa: E402
from retention import Law, Rail, RetentionError  # noqa: E402


def constant(current):
    return lambda index: current


# -----------------------------------------------------------------------------
# Rail
# -----------------------------------------------------------------------------

def test_settle_matches_the_exponential():
    rail = Rail(capacitance=100e-12, conductance=20e-6, unit=4e-6, unit_slope=-10e-6, threshold=0.86)
    code, load, start, duration = 6, 10e-6, 0.80, 300e-9
    decay = (20e-6 + 6 * 10e-6) / 100e-12
    final = (6 * (4e-6 + 10e-6 * 0.86) - 10e-6) / (20e-6 + 60e-6)
    expected = final + (start - final) * math.exp(-decay * duration)
    assert retention.settle(rail, code, load, start, duration) == pytest.approx(expected, rel=1e-12)
    assert final == pytest.approx(0.82, abs=1e-12)


def test_settle_without_conductance_is_a_ramp():
    rail = Rail(capacitance=100e-12, conductance=0, unit=5e-6, unit_slope=0, threshold=0.86)
    # two units less a 5 uA load leave 5 uA, 5 mV in 100 ns
    assert retention.settle(rail, 2, 5e-6, 0.85, 100e-9) == pytest.approx(0.855, abs=1e-12)
    assert retention.settle(rail, 0, 5e-6, 0.85, 100e-9) == pytest.approx(0.845, abs=1e-12)


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def test_law_steps_at_the_run_lengths_given():
    state = {"integral": 0, "run": 0, "last": None, "changes": 0}
    steps = []
    for sample in range(1, 25):
        before = state["integral"]
        retention.step_law(Law(), state, True)
        if state["integral"] != before:
            steps.append(sample)
    assert steps == [2, 5, 8, 11, 14, 16, 18, 20, 22, 24]
    retention.step_law(Law(), state, False)
    assert state["changes"] == 1 and state["run"] == 1
    assert retention.step_law(Law(), state, False) == state["integral"] == 9


def test_proportional_step_follows_cmp():
    state = {"integral": 40, "run": 0, "last": None, "changes": 0}
    assert retention.step_law(Law(), state, True) == 41
    assert retention.step_law(Law(), state, False) == 40


def test_fast_rail_toggles_between_two_codes():
    # With a time constant of 1 ns the rail settles within each half period to
    # k Iu / G, so the cycle runs between codes 86 and 87, 10 mV apart.
    rail = Rail(capacitance=100e-12, conductance=100e-3, unit=1e-3, unit_slope=0, threshold=0.8675)
    trace = retention.run(rail, Law(), constant(0), 600, voltage=0.80, integral=80)
    low, high = trace.window(400, 600)
    assert high - low == pytest.approx(1e-3 / 100e-3, rel=1e-6)
    assert low == pytest.approx(0.86, rel=1e-6)
    assert set(trace.codes[400:]) == {86, 87}


def test_code_rises_while_the_rail_is_low():
    rail = Rail(capacitance=100e-12, conductance=12e-6, unit=3e-6, unit_slope=-8e-6, threshold=0.867)
    trace = retention.run(rail, Law(), constant(10e-6), 40, voltage=0.70)
    assert trace.codes[0] == 1
    assert trace.codes[-1] > trace.codes[5] > trace.codes[0]


def test_code_falls_while_the_rail_is_high():
    rail = Rail(capacitance=100e-12, conductance=12e-6, unit=3e-6, unit_slope=-8e-6, threshold=0.867)
    trace = retention.run(rail, Law(), constant(10e-6), 40, voltage=1.0, integral=60)
    assert trace.codes[0] == 60
    assert trace.codes[-1] < trace.codes[5] < 60


def test_plain_up_down_on_a_pure_integrator_grows_to_the_floor():
    rail = Rail(capacitance=100e-12, conductance=0, unit=4e-6, unit_slope=0, threshold=0.867)
    law = Law(first=1, next=1, fast=1, fast_next=1, proportional=False)
    trace = retention.run(rail, law, constant(20.5 * 4e-6), 1000, voltage=0.866, integral=20)
    assert max(trace.codes[:30]) - min(trace.codes[:30]) <= 10
    assert min(trace.codes) == 0


def test_proportional_step_holds_the_same_integrator():
    rail = Rail(capacitance=100e-12, conductance=0, unit=4e-6, unit_slope=0, threshold=0.867)
    trace = retention.run(rail, Law(), constant(20.5 * 4e-6), 2000, voltage=0.866, integral=20)
    assert min(trace.codes[500:]) >= 17 and max(trace.codes[500:]) <= 24
    early, late = trace.window(500, 1000), trace.window(1500, 2000)
    assert late[1] - late[0] <= early[1] - early[0] + 1e-6 < 0.02


def test_enter_holds_the_analog_target_and_ends():
    rail = Rail(capacitance=100e-12, conductance=1 / 85e3, unit=3e-6, unit_slope=-3e-6 / 0.35, threshold=0.8677)
    trace = retention.run(rail, Law(), constant(10e-6), 400, voltage=0.855, analog_target=0.855)
    first = retention.retained(trace)
    assert first is not None and first > 8
    assert min(low for low, _ in trace.extremes[:first]) >= 0.855


def test_enter_that_never_reverses_stays():
    # a load beyond the full code: the integral climbs to its ceiling and stops
    rail = Rail(capacitance=100e-12, conductance=1 / 85e3, unit=1e-6, unit_slope=0, threshold=0.8677)
    trace = retention.run(rail, Law(), constant(1e-3), 800, voltage=0.855, analog_target=0.855)
    assert retention.retained(trace) is None
    assert trace.codes[-1] == retention.CODE_MAX


# -----------------------------------------------------------------------------
# Window and input checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("extremes", [[(0.84, 0.86), (0.83, 0.85)], [(0.83, 0.85), (0.84, 0.86)]])
def test_window_takes_the_extremes_in_either_order(extremes):
    trace = retention.Trace(samples=[0, 0], codes=[0, 0], extremes=extremes, states=["RETAIN"] * 2)
    assert trace.window(0, 2) == (0.83, 0.86)


def test_window_outside_the_run_fails():
    trace = retention.Trace(samples=[0], codes=[0], extremes=[(0.8, 0.9)], states=["RETAIN"])
    with pytest.raises(RetentionError):
        trace.window(5, 10)


@pytest.mark.parametrize("rail", [
    Rail(capacitance=-1e-12, conductance=1e-5, unit=3e-6, unit_slope=0, threshold=0.86),
    Rail(capacitance=1e-10, conductance=1e-5, unit=0, unit_slope=0, threshold=0.86),
    Rail(capacitance=1e-10, conductance=1e-5, unit=3e-6, unit_slope=1e-6, threshold=0.86),
    Rail(capacitance=1e-10, conductance=float("nan"), unit=3e-6, unit_slope=0, threshold=0.86),
])
def test_unusable_rail_fails(rail):
    with pytest.raises(RetentionError):
        retention.run(rail, Law(), constant(1e-5), 10, voltage=0.85)


def test_unusable_law_and_lag_fail():
    rail = Rail(capacitance=1e-10, conductance=1e-5, unit=3e-6, unit_slope=0, threshold=0.86)
    with pytest.raises(RetentionError):
        retention.run(rail, Law(first=0), constant(1e-5), 10, voltage=0.85)
    with pytest.raises(RetentionError):
        retention.run(rail, Law(), constant(1e-5), 10, voltage=0.85, lag=1.0)


# -----------------------------------------------------------------------------
# ret_pass sweep of the model bench
# -----------------------------------------------------------------------------

def unit_sweep(slope=-10e-6):
    vout = np.linspace(0.6, 1.0, 401)
    return np.column_stack([vout, 5e-6 + slope * (vout - 0.8)])


def test_unit_is_read_at_the_threshold():
    current, slope = bench.unit_at(unit_sweep(), 0.85)
    assert current == pytest.approx(4.5e-6, rel=1e-9)
    assert slope == pytest.approx(-10e-6, rel=1e-6)


def test_unit_outside_or_reversed_sweep_fails():
    with pytest.raises(bench.ModelError):
        bench.unit_at(unit_sweep(), 1.2)
    with pytest.raises(bench.ModelError):
        bench.unit_at(unit_sweep()[::-1], 0.85)


def test_unit_without_current_fails():
    with pytest.raises(bench.ModelError):
        bench.unit_at(unit_sweep(slope=-100e-6), 0.85)
