# =============================================================================
# test_range_step.py        range change measurements on drawn waveforms
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from spice_run import RunError, parse_values  # noqa: E402

DECK = Path(__file__).resolve().parent.parent / "benches/range_step.sp"
FIGURES = ["settle_fall_us", "settle_rise_us", "excursion_mv", "peak_iin_ma"]

# RANGE rises at 5 us and falls at 35 us with 10 ns edges, so it crosses
# half the supply 5 ns after each.
RANGE_EDGES = "0 0 5u 0 5.01u 1.2 35u 1.2 35.01u 0"


def measure(tmp_path, vout, range_edges=RANGE_EDGES):
    """The bench's own control block run on a drawn VOUT; the log."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = tmp_path / "drawn.sp"
    deck.write_text(f"""drawn range change
.param vdd=1.2
.csparam supply = {{vdd}}
.csparam stop = 65u
VRNG   RANGE   0       pwl({range_edges})
RRNG   RANGE   0       1k
VOUTS  VOUT    0       pwl({vout})
ROUT   VOUT    0       1k
VIN    VIN     0       1.2
RIN    VIN     0       1k
IPEAK  VIN     0       pwl(0 0 20u 0 20.1u 5m 20.2u 0)
{control}
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return done.stdout + done.stderr


# known answers

def test_straight_moves(tmp_path):
    figures = parse_values(measure(tmp_path, "0 0.85 5u 0.85 7u 0.75 35u 0.75 36u 0.85"), FIGURES)
    assert figures["settle_fall_us"] == pytest.approx(6.775 - 5.005, abs=1e-4)
    assert figures["settle_rise_us"] == pytest.approx(35.8725 - 35.005, abs=1e-4)
    assert figures["peak_iin_ma"] == pytest.approx(6.2, abs=1e-3)


def test_no_excursion_reads_exactly_zero(tmp_path):
    log = measure(tmp_path, "0 0.85 5u 0.85 7u 0.75 35u 0.75 36u 0.85")
    assert parse_values(log, ["excursion_mv"])["excursion_mv"] == 0
    assert "excursion_mv = -" not in log


def test_overshoot_settles_at_its_final_entry(tmp_path):
    # below 0.73875 V to 0.735 V, back in at 7.25 us; above 0.86275 V to 0.87 V, back in at 36.3625 us
    figures = parse_values(measure(tmp_path, "0 0.85 5u 0.85 7u 0.735 8u 0.75 35u 0.75 36u 0.87 37u 0.85"), FIGURES)
    assert figures["settle_fall_us"] == pytest.approx(7.25 - 5.005, abs=1e-4)
    assert figures["settle_rise_us"] == pytest.approx(36.3625 - 35.005, abs=1e-4)


# worst excursion of unequal moves, in both orders

def test_worst_excursion_on_the_rise(tmp_path):
    figures = parse_values(measure(tmp_path, "0 0.85 5u 0.85 7u 0.735 8u 0.75 35u 0.75 36u 0.87 37u 0.85"), FIGURES)
    assert figures["excursion_mv"] == pytest.approx(7.25, abs=1e-3)


def test_worst_excursion_on_the_fall(tmp_path):
    figures = parse_values(measure(tmp_path, "0 0.85 5u 0.85 7u 0.731 8u 0.75 35u 0.75 36u 0.865 37u 0.85"), FIGURES)
    assert figures["excursion_mv"] == pytest.approx(7.75, abs=1e-3)


# missing moves print no figure

def test_output_that_never_settles_prints_nothing(tmp_path):
    log = measure(tmp_path, "0 0.85 5u 0.85 7u 0.75 30u 0.75 31u 0.80 35u 0.80 36u 0.85")
    assert "did not settle" in log
    for name in FIGURES:
        with pytest.raises(RunError):
            parse_values(log, [name])


def test_missing_range_edge_prints_nothing(tmp_path):
    log = measure(tmp_path, "0 0.85 5u 0.85 7u 0.75 35u 0.75 36u 0.85", range_edges="0 0 65u 0")
    assert "RANGE edge is missing" in log
    for name in FIGURES:
        with pytest.raises(RunError):
            parse_values(log, [name])
