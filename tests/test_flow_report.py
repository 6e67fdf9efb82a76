# =============================================================================
# test_flow_report.py       routed logic report parsing
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


def run(slack, route_report="flow_route_clean_drc.rpt", route_log="flow_route_clean.log",
        layout="flow_layout_clean.log", power="flow_power_clean.rpt"):
    corners = {corner: case(name) for corner, name in slack}
    return report.figures(corners, case(route_report), case(route_log), case(layout), case(power))


CLEAN = [("slow", "flow_slack_slow.log"), ("fast", "flow_slack_fast.log")]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_slow_corner_slacks():
    setup, hold = report.slacks((CASES / "flow_slack_slow.log").read_text(), "slow")
    assert setup == pytest.approx(78.8262, abs=1e-4)
    assert hold == pytest.approx(0.3691, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    setup, hold = report.slacks((CASES / "flow_slack_negative.log").read_text(), "negative")
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold == pytest.approx(-0.032, abs=1e-4)


def test_clean_run_figures():
    values = run(CLEAN)
    assert values["setup_slack_ns"] == pytest.approx(78.8262, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1247, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3691, abs=1e-4)
    assert values["violations"] == 0
    assert values["cells"] == 135
    assert values["die_width_um"] == pytest.approx(116.005)
    assert values["power_slow_uw"] == pytest.approx(91.3)
    assert values["power_fast_uw"] == pytest.approx(141.0)
    assert values["power_uw"] == pytest.approx(141.0)


# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------
# Setup is worst at the slow corner and hold at the fast one, in either order.
@pytest.mark.parametrize("corners", [CLEAN, CLEAN[::-1]])
def test_worst_corner_in_either_order(corners):
    values = run(corners)
    assert values["setup_slack_ns"] == values["setup_slack_slow_ns"]
    assert values["hold_slack_ns"] == values["hold_slack_fast_ns"]
    assert values["setup_slack_fast_ns"] > values["setup_slack_slow_ns"]
    assert values["hold_slack_slow_ns"] > values["hold_slack_fast_ns"]


@pytest.mark.parametrize("corners", [
    [("slow", "flow_slack_negative.log"), ("fast", "flow_slack_fast.log")],
    [("fast", "flow_slack_fast.log"), ("slow", "flow_slack_negative.log")],
])
def test_negative_corner_wins_in_either_order(corners):
    values = run(corners)
    assert values["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.032, abs=1e-4)


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
def test_route_violations_are_counted():
    values = run(CLEAN, route_report="flow_route_four_drc.rpt", route_log="flow_route_four.log")
    assert values["route_drc_violations"] == 4
    assert values["violations"] == 4


def test_violations_add_every_kind():
    values = run(CLEAN, route_report="flow_route_four_drc.rpt", route_log="flow_route_four.log",
                 layout="flow_layout_dirty.log")
    assert values["antenna_violations"] == 2
    assert values["unrouted_nets"] == 1
    assert values["violations"] == 4 + 2 + 1


def test_report_must_agree_with_route_log():
    with pytest.raises(report.ReportError, match="lists 0 violations"):
        run(CLEAN, route_log="flow_route_four.log")


def test_route_log_must_show_completion():
    log = (CASES / "flow_route_clean.log").read_text()
    unfinished = log.replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(report.ReportError, match="did not complete"):
        report.route_violations("", unfinished, "route")


# -----------------------------------------------------------------------------
# Missing or garbled reports
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["flow_slack_missing.log", "flow_slack_garbled.log"])
def test_bad_slack_log_fails(name):
    with pytest.raises(report.ReportError):
        run([("slow", name), ("fast", "flow_slack_fast.log")])


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1247", "worst slack min 0.12x7"),
    ("worst slack min 0.1247", "worst slack min nan"),
    (" time 1ns", " time 1ps"),
    (" time 1ns\n", ""),
    ("worst slack max 79.3869", "worst slack max 79.3869\nworst slack max 12.0000"),
])
def test_altered_slack_log_fails(old, new):
    text = (CASES / "flow_slack_fast.log").read_text()
    assert old in text
    with pytest.raises(report.ReportError):
        report.slacks(text.replace(old, new), "fast")


def test_missing_unrouted_count_fails():
    with pytest.raises(report.ReportError, match="unrouted"):
        run(CLEAN, layout="flow_layout_missing.log")


def test_garbled_antenna_count_fails():
    text = (CASES / "flow_layout_clean.log").read_text().replace("Found 0 net", "Found many net")
    with pytest.raises(report.ReportError, match="antenna"):
        report.layout(text, "layout")


def test_missing_file_fails():
    with pytest.raises(report.ReportError):
        run([("slow", "flow_slack_none.log")])


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
POWER = (CASES / "flow_power_clean.rpt").read_text()


def swapped(text):
    """The power section with its two corners in the other order."""
    head, slow = text.split("Corner: slow\n")
    slow, fast = slow.split("Corner: fast\n")
    return head + "Corner: fast\n" + fast.rstrip("\n") + "\nCorner: slow\n" + slow


def test_power_in_microwatts():
    assert report.power(POWER, "power") == {"slow": pytest.approx(91.3), "fast": pytest.approx(141.0)}


# The fast corner draws more in the run, the slow one once its total is raised.
@pytest.mark.parametrize("text", [POWER, swapped(POWER)])
def test_highest_power_in_either_order(text, tmp_path):
    path = tmp_path / "finish.rpt"
    path.write_text(text)
    values = run(CLEAN, power=str(path))
    assert values["power_uw"] == pytest.approx(141.0)

    raised = text.replace("Total                  7.06e-05   2.01e-05   6.26e-07   9.13e-05",
                          "Total                  2.06e-04   2.01e-05   6.26e-07   2.27e-04")
    assert raised != text
    path.write_text(raised)
    values = run(CLEAN, power=str(path))
    assert values["power_uw"] == pytest.approx(227.0)
    assert values["power_fast_uw"] == pytest.approx(141.0)


@pytest.mark.parametrize("name", ["flow_power_missing.rpt", "flow_power_garbled.rpt", "flow_power_none.rpt"])
def test_bad_power_report_fails(name):
    with pytest.raises(report.ReportError):
        run(CLEAN, power=name)


@pytest.mark.parametrize("old, new", [
    ("1.41e-04 100.0%", "1.4le-04 100.0%"),
    ("1.41e-04 100.0%", "nan 100.0%"),
    ("1.41e-04 100.0%", "2.82e-04 100.0%"),
    ("1.10e-04   3.01e-05", "-1.10e-04   3.01e-05"),
    ("Power (Watts)\n----------------------------------------------------------------\nSequential             6.75e-05",
     "Power (mW)\n----------------------------------------------------------------\nSequential             6.75e-05"),
    ("Corner: fast\nGroup", "Corner: slow\nGroup"),
    ("Corner: slow", "power per corner\nCorner: slow"),
])
def test_altered_power_report_fails(old, new):
    assert old in POWER
    with pytest.raises(report.ReportError):
        report.power(POWER.replace(old, new, 1), "power")


def test_second_power_section_fails():
    rule = "=" * 74
    section = rule + POWER.split(rule)[-1]
    with pytest.raises(report.ReportError, match="2 power sections"):
        report.power(POWER + "\n" + section, "power")


def test_power_corners_must_match_the_timed_ones(tmp_path):
    path = tmp_path / "finish.rpt"
    path.write_text(POWER.split("Corner: fast\nGroup")[0])
    with pytest.raises(report.ReportError, match="timed at"):
        run(CLEAN, power=str(path))


def test_command_exits_non_zero_on_a_missing_report(capsys):
    arguments = ["--slack", f"slow={case('flow_slack_slow.log')}",
                 "--route-report", case("flow_route_none.rpt"),
                 "--route-log", case("flow_route_clean.log"),
                 "--layout", case("flow_layout_clean.log"),
                 "--power", case("flow_power_clean.rpt")]
    assert report.main(arguments) != 0
    assert "violations =" not in capsys.readouterr().out


def test_command_prints_figures(capsys):
    arguments = ["--slack", f"slow={case('flow_slack_slow.log')}",
                 "--slack", f"fast={case('flow_slack_fast.log')}",
                 "--route-report", case("flow_route_clean_drc.rpt"),
                 "--route-log", case("flow_route_clean.log"),
                 "--layout", case("flow_layout_clean.log"),
                 "--power", case("flow_power_clean.rpt")]
    assert report.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 78.8262" in lines
    assert "hold_slack_ns = 0.1247" in lines
    assert "violations = 0" in lines
    assert "power_uw = 141.0000" in lines


def test_command_exits_non_zero_on_a_missing_power_report(capsys):
    arguments = ["--slack", f"slow={case('flow_slack_slow.log')}",
                 "--slack", f"fast={case('flow_slack_fast.log')}",
                 "--route-report", case("flow_route_clean_drc.rpt"),
                 "--route-log", case("flow_route_clean.log"),
                 "--layout", case("flow_layout_clean.log"),
                 "--power", case("flow_power_missing.rpt")]
    assert report.main(arguments) != 0
    assert "power_uw =" not in capsys.readouterr().out
