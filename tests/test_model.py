# =============================================================================
# test_model.py             regulator model and its bench
# =============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import regulator  # noqa: E402
import trim_yield  # noqa: E402
from regulator import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def ea_case(name="model_ea_tt.txt"):
    return bench.read_table(CASES / name, 3)[:, 1:]


def pass_case(name="model_pass_tt.txt"):
    sweep = bench.read_table(CASES / name, 3)
    return regulator.pass_device(sweep[:, 1], sweep[:, 2])


def divider_case(name="model_divider_tt.log"):
    values = bench.parse_values((CASES / name).read_text(), [f"beta_{code}" for code in range(8)] + ["string_ohm"])
    return regulator.divider({code: values[f"beta_{code}"] for code in range(8)}, values["string_ohm"])


def linear_ea(offset, gain, gate0=0.6):
    differential = np.linspace(offset - 2e-4, offset + 2e-4, 401)
    return differential, gate0 + gain * (differential - offset)


# -----------------------------------------------------------------------------
# Output equation
# -----------------------------------------------------------------------------

def test_output_equation_known_answer():
    vout = regulator.output_voltage(0.7, 1e-3, 0.62, 0.60, 500, 0.8)
    assert vout == pytest.approx((0.7 + 1e-3 + 0.02 / 500) / 0.8, abs=1e-12)
    assert vout == pytest.approx(0.87630, abs=1e-5)


def test_offset_raises_the_output_by_one_over_beta():
    low = regulator.output_voltage(0.7, 0.0, 0.6, 0.6, 1000, 0.8)
    high = regulator.output_voltage(0.7, 2e-3, 0.6, 0.6, 1000, 0.8)
    assert (high - low) == pytest.approx(2.5e-3, rel=1e-9)


def test_higher_gate_needs_fb_above_vref():
    # the gate rises with FB, so a heavier load (lower gate) pulls VOUT down
    heavy = regulator.output_voltage(0.7, 0.0, 0.5, 0.6, 500, 1.0)
    light = regulator.output_voltage(0.7, 0.0, 0.7, 0.6, 500, 1.0)
    assert heavy == pytest.approx(0.7 - 0.2e-3)
    assert light == pytest.approx(0.7 + 0.2e-3)


# -----------------------------------------------------------------------------
# ea parameters
# -----------------------------------------------------------------------------

def test_linear_ea_gives_its_offset_and_gain():
    ea = regulator.amplifier(*linear_ea(4e-4, 700), 0.6)
    assert ea.offset == pytest.approx(4e-4, abs=1e-9)
    assert ea.gain == pytest.approx(700, rel=1e-6)


def test_negative_offset_keeps_its_sign():
    ea = regulator.amplifier(*linear_ea(-1.5e-3, 300), 0.6)
    assert ea.offset == pytest.approx(-1.5e-3, abs=1e-9)


def test_ea_run_at_tt():
    sweep = ea_case()
    ea = regulator.amplifier(sweep[:, 0], sweep[:, 1], 0.60870)
    assert ea.offset * 1e6 == pytest.approx(371.6, abs=1.0)
    assert 20 * math.log10(ea.gain) == pytest.approx(57.10, abs=0.05)


def test_inverted_ea_is_refused():
    differential, gate = linear_ea(0.0, 700)
    with pytest.raises(ModelError, match="latch"):
        regulator.amplifier(differential, gate[::-1], 0.6)


def test_gate0_outside_the_sweep_is_refused():
    with pytest.raises(ModelError, match="outside"):
        regulator.amplifier(*linear_ea(0.0, 700), 0.9)


def test_coarse_sweep_crossing_is_interpolated():
    sweep = np.column_stack([[0.0, 1e-4, 2e-4], [0.2, 0.4, 0.8]])
    assert bench.input_for(sweep, 0.6) == pytest.approx(1.5e-4)


def test_sweep_that_never_reaches_the_gate_fails():
    sweep = np.column_stack([[0.0, 1e-4, 2e-4], [0.2, 0.4, 0.8]])
    with pytest.raises(ModelError, match="never"):
        bench.input_for(sweep, 0.9)


# -----------------------------------------------------------------------------
# Pass and divider
# -----------------------------------------------------------------------------

def test_gate_for_a_known_current():
    device = regulator.pass_device(np.array([0.4, 0.5, 0.6]), np.array([20e-3, 10e-3, 2e-3]))
    assert device.gate_for(6e-3) == pytest.approx(0.55)
    assert device.gate_for(15e-3) == pytest.approx(0.45)


def test_pass_run_at_tt():
    device = pass_case()
    assert device.gate_for(5e-3) == pytest.approx(0.60870, abs=1e-4)
    assert device.gate_for(1e-4) == pytest.approx(0.85161, abs=1e-4)
    assert device.gate_for(1e-2) == pytest.approx(0.51754, abs=1e-4)


def test_current_beyond_the_pass_run_fails():
    with pytest.raises(ModelError, match="outside"):
        pass_case().gate_for(1.0)


def test_pass_current_rising_with_gate_is_refused():
    with pytest.raises(ModelError, match="fall"):
        regulator.pass_device(np.array([0.4, 0.5, 0.6]), np.array([2e-3, 10e-3, 20e-3]))


def test_divider_run_at_tt():
    string = divider_case()
    assert string.beta[4] == pytest.approx(0.818743, abs=1e-6)
    assert string.beta[0] > string.beta[7]
    assert string.resistance == pytest.approx(85046.3)


def test_divider_run_in_range_1():
    string = divider_case("model_divider_range1_tt.log")
    assert string.beta[0] == pytest.approx(0.973216, abs=1e-6)
    assert string.beta[7] == pytest.approx(0.896536, abs=1e-6)
    assert (string.beta[3] + string.beta[4]) / 2 == pytest.approx(0.7 / 0.75, abs=1e-3)
    assert string.resistance == pytest.approx(85056)


def test_pass_run_holds_vout_at_the_range_1_target():
    assert pass_case("model_pass_range1_tt.txt").gate_for(5e-3) == pytest.approx(0.61294, abs=1e-4)
    assert "VOS    VOS     0       0.75\n" in bench.pass_deck("h", "n", 1.2, 0.75)
    assert "VOS    VOS     0       0.75\n" in bench.ea_coarse_deck("h", "n", 0.75)


def test_divider_deck_selects_the_range_and_holds_its_target():
    first = bench.divider_deck("h", "n", 1.2, 1)
    assert "VRNG   RANGES  0       {vdd}\n" in first
    assert "VOS    VOS     0       0.75    ac 1\n" in first
    zero = bench.divider_deck("h", "n", 1.2, 0)
    assert "VRNG   RANGES  0       0\n" in zero
    assert "VOS    VOS     0       0.85    ac 1\n" in zero


def test_closed_loop_deck_uses_the_range(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    first = bench.loop_deck("h", "n", 1)
    assert "VRNG   RANGES  0       {vdd}\n" in first
    assert "RLOAD  VOUT    0       150\n" in first
    assert "RLOAD  VOUT    0       170\n" in bench.loop_deck("h", "n", 0)


def instances(deck):
    """{instance: nodes} of the subcircuit calls in a deck, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", deck).splitlines()
    return {words[0]: words[1:-1] for words in map(str.split, lines) if words and words[0].startswith("X")}


def ports(cell):
    text = re.sub(r"\n\+", " ", (ROOT / "ip" / f"{cell}.sp").read_text())
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()


@pytest.mark.parametrize("instance, cell", [("XBIAS", "bias"), ("XSENSE", "limit_sense"), ("XCLAMP", "limit_clamp")])
def test_pass_deck_wires_every_port(instance, cell):
    assert len(instances(bench.pass_deck("h", "n", 1.2, 0.85))[instance]) == len(ports(cell))


def test_ea_deck_holds_the_analog_mode():
    deck = bench.ea_coarse_deck("h", "n", 0.85)
    nodes = dict(zip(ports("ea"), instances(deck)["XEA"]))
    assert len(nodes) == len(ports("ea")) == len(instances(deck)["XEA"])
    assert (nodes["EN"], nodes["HOLD"]) == ("EN", "HOLD")
    assert "REN    VIN     EN      1k\n" in deck
    assert "RHOLD  HOLD    0       1k\n" in deck


def test_bench_with_garbled_range_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_RANGE", "high")
    assert bench.main() != 0
    assert "SIGNOFF_RANGE is 'high'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_swapped_codes_are_refused():
    ratios = {code: 0.86 - 0.01 * code for code in range(8)}
    ratios[3], ratios[4] = ratios[4], ratios[3]
    with pytest.raises(ModelError, match="fall"):
        regulator.divider(ratios, 85e3)


# -----------------------------------------------------------------------------
# Closed loop from the tt block runs
# -----------------------------------------------------------------------------

def test_model_matches_the_transistors_at_tt():
    device = pass_case()
    sweep = ea_case()
    ea = regulator.amplifier(sweep[:, 0], sweep[:, 1], device.gate_for(5e-3))
    vout, gate = regulator.regulated_output(0.7, ea, divider_case(), device, 4, 170.0)
    transistors = bench.parse_values((CASES / "model_loop_tt.log").read_text(), ["loop_vout"])["loop_vout"]
    assert vout == pytest.approx(0.855421, abs=2e-6)
    assert gate < ea.gate0
    assert bench.dc_error_mv(vout, transistors)[0] < 3


def test_model_matches_the_transistors_in_range_1():
    device = pass_case("model_pass_range1_tt.txt")
    sweep = ea_case("model_ea_range1_tt.txt")
    ea = regulator.amplifier(sweep[:, 0], sweep[:, 1], device.gate_for(5e-3))
    string = divider_case("model_divider_range1_tt.log")
    vout, gate = regulator.regulated_output(0.7, ea, string, device, 4, 0.75 / 5e-3)
    transistors = bench.parse_values((CASES / "model_loop_range1_tt.log").read_text(), ["loop_vout"])["loop_vout"]
    assert vout == pytest.approx(0.754820, abs=2e-6)
    assert transistors == pytest.approx(0.754816)
    assert bench.dc_error_mv(vout, transistors)[0] < 3


def test_dc_error_is_a_magnitude_in_both_orders():
    assert bench.dc_error_mv(0.8560, 0.8540) == pytest.approx((2.0, 2.0))
    assert bench.dc_error_mv(0.8540, 0.8560) == pytest.approx((2.0, -2.0))


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_flat_noise_through_a_single_pole():
    frequency = np.logspace(1, 7, 2001)
    density = np.full_like(frequency, 20e-9)
    bandwidth = 2e6
    rms = regulator.output_noise(frequency, density, np.zeros_like(frequency), 1.0, bandwidth)
    exact = 20e-9 * math.sqrt(bandwidth * (math.atan(1e7 / bandwidth) - math.atan(10 / bandwidth)))
    assert rms == pytest.approx(exact, rel=1e-3)


def test_noise_scales_with_one_over_beta_and_adds_in_power():
    frequency = np.logspace(1, 7, 601)
    ea = np.full_like(frequency, 3e-9)
    divider = np.full_like(frequency, 4e-9)
    both = regulator.output_noise(frequency, ea, divider, 0.5, 1e9)
    alone = regulator.output_noise(frequency, ea * 5 / 3, np.zeros_like(frequency), 1.0, 1e9)
    assert both == pytest.approx(2 * alone, rel=1e-9)


def test_noise_at_tt():
    ea = bench.read_table(CASES / "model_ea_noise_tt.txt", 2)
    divider = bench.read_table(CASES / "model_divider_noise_tt.txt", 2)
    gain = bench.read_table(CASES / "model_ea_gain_tt.txt", 2)
    beta = divider_case().beta[4]
    bandwidth = beta * regulator.unity_frequency(gain[:, 0], gain[:, 1])
    assert bandwidth == pytest.approx(2.478e6, rel=1e-3)
    rms = regulator.output_noise(ea[:, 0], ea[:, 1], divider[:, 1], beta, bandwidth)
    assert rms * 1e6 == pytest.approx(84.08, abs=0.05)


def test_unity_frequency_of_an_integrator():
    frequency = np.logspace(3, 9, 121)
    assert regulator.unity_frequency(frequency, 3e6 / frequency) == pytest.approx(3e6, rel=1e-6)


def test_short_spectrum_fails():
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(ModelError, match="short of the band"):
        regulator.output_noise(frequency, frequency * 0 + 1e-8, frequency * 0, 0.8, 2e6)


# -----------------------------------------------------------------------------
# Missing and garbled block runs
# -----------------------------------------------------------------------------

def test_missing_divider_code_fails():
    with pytest.raises(bench.RunError, match="beta_5"):
        divider_case("model_divider_missing.log")


def test_short_row_in_the_ea_run_fails():
    with pytest.raises(ModelError, match="row 142"):
        ea_case("model_ea_garbled.txt")


def test_nan_in_the_ea_run_fails():
    with pytest.raises(ModelError, match="not finite"):
        ea_case("model_ea_nan.txt")


def test_absent_block_run_fails():
    with pytest.raises(ModelError, match="not written"):
        bench.read_table(CASES / "model_absent.txt", 3)


def test_unparsed_value_fails():
    with pytest.raises(bench.RunError, match="not a number"):
        bench.parse_values("loop_vout = 0.85x\n", ["loop_vout"])


# -----------------------------------------------------------------------------
# Trim yield
# -----------------------------------------------------------------------------

def test_nearest_code_in_both_orders():
    rising = np.array([[0.840, 0.846, 0.853, 0.860]])
    falling = rising[:, ::-1]
    assert trim_yield.nearest_codes(rising)[0] == 2
    assert trim_yield.nearest_codes(falling)[0] == 1


def test_nearest_code_below_and_above_target():
    assert trim_yield.nearest_codes(np.array([[0.8490, 0.8515]]))[0] == 0
    assert trim_yield.nearest_codes(np.array([[0.8515, 0.8490]]))[0] == 1


def test_worst_held_error_low_first():
    assert trim_yield.worst_error_pct(np.array([[0.8330, 0.8560]]))[0] == pytest.approx(2.0)


def test_worst_held_error_high_first():
    assert trim_yield.worst_error_pct(np.array([[0.8560, 0.8670]]))[0] == pytest.approx(2.0)


def test_samples_give_their_sigmas():
    samples = trim_yield.read_samples(CASES / "model_samples")
    assert len(samples["vos_uv"]) == 3
    offsets, betas = trim_yield.draw_parts(samples, parts=20000, seed=1)
    assert offsets.std() * 1e6 == pytest.approx(samples["vos_uv"].std(ddof=1), rel=0.05)
    assert betas[:, 4].std() == pytest.approx(samples["beta_4"].std(ddof=1), rel=0.05)


def test_garbled_sample_fails():
    with pytest.raises(ModelError, match="tt_sample_2.*gain_db"):
        trim_yield.read_samples(CASES / "model_samples_garbled")
