# =============================================================================
# test_trim.py              trim bench measurement tests
# =============================================================================
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import top_level  # noqa: E402
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = [f"code_{code}" for code in range(8)]


def search(name):
    values = trim.parse_values((CASES / name).read_text(), NAMES)
    return {code: values[f"code_{code}"] for code in range(8)}


def held_table(path, temperature, skip=(), extra=""):
    """A wrdata file of the held sweep as ngspice writes it, 1.26 V and the load tenths between the held
    currents included, VOUT 0.85 V plus a marker at the held currents and 0.95 V between them."""
    rows = []
    for tenth in range(10 * (len(trim.LOADS) - 1) + 1):
        select = tenth / 10
        for supply in (1.14, 1.2, 1.26, 1.32):
            if tenth % 10:
                volts = 0.95
            elif (supply, trim.LOADS[tenth // 10]) in skip:
                continue
            else:
                volts = 0.85 + supply * 1e-3 + tenth // 10 * 1e-4 + temperature * 1e-6
            rows.append(f" {supply:.10e}  {volts:.10e}  {select:.10e} ")
    path.write_text("\n".join(rows) + "\n" + extra)
    return path


# known answers

def test_search_log_parses_to_its_values():
    volts = search("search_tt.log")
    assert volts[0] == pytest.approx(0.815189)
    assert volts[7] == pytest.approx(0.884806)


def test_nearest_code_is_chosen():
    assert trim.choose_code(search("search_tt.log")) == 4


def test_nearest_code_above_target():
    volts = {code: 0.80 + 0.01 * code for code in range(8)}
    assert trim.choose_code(volts) == 5


def test_spans_of_graded_string():
    up, down = trim.spans(search("search_tt.log"))
    assert up == pytest.approx(4.0950, abs=2e-3)
    assert down == pytest.approx(4.0950, abs=2e-3)


def test_spans_keep_their_sign_and_side():
    volts = {code: 0.85 + 0.001 * (code - 3.5) for code in range(8)}
    volts[7] = 0.85 * 1.08
    up, down = trim.spans(volts)
    assert up == pytest.approx(8.0, abs=0.01)
    assert down == pytest.approx(0.35 / 0.85, abs=0.01)


def test_error_is_in_percent():
    error, where = trim.worst_error({"a": 0.8585})
    assert error == pytest.approx(1.0)
    assert where == "a"


def test_held_point_matches_its_search_point_to_print_resolution():
    assert trim.same_sample(0.846430, 0.846431)
    assert trim.same_sample(0.846431, 0.846430)


def test_another_sample_is_told_apart():
    assert not trim.same_sample(0.846430, 0.846530)
    assert not trim.same_sample(0.846530, 0.846430)


# the deck's choice against the printed codes

def test_deck_choice_is_accepted():
    assert trim.check_choice(search("search_tt.log"), 4) == 4


def test_wrong_deck_choice_fails():
    with pytest.raises(trim.TrimError, match="code 4"):
        trim.check_choice(search("search_tt.log"), 3)


def test_deck_choice_on_a_printed_tie_is_accepted():
    volts = {code: 0.90 for code in range(8)} | {2: 0.8490000, 6: 0.8510004}
    assert trim.check_choice(volts, 6) == 6


def test_deck_choice_outside_the_range_fails():
    with pytest.raises(trim.TrimError, match="code 8"):
        trim.check_choice(search("search_tt.log"), 8)


# held sweeps

def test_held_sweep_keeps_the_wanted_points(tmp_path):
    points = trim.read_held(held_table(tmp_path / "held.txt", 27.0), 27.0)
    assert len(points) == 27 // 3
    assert points[(1.2, 27.0, 5e-3)] == pytest.approx(0.85 + 1.2e-3 + 1e-4 + 27e-6)
    assert points[(1.32, 27.0, 1e-2)] == pytest.approx(0.85 + 1.32e-3 + 2e-4 + 27e-6)
    assert not [key for key in points if key[0] == 1.26]


def test_held_sweep_missing_a_point_fails(tmp_path):
    path = held_table(tmp_path / "held.txt", -20.0, skip={(1.32, 1e-4)})
    with pytest.raises(trim.TrimError, match="1.32 V and 0.1 mA"):
        trim.read_held(path, -20.0)


@pytest.mark.parametrize("extra", [" 1.2e+00  nan  1e+00\n", " 1.2e+00  0.85\n", " 1.2e+00  0.85  abc\n",
                                   " 1.2e+00  0.85  3e+00\n", " 1.2e+00  0.85  -1e+00\n"])
def test_garbled_held_sweep_fails(tmp_path, extra):
    with pytest.raises(trim.TrimError):
        trim.read_held(held_table(tmp_path / "held.txt", 105.0, extra=extra), 105.0)


def test_held_sweep_drops_the_load_tenths_between(tmp_path):
    points = trim.read_held(held_table(tmp_path / "held.txt", 27.0), 27.0)
    assert sorted({key[2] for key in points}) == sorted(trim.LOADS)
    assert max(points.values()) < 0.9


def test_held_point_twice_fails(tmp_path):
    path = held_table(tmp_path / "held.txt", 105.0, extra=" 1.2e+00  0.85  1e+00\n")
    with pytest.raises(trim.TrimError, match="twice"):
        trim.read_held(path, 105.0)


def test_unwritten_held_sweep_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="was not written"):
        trim.read_held(tmp_path / "absent.txt", 27.0)


# worst of unequal values, in both orders

def test_worst_error_picks_largest_deviation_low_first():
    error, where = trim.worst_error({"low": 0.8330, "high": 0.8560})
    assert where == "low"
    assert error == pytest.approx(2.0)


def test_worst_error_picks_largest_deviation_high_first():
    error, where = trim.worst_error({"high": 0.8670, "low": 0.8440})
    assert where == "high"
    assert error == pytest.approx(2.0)


def test_nearest_code_in_both_orders():
    first = {code: 0.90 for code in range(8)} | {2: 0.849, 6: 0.853}
    second = {code: 0.90 for code in range(8)} | {2: 0.853, 6: 0.849}
    assert trim.choose_code(first) == 2
    assert trim.choose_code(second) == 6


# missing and garbled input

@pytest.mark.parametrize("name", ["search_nan.log", "search_missing.log", "search_garbled.log"])
def test_bad_search_log_fails(name):
    with pytest.raises(trim.RunError):
        search(name)


def test_search_needs_every_code():
    with pytest.raises(trim.TrimError):
        trim.choose_code({code: 0.85 for code in range(7)})
    with pytest.raises(trim.TrimError):
        trim.spans({code: 0.85 for code in range(1, 8)})


def test_no_held_point_fails():
    with pytest.raises(trim.TrimError):
        trim.worst_error({})


def test_command_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


# deck

def bit_levels(controls, code, supply=1.2):
    """The trim bit voltages that the deck's decode sources give at one code."""
    levels = []
    for bit in range(3):
        expression = re.search(rf"(?m)^BT{bit}\s+\S+\s+0\s+v = (.*)$", controls).group(1)
        expression = expression.replace("v(vin)", repr(supply)).replace("v(code)", repr(float(code)))
        levels.append(eval(expression.replace("floor(", "math.floor("), {"math": math}))
    return levels


@pytest.mark.parametrize("code", range(8))
def test_code_source_decodes_into_its_bits(code):
    levels = bit_levels(trim.controls(0), code, 1.32)
    assert levels == [1.32 * ((code >> bit) & 1) for bit in range(3)]


def test_range_follows_the_supply():
    assert "BRNG   RANGES  0       v = v(vin) * 1\n" in trim.controls(1)
    assert "BRNG   RANGES  0       v = v(vin) * 0\n" in trim.controls(0)


def load_current(line, select, volts):
    """The current that the deck's load source draws at one select value and output voltage."""
    expression = re.search(r"i = (.*)$", line).group(1)
    expression = expression.replace("v(loadsel)", repr(float(select))).replace("v(vout)", repr(volts))
    return eval(expression, {"min": min, "max": max})


@pytest.mark.parametrize("selected", [0, 1])
def test_load_select_gives_each_current_at_the_target(selected):
    line = trim.load(selected).splitlines()[1]
    target = top_level.TARGETS[selected]
    assert [load_current(line, index, target) for index in range(3)] == pytest.approx(list(trim.LOADS))


def test_load_select_moves_straight_between_the_currents():
    line = trim.load(0).splitlines()[1]
    assert load_current(line, 0.5, 0.85) == pytest.approx((1e-4 + 5e-3) / 2)
    assert load_current(line, 1.5, 0.85) == pytest.approx((5e-3 + 1e-2) / 2)


def test_supply_sweep_lands_on_every_supply(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    sweeps = re.findall(r"(?m)^dc vin (\S+) (\S+) (\S+) vload 0 2 (\S+)$", trim.deck("header.spice", "cells.spice"))
    assert len(sweeps) == len(trim.TEMPERATURES)
    start, stop, step, load_step = map(float, sweeps[0])
    grid = [start + step * index for index in range(round((stop - start) / step) + 1)]
    for supply in trim.SUPPLIES:
        assert min(abs(supply - value) for value in grid) < 1e-12
    selects = [load_step * index for index in range(round(2 / load_step) + 1)]
    for index in range(len(trim.LOADS)):
        assert min(abs(index - value) for value in selects) < 1e-12


def test_deck_holds_the_chosen_code_at_each_temperature(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    control = trim.deck("header.spice", "cells.spice", 1).split(".control\n")[1]
    assert "let distance = abs(v(vout) - 0.75)" in control
    assert control.index("alter vcode dc = $&chosen") < control.index("option temp = -20.0")
    assert re.findall(r"(?m)^option temp = (\S+)$", control) == ["27.0", "-20.0", "27.0", "105.0"]


def test_held_files_name_their_temperatures():
    assert [trim.held_file(value) for value in trim.TEMPERATURES] == ["held_m20c.txt", "held_27c.txt", "held_105c.txt"]


# analog mode

def test_fixture_includes_the_analog_mode(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = top_level.circuit("header.spice", "cells.spice", "title")
    active = Path(re.search(r'(?m)^\.include "(\S*active\.sp)"$', deck).group(1))
    text = active.read_text()
    assert re.search(r"(?m)^REN\s+VIN\s+EN\s+1k$", text)
    assert re.search(r"(?m)^RHOLD\s+HOLD\s+0\s+1k$", text)
    # every group's line is pulled up through 1 kOhm unless a bench sets rcode
    assert re.search(r"(?m)^\.param rcode=0$", text)
    assert len(re.findall(r"(?m)^RRC\d\s+VIN\s+RC\d\s+\{.*\? 1e12 : 1k\}$", text)) == 8
    assert len(re.findall(r"(?m)^RRC\dL\s+RC\d\s+0\s+\{.*\? 1k : 1e12\}$", text)) == 8


def test_fixture_wires_every_port_of_maglo(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = re.sub(r"\n\+", " ", top_level.circuit("header.spice", "cells.spice", "title"))
    nodes = re.search(r"(?m)^XDUT\s+(.*)\s+maglo$", deck).group(1).split()
    ports = re.search(r"(?m)^\.subckt maglo (.*)$", deck).group(1).split()
    assert [node for node, port in zip(nodes, ports) if port != "VSS"] == [port for port in ports if port != "VSS"]
    assert len(nodes) == len(ports)


# output range

@pytest.mark.parametrize("text, expected", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_range_is_read_from_signoff(text, expected):
    assert top_level.output_range({"SIGNOFF_RANGE": text}) == expected


def test_missing_range_means_range_0():
    assert top_level.output_range({}) == 0


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "one", "", "nan"])
def test_garbled_range_fails(text):
    with pytest.raises(top_level.RangeError, match="SIGNOFF_RANGE"):
        top_level.output_range({"SIGNOFF_RANGE": text})


def test_command_with_garbled_range_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RANGE", "3")
    assert trim.main() != 0
    assert "SIGNOFF_RANGE is '3'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_range_1_search_picks_the_code_nearest_0_75_v():
    volts = search("search_range1_tt.log")
    assert trim.choose_code(volts, top_level.TARGETS[1]) == 3
    assert trim.choose_code(volts) == 7


def test_range_1_error_is_taken_from_0_75_v():
    error, where = trim.worst_error({"low": 0.7425, "high": 0.7560}, top_level.TARGETS[1])
    assert (where, error) == ("low", pytest.approx(1.0))
    error, where = trim.worst_error({"high": 0.7590, "low": 0.7440}, top_level.TARGETS[1])
    assert (where, error) == ("high", pytest.approx(1.2))


def test_model_bench_ties_range_low_in_range_0():
    assert top_level.range_source(1, "1.2").startswith("VRNG   RANGES  0       1.2\n")
    assert top_level.range_source(0, "1.2").startswith("VRNG   RANGES  0       0\n")


# whole command on a stand-in run

def fake_run(folder, target, chosen="4", skip=()):
    """A stand-in for ngspice: the search log and the held sweeps, VOUT off the target by a known amount."""
    def simulate(where, name, text):
        assert name == "trim" and ".control" in text
        for temperature in trim.TEMPERATURES:
            rows = []
            for index, load in enumerate(trim.LOADS):
                for supply in (1.14, 1.2, 1.26, 1.32):
                    if (supply, temperature, load) in skip:
                        continue
                    volts = target * 1.001
                    if (supply, temperature, load) == (1.14, 105.0, 1e-4):
                        volts = target * 0.99
                    if (supply, temperature, load) == trim.SEARCH:
                        volts = target * 1.0005
                    rows.append(f" {supply:e}  {volts:.10e}  {index:e}")
            (folder / trim.held_file(temperature)).write_text("\n".join(rows) + "\n")
        codes = "".join(f"code_{code} = {target * (1 + 0.01 * (code - 4)) + target * 0.0005:.6f}\n" for code in range(8))
        return codes + f"chosen_code = {chosen}\n"
    return simulate


def run_main(monkeypatch, tmp_path, capsys, selected="0", **fake):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RANGE", selected)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(trim, "simulate", fake_run(tmp_path, top_level.TARGETS[int(selected)], **fake))
    status = trim.main()
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines()), output.err


@pytest.mark.parametrize("selected", ["0", "1"])
def test_command_prints_every_figure(monkeypatch, tmp_path, capsys, selected):
    status, figures, _ = run_main(monkeypatch, tmp_path, capsys, selected)
    target = top_level.TARGETS[int(selected)]
    assert status == 0
    assert figures["output_range"] == selected
    assert figures["code"] == "4"
    assert float(figures["trimmed_v"]) == pytest.approx(target * 1.0005, abs=1e-6)
    assert float(figures["span_up_pct"]) == pytest.approx((1.0305 / 0.9955 - 1) * 100, abs=1e-3)
    assert float(figures["span_down_pct"]) == pytest.approx((1 - 0.9605 / 0.9955) * 100, abs=1e-3)
    assert float(figures["error_pct"]) == pytest.approx(1.0)
    assert (figures["worst_vdd"], figures["worst_temp"], figures["worst_iload_ma"]) == ("1.14", "105.0", "0.1")


def test_command_with_a_wrong_choice_fails(monkeypatch, tmp_path, capsys):
    status, _, error = run_main(monkeypatch, tmp_path, capsys, chosen="6")
    assert status == 1
    assert "code 4" in error


def test_command_with_a_missing_held_point_fails(monkeypatch, tmp_path, capsys):
    status, _, error = run_main(monkeypatch, tmp_path, capsys, skip={(1.32, -20.0, 1e-2)})
    assert status == 1
    assert "1.32 V and 10 mA" in error


def test_deck_shunts_every_node_before_the_analyses(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = trim.deck("header.spice", "cells.spice")
    assert text.index(".option rshunt=1e12\n") < text.index(".control\n")
