# =============================================================================
# test_merge_fingers.py     merged extraction of the pass fingers
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(lines):
    """{name: (drain, source, {parameter: value})} of the MOS lines."""
    found = {}
    for line in lines:
        parsed = merge_fingers.parse(line)
        if parsed:
            name, drain, _, source, _, _, parameters = parsed
            found[name] = (drain, source, parameters)
    return found


def junction(device, net):
    """(area, perimeter) of a device's junction on NET."""
    drain, source, parameters = device
    if net == drain:
        return parameters["ad"], parameters["pd"]
    assert net == source
    return parameters["as"], parameters["ps"]


# known answers

def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    assert sorted(merged) == ["X0", "X3", "X5"]
    assert merged["X0"][2]["w"] == pytest.approx(5e-6)
    assert merged["X0"][2]["ng"] == 5


def test_junctions_stay_on_their_own_nets():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    assert junction(merged["X0"], "VOUT") == pytest.approx((0.5e-12, 5e-6))
    assert junction(merged["X0"], "VIN") == pytest.approx((1.4e-12, 14e-6))


def test_junctions_with_the_reversed_finger_first():
    lines = CASE.read_text().splitlines(keepends=True)
    lines[2], lines[3] = lines[3], lines[2]
    merged = devices(merge_fingers.merge(lines))
    assert merged["X1"][0] == "VIN"
    assert junction(merged["X1"], "VOUT") == pytest.approx((0.5e-12, 5e-6))
    assert junction(merged["X1"], "VIN") == pytest.approx((1.4e-12, 14e-6))


def test_other_lines_are_kept():
    merged = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert "Cw0 GATE VIN 1e-15\n" in merged
    assert merged[-1] == ".ends pass\n"


# missing and garbled input

def test_device_without_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u l=0.2u\n"])


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 VOUT GATE VIN VIN sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=1x l=0.2u\n"])


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt pass GATE VIN VOUT RD\n", ".ends pass\n"])


def test_command_fails_on_a_missing_file(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([]) == 2
