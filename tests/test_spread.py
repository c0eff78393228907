import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("spread", ROOT / "benches" / "spread.py")
spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spread)

CELLS = {
    "ea": "* ea\n.subckt ea a b\nxm2a a b vdd vdd sg13_hv_pmos w=4u l=2u ng=2\nxm3 a b vdd vdd sg13_hv_pmos w=8u\n"
          "+ l=2u ng=4\nxrd a b vss rppd w=1u l=190u\ncwe a vss 20f\nxcc a vdd cap_cmim w=7u l=7u\n.ends ea\n",
    "refctl": "* refctl\n.subckt refctl a b\nxta1 a b vdd vdd sg13_hv_pmos w=8u l=2u ng=4\n"
              "xrf a b vss rppd w=1u l=19u\n.ends refctl\n",
}


# statistics

def test_known_spread():
    mean, sigma, least, greatest = spread.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert (least, greatest) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[-3e-7, 5e-7, 1e-7], [5e-7, 1e-7, -3e-7]])
def test_extremes_in_both_orders(values):
    _, _, least, greatest = spread.statistics(values)
    assert (least, greatest) == (-3e-7, 5e-7)


def test_one_sample_fails():
    with pytest.raises(spread.SpreadError):
        spread.statistics([1.2])


def test_summary_units():
    rows = spread.summary({"all": {1: (1.210, 500e-9), 2: (1.190, -300e-9)}})
    row, = rows
    assert row["vout_mean_v"] == pytest.approx(1.2)
    assert row["vout_sigma_mv"] == pytest.approx(20 / math.sqrt(2))
    assert row["vout_worst_mv"] == pytest.approx(10)
    assert row["iref_mean_na"] == pytest.approx(100)
    assert row["iref_min_na"] == pytest.approx(-300)
    assert row["iref_max_na"] == pytest.approx(500)


@pytest.mark.parametrize("samples", [{1: (1.195, 0.0), 2: (1.203, 0.0)}, {1: (1.203, 0.0), 2: (1.195, 0.0)}])
def test_worst_error_either_side(samples):
    row, = spread.summary({"all": samples})
    assert row["vout_worst_mv"] == pytest.approx(5)


# log

def test_values_read():
    assert spread.parse_values("vout = 1.201000000000e+00\niref = -1.680000000000e-07\n") == (1.201, -1.68e-7)


@pytest.mark.parametrize("text", [
    "vout = 1.2\n",
    "iref = 1e-7\n",
    "vout = 1.2\niref = nan\n",
    "vout = 1.2\niref = 1e-7 2e-7\n",
    "vout = 1.2\nvout = 1.3\niref = 1e-7\n",
    "",
])
def test_bad_log_fails(text):
    with pytest.raises(spread.SpreadError):
        spread.parse_values(text)


# groups and switches

def test_devices_with_continuation():
    assert spread.kit_devices(CELLS["ea"]) == ["xm2a", "xm3", "xrd"]


def test_switch_off_only_outside_the_group():
    changed = spread.switch_off(CELLS, {("ea", "xm3")})
    lines = changed["ea"].splitlines()
    assert "xm2a" in lines[2] and lines[2].endswith("mm_ok=0")
    assert "xm3" in lines[3] and "l=2u ng=4" in lines[3] and not lines[3].endswith("mm_ok=0")
    assert lines[4].endswith("mm_ok=0")
    assert changed["refctl"].count("mm_ok=0") == 2
    assert "cwe a vss 20f\n" in changed["ea"]


def test_switch_off_refuses_a_second_mm_ok():
    cells = {"ea": "xm2a a b vdd vdd sg13_hv_pmos w=4u l=2u mm_ok=1\n"}
    with pytest.raises(spread.SpreadError):
        spread.switch_off(cells, set())


def test_groups_cover_and_exclude(monkeypatch):
    monkeypatch.setattr(spread, "GROUPS", {"mirrors": {"ea": "xm2a xm3"}, "controller": {"refctl": "* -xrf"}})
    members = spread.group_members(CELLS)
    assert members["mirrors"] == {("ea", "xm2a"), ("ea", "xm3")}
    assert members["controller"] == {("refctl", "xta1")}
    assert members["rest"] == {("ea", "xrd"), ("refctl", "xrf")}


@pytest.mark.parametrize("groups", [
    {"mirrors": {"ea": "xm9"}},
    {"mirrors": {"nocell": "*"}},
    {"mirrors": {"refctl": "* -xm9"}},
    {"mirrors": {"ea": "xm2a"}, "again": {"ea": "xm2a"}},
])
def test_bad_groups_fail(monkeypatch, groups):
    monkeypatch.setattr(spread, "GROUPS", groups)
    with pytest.raises(spread.SpreadError):
        spread.group_members(CELLS)
