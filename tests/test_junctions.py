# =============================================================================
# test_junctions.py         junction geometry of the MOS lines
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import junctions  # noqa: E402


def test_single_finger():
    source, drain, source_perimeter, drain_perimeter = junctions.geometry(2.0, 1)
    assert source == pytest.approx(0.68)
    assert drain == pytest.approx(0.68)
    assert source_perimeter == pytest.approx(4.68)


def test_two_fingers_share_the_drain():
    source, drain, _, _ = junctions.geometry(8.0, 2)
    assert source == pytest.approx(4 * 0.68)
    assert drain == pytest.approx(4 * 0.38)


def test_line_is_rewritten_in_place():
    line = "XM1 D G S B sg13_lv_nmos w=2u l=1u ng=1 as=9p ad=9p ps=9u pd=9u\n"
    assert junctions.rewrite(line) == "XM1 D G S B sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"


def test_line_without_width_fails():
    with pytest.raises(ValueError):
        junctions.rewrite("XM1 D G S B sg13_lv_nmos l=1u\n")


def test_ip_netlists_are_current():
    assert junctions.main(["--check", *map(str, sorted((ROOT / "ip").glob("*.sp")))]) == 0
