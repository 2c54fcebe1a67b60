import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

BOOST_PRINT = """\
boost ss_cold_bcs vdd=0.55: fire_ns=44.335, row_at_fire_mv=1.3776, wl11=-0.12684, level00_mv=0.00051354, level_mv=-84.457, min_step_mv=39.609
row boost_level, met on the schematic: -84.4572 mV (at least -150, at most -50) at ss_cold_bcs vdd=0.55; 2 values
"""
OFFSET_PRINT = "offset fs_cold vdd=0.55 mismatch: offset_mv=-2.0984..3.3874(sigma 2.47), decision_ns=2.2181..2.2919(sigma 0.0306)\n"


def case(corner):
    return next(case for case in crossings.CASES if case.corner == corner)


def figure(bench, name, corner="fs_cold"):
    return next(figure for figure in crossings.figures(case(corner), bench) if figure.name == name)


# PARSING

def test_known_printed_figures_are_read():
    found = crossings.parse(BOOST_PRINT, "boost", "ss_cold_bcs")
    assert found["level_mv"] == pytest.approx(-84.457)
    assert found["level00_mv"] == pytest.approx(0.00051354)
    assert found["wl11"] == pytest.approx(-0.12684)


def test_mismatch_spread_gives_its_sigma():
    found = crossings.parse(OFFSET_PRINT, "offset", "fs_cold")
    assert found["offset_mv sigma"] == pytest.approx(2.47)
    assert "offset_mv" not in found


def test_other_corner_and_row_lines_are_ignored():
    assert crossings.parse(BOOST_PRINT, "boost", "ff_hot_low") == {}
    assert "boost_level," not in crossings.parse(BOOST_PRINT, "row", "boost_level,")


def test_garbled_value_is_not_read():
    found = crossings.parse("read fs_cold vdd=0.55: access_ns=nan, bitline_differential_mv=1.2.3", "read", "fs_cold")
    assert found == {}


# JUDGING

def test_missing_figure_fails():
    value, _, verdict = crossings.judge(figure("read", "bitline_differential_mv"), {}, 0)
    assert (value, verdict) == ("missing", "fail")


def test_failed_run_fails_every_figure():
    result = {"case": case("fs_cold"), "bench": "read", "command": "signoff sim", "status": 1, "text": ""}
    text = crossings.report([result], "0000000")
    assert "run ended 1" in text
    assert "     - pass" not in text
    assert "4 of 4 judged figures fail." in text


@pytest.mark.parametrize("name, inside, outside", [
    ("level_mv", -51, -49),
    ("level_mv", -149, -151),
    ("level00_mv", 9.9, 10.1),
    ("level00_mv", -9.9, -10.1),
])
def test_boost_limits_on_each_side(name, inside, outside):
    assert crossings.judge(figure("boost", name), {name: inside}, 0)[2] == "pass"
    assert crossings.judge(figure("boost", name), {name: outside}, 0)[2] == "fail"


@pytest.mark.parametrize("bench, name, inside, outside", [
    ("read", "bitline_differential_mv", 101, 99),
    ("offset", "offset_mv sigma", 14.9, 15.1),
])
def test_sensing_limits_on_each_side(bench, name, inside, outside):
    assert crossings.judge(figure(bench, name), {name: inside}, 0)[2] == "pass"
    assert crossings.judge(figure(bench, name), {name: outside}, 0)[2] == "fail"


def test_access_time_is_bound_at_ss_cold_only():
    assert crossings.judge(figure("read", "access_ns", "ss_cold_bcs"), {"access_ns": 61}, 0)[2] == "fail"
    assert crossings.judge(figure("read", "access_ns", "ss_cold_bcs"), {"access_ns": 59}, 0)[2] == "pass"
    assert crossings.judge(figure("read", "access_ns", "ff_hot_low"), {"access_ns": 61}, 0)[2] == "reported"


def test_code_11_level_is_reported_in_millivolts():
    value, _, verdict = crossings.judge(figure("boost", "wl11", "sf_cold_high"), {"wl11": -0.2051}, 0)
    assert (value, verdict) == ("-205.1 mV", "reported")
