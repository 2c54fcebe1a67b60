import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, benches, fit, sram

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_benches  # noqa: E402

UT = fit.thermal_voltage(27.0)


# DEVICE LAW
def test_law_recovers_known_device():
    drive = np.linspace(0.35, 0.8, 10)
    measured = fit.current(drive, 2e-4, 0.45, 1.4, UT)
    params = fit.fit_law(drive, measured, UT)
    assert params["vt"] == pytest.approx(0.45, abs=0.01)
    assert params["n"] == pytest.approx(1.4, rel=0.05)
    assert fit.law(params, 0.55) == pytest.approx(fit.current(0.55, 2e-4, 0.45, 1.4, UT), rel=0.02)


def test_law_rises_with_drive():
    params = fit.fit_law([0.4, 0.5, 0.6, 0.7], [1e-7, 1e-6, 4e-6, 9e-6], UT)
    assert fit.law(params, 0.45) < fit.law(params, 0.65)


@pytest.mark.parametrize("drive, measured", [
    ([0.4, 0.5], [1e-6, 2e-6]),
    ([0.4, 0.5, 0.6], [1e-6, 2e-6]),
    ([0.4, 0.5, 0.6], [1e-6, -2e-6, 3e-6]),
    ([0.4, 0.5, 0.6], [1e-6, float("nan"), 3e-6]),
])
def test_law_refuses_bad_currents(drive, measured):
    with pytest.raises(ValueError):
        fit.fit_law(drive, measured, UT)


# STAGE CAPACITANCE
def test_capacitance_from_delays():
    volts = np.array([0.4, 0.55, 0.75])
    currents = np.array([1e-6, 5e-6, 2e-5])
    assert fit.fit_capacitance(volts, currents, 3e-15 * volts / currents) == pytest.approx(3e-15)


def test_capacitance_refuses_negative_delay():
    with pytest.raises(ValueError):
        fit.fit_capacitance([0.4, 0.5], [1e-6, 2e-6], [1e-9, -1e-9])


# FLIP POINTS
def test_flip_found_sweeping_down():
    levels = np.linspace(0.0, -0.4, 81)
    q = np.interp(levels, [-0.4, -0.21, -0.19, 0.0], [0.55, 0.55, 0.0, 0.0])
    assert fit.flip_level(levels, q, 0.55 - q) == pytest.approx(-0.2, abs=0.002)


def test_flip_found_sweeping_up_with_nodes_swapped():
    levels = np.linspace(-0.4, 0.8, 121)
    q = np.interp(levels, [-0.4, 0.01, 0.03, 0.8], [0.0, 0.0, 0.55, 0.55])
    assert fit.flip_level(levels, 0.55 - q, q) == pytest.approx(0.02, abs=0.002)


def test_no_flip_is_none():
    levels = np.linspace(0, -0.4, 11)
    assert fit.flip_level(levels, np.zeros(11), np.full(11, 0.55)) is None


def test_flip_refuses_short_nodes():
    with pytest.raises(ValueError):
        fit.flip_level([0, -0.1, -0.2], [0, 0], [0.5, 0.5])


# PARSERS
LOG = """
fall0               =  2.799702e-09 targ=  4.845481e-08 trig=  4.565511e-08
nmos0 = 1.2018642331e-06
access_ns           =  2.00120e+01
rise0               =  failed
"""


def test_figures_read_from_log():
    got = benches.read_figures(LOG, ["fall0", "nmos0", "access_ns"])
    assert got == {"fall0": 2.799702e-09, "nmos0": 1.2018642331e-06, "access_ns": 20.012}


def test_failed_measure_is_missing():
    with pytest.raises(ValueError, match="rise0"):
        benches.read_figures(LOG, ["fall0", "rise0"])


TABLE = """ v(wl) i(vbl0) v(xcell0.q)
 0.0 1e-6 0.01
 -0.1 2e-6 0.02
 -0.2 3e-6 0.03
"""


def test_table_columns_by_name():
    table = benches.read_table(TABLE)
    assert list(table) == ["v(wl)", "i(vbl0)", "v(xcell0.q)"]
    assert table["i(vbl0)"][2] == pytest.approx(3e-6)
    assert table["v(wl)"][1] == pytest.approx(-0.1)


@pytest.mark.parametrize("text", ["", " v(wl) i(vbl0)\n 0.0 1e-6\n", TABLE.replace("3e-6", "3e-6 7"),
                                  TABLE.replace("2e-6", "nan"), TABLE.replace("2e-6", "two")])
def test_table_refuses_garbled(text):
    with pytest.raises(ValueError):
        benches.read_table(text)


WIRES = """.subckt array_wires BL0 WL0 VSS
cbl0 BL0 VSS 6f
cwl0 WL0 VSS 0.012p
.ends
.subckt other BL0 VSS
cbl0 BL0 VSS 99f
.ends
"""


def test_capacitance_deck_segment_is_the_booster_unit():
    schematic = (benches.ROOT / "xschem/booster.sch").read_text()
    size = re.search(r"name=C0 model=cap_cmim (w=\S+ l=\S+)", schematic).group(1)
    deck = benches.capacitance_deck("header.sp", "netlist.sp", 0.55)
    assert f"xsegment plate 0 cap_cmim {size}\n" in deck


def test_wire_capacitance_of_named_subcircuit():
    assert benches.wire_capacitance(WIRES, "array_wires", "cbl0") == pytest.approx(6e-15)
    assert benches.wire_capacitance(WIRES, "array_wires", "cwl0") == pytest.approx(12e-15)
    assert benches.wire_capacitance(WIRES, "other", "cbl0") == pytest.approx(99e-15)


@pytest.mark.parametrize("subckt, element", [("array_wires", "cblb0"), ("missing", "cbl0")])
def test_wire_capacitance_missing(subckt, element):
    with pytest.raises(ValueError):
        benches.wire_capacitance(WIRES, subckt, element)


def test_wire_capacitance_garbled_value():
    with pytest.raises(ValueError):
        benches.wire_capacitance(WIRES.replace("6f", "six"), "array_wires", "cbl0")


CORE = """* core, extracted by Magic
.subckt core BL0 BLB0 WL0 DWL RBL RBLB VDD VSS
X0 xq WL0 BL0 VDD sg13_lv_pmos w=0.15u l=0.13u
Cw0 BL0 BLB0 0.7f
Cw1 BL0 VSS 3.9e-15
Cw2 BL0 WL0 1.5e-17
Cw3 WL0 VSS 10e-15
Cw4 DWL VSS 11.7f
Cw5 RBL VDD 8e-15
Cw6 RBLB VSS 5e-15
.ends core
.subckt bitcell BL BLB WL VDD VSS
C0 BL VSS 99f
.ends
"""


def test_core_wires_count_every_capacitor_on_a_node():
    wires = benches.core_wires(CORE)
    assert wires["bitline"] == pytest.approx(0.7e-15 + 3.9e-15 + 1.5e-17)
    assert wires["wordline"] == pytest.approx(10e-15 + 1.5e-17)
    assert wires["dummy_wordline"] == pytest.approx(11.7e-15)
    assert wires["replica"] == pytest.approx(8e-15)


def test_line_capacitance_counts_the_wire_once():
    nodes = {"bitline": 9e-15, "wordline": 5e-15, "replica": 7e-15, "segment": 28e-15}
    lines = sram.line_capacitances(nodes, benches.core_wires(CORE))
    assert lines["wordline_f"] == pytest.approx(5e-15 + 10.015e-15)
    assert lines["dummy_wordline_f"] == pytest.approx(5e-15 + 11.7e-15)
    assert lines["bitline_f"] == pytest.approx(9e-15 + 4.615e-15)
    assert lines["replica_f"] == pytest.approx(15e-15)


@pytest.mark.parametrize("text", [
    "",
    CORE.replace(".subckt core", ".subckt array"),
    CORE.replace("Cw4 DWL VSS 11.7f\n", ""),
    CORE.replace("3.9e-15", "3.9x"),
    CORE.replace("Cw5 RBL VDD 8e-15", "Cw5 RBL VDD"),
    CORE.replace("Cw3 WL0 VSS 10e-15", "Cw3 WL0 VSS\n+ 10e-15"),
])
def test_core_wires_refuse_a_netlist_they_cannot_read(text):
    with pytest.raises(ValueError):
        benches.core_wires(text)


def test_core_wires_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(OSError):
        bench.core_wires(tmp_path / "cells.spice")


@pytest.mark.parametrize("netlist", [None, ".subckt core BL0 VSS\nX0 BL0 VSS VSS VSS sg13_lv_nmos\n.ends\n"])
def test_bench_stops_before_simulating_without_the_core_wires(tmp_path, monkeypatch, netlist):
    path = tmp_path / "cells.spice"
    if netlist is not None:
        path.write_text(netlist)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", path), ("SIGNOFF_VDD", 0.55), ("SIGNOFF_VDDL", 1.2),
                        ("SIGNOFF_TEMP", 27)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises((OSError, ValueError)):
        bench.main([])
    assert not list(tmp_path.glob("*.sp"))


def test_detector_offset_grows_with_temperature():
    assert benches.detector_offset(27.0) == pytest.approx(1.5 * UT * np.log(4))
    assert benches.detector_offset(85.0) > benches.detector_offset(0.0)


def test_inline_deck_pastes_levels(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice/level.sp").write_text(".subckt level A\n.ends\n")
    deck = tmp_path / "benches/read.sp"
    deck.write_text("title\n.include ../spice/level.sp\nvdd vdd 0 1\n.end\n")
    text = benches.inline_deck(deck, "HEAD", "CELLS", [".meas tran x find v(a) at=1n"]).splitlines()
    assert text == ["title", ".include HEAD", ".include CELLS", ".subckt level A", ".ends", "vdd vdd 0 1",
                    ".meas tran x find v(a) at=1n", ".end"]


# MODEL
def synthetic():
    law = {"k": 2e-4, "vt": 0.45, "n": 1.4, "ut": UT}
    return {
        "inverter_law": law, "row_law": law, "read_law": law, "stage_capacitance": 5e-15,
        "supplies": np.array([0.4, 0.55, 0.75]),
        "read_flip": np.array([-0.1, -0.2, -0.4]),
        "write_flip": np.array([0.0, 0.02, 0.05]),
        "boost_per_volt": {"00": 0.0, "01": -0.075, "10": -0.15, "11": -0.225},
        "bitline_f": 12e-15, "wordline_f": 30e-15, "dummy_wordline_f": 32e-15, "replica_f": 10e-15,
        "segment_f": 28e-15,
        "detector_v": 0.05, "read_sigma_v": 0.02, "write_sigma_v": 0.02,
        "replica_law": {"k": 1e-4, "vt": 0.45, "n": 1.4, "ut": UT},
        "sense_law": {"k": 1.5e-4, "vt": 0.45, "n": 1.4, "ut": UT},
    }


def test_wordline_step_is_c_v_over_i():
    model = sram.Model(synthetic())
    steps = model.steps_ns(0.55, 1.2, "10")
    assert steps["wordline"] == pytest.approx(1e9 * 30e-15 * 0.55 / fit.current(0.55, 2e-4, 0.45, 1.4, UT))
    assert model.access_ns(0.55, 1.2, "10") == pytest.approx(sum(steps.values()))


def test_access_slows_at_low_supply_and_shallow_boost():
    model = sram.Model(synthetic())
    assert model.access_ns(0.45, 1.2, "10") > model.access_ns(0.75, 1.2, "10")
    assert model.steps_ns(0.55, 1.2, "00")["bitline_split"] > model.steps_ns(0.55, 1.2, "11")["bitline_split"]


def test_rates_are_normal_tails_of_margins():
    model = sram.Model(synthetic())
    # Code 10 at 0.55 V sits at -82.5 mV: 117.5 mV from the read flip and 102.5 mV from the write flip.
    assert model.read_margin_v(0.55, "10") == pytest.approx(0.1175)
    assert model.write_margin_v(0.55, "10") == pytest.approx(0.1025)
    assert model.read_failure_rate(0.55, "10") == pytest.approx(2.11e-9, rel=0.02)
    assert model.write_failure_rate(0.55, "00") == pytest.approx(0.1587, rel=0.01)
    assert model.read_failure_rate(0.40, "11") == pytest.approx(0.3085, rel=0.01)


def test_vmin_is_lowest_passing_supply():
    params = synthetic()
    model = sram.Model(params)
    vmin = model.vmin_v(1.2)
    assert 0.40 < vmin < 0.75
    assert min(model.read_failure_rate(vmin, c) + model.write_failure_rate(vmin, c) for c in sram.CODES) < 1e-6
    below = vmin - 0.005
    assert min(model.read_failure_rate(below, c) + model.write_failure_rate(below, c) for c in sram.CODES) >= 1e-6


def test_vmin_none_when_no_window():
    params = synthetic()
    params["write_flip"] = np.array([-0.5, -0.5, -0.5])
    assert sram.Model(params).vmin_v(1.2) is None


def test_energy_grows_as_v_squared_and_with_code():
    model = sram.Model(synthetic())
    assert model.read_energy_fj(0.75, "10") > model.read_energy_fj(0.55, "10")
    plates = 2 * 28e-15 * 0.6 ** 2 * 1e15
    assert model.read_energy_fj(0.6, "10") - model.read_energy_fj(0.6, "00") > plates


def test_capacitance_weighs_supplies_alike():
    volts = np.array([0.4, 0.55, 0.75])
    currents = np.array([1e-7, 5e-6, 2e-5])
    delays = 3e-15 * volts / currents * np.array([1.1, 0.9, 1.0])
    assert fit.fit_capacitance(volts, currents, delays) == pytest.approx(3e-15, rel=0.02)


def test_sweep_keeps_timed_supplies():
    text = "sense0 = failed\nsense1 = 2e-9\nsense2 = 1e-9\nsense3 = 0.5e-9\n"
    assert benches.read_sweep(text, "sense", 4, 2) == {1: 2e-9, 2: 1e-9, 3: 0.5e-9}


@pytest.mark.parametrize("needed", [0, 5])
def test_sweep_needs_the_run_supply(needed):
    text = "sense0 = failed\nsense1 = 2e-9\nsense2 = 1e-9\nsense3 = 0.5e-9\n"
    with pytest.raises(ValueError):
        benches.read_sweep(text, "sense", 4, needed)


def test_blocks_fit_after_the_steps_ahead():
    model = sram.Model(synthetic())
    levels = [0.40, 0.45, 0.55, 0.65, 0.75]
    path = fit.current(np.array(levels), 5e-5, 0.5, 1.6, UT)
    sense = {i: 5e-15 * v / path[i] for i, v in enumerate(levels)}
    replica = {i: 5e-15 * v / path[i] + 1e-9 * (model.dummy_to_fire_ns(v) + model.bitline_split_ns(v, "10"))
               for i, v in enumerate(levels)}
    sram.fit_blocks(model, levels, replica, sense)
    for i, v in enumerate(levels):
        assert model.block_ns("sense_law", v) == pytest.approx(1e9 * sense[i], rel=0.02)
        assert model.block_ns("replica_law", v) == pytest.approx(1e9 * sense[i], rel=0.02)


def test_blocks_refuse_paths_faster_than_their_steps():
    model = sram.Model(synthetic())
    levels = [0.45, 0.55, 0.65]
    times = {i: 1e-12 for i in range(3)}
    with pytest.raises(ValueError):
        sram.fit_blocks(model, levels, times, times)


# GATE PATHS
def timed_paths(model, levels):
    wordline = {i: 1e-9 * (20.0 / v + model.wordline_ns(v)) for i, v in enumerate(levels)}
    fire = {i: 1e-9 * 3.0 / v for i, v in enumerate(levels)}
    enable = {i: 1e-9 * 2.0 / v ** 2 for i, v in enumerate(levels)}
    return wordline, fire, enable


def test_gate_paths_give_the_logic_steps():
    model = sram.Model(synthetic())
    levels = [0.40, 0.45, 0.55, 0.65, 0.75]
    sram.fit_gates(model, levels, *timed_paths(model, levels))
    steps = model.steps_ns(0.55, 1.2, "10")
    assert steps["clock_to_wordline"] == pytest.approx(20.0 / 0.55, rel=1e-6)
    assert steps["dummy_to_fire"] == pytest.approx(3.0 / 0.55, rel=1e-6)
    assert steps["done_to_sense"] == pytest.approx(2.0 / 0.55 ** 2, rel=1e-6)
    assert steps["clock_to_wordline"] + steps["wordline"] == pytest.approx(1e9 * timed_paths(model, levels)[0][2])
    # Between timed supplies the table interpolates in log, within 2 % of the 1 / V path.
    assert model.gate_ns("dummy_to_fire", 0.60) == pytest.approx(3.0 / 0.60, rel=0.02)


def test_gate_paths_skip_untimed_supplies_in_either_order():
    model = sram.Model(synthetic())
    levels = [0.40, 0.45, 0.55, 0.65, 0.75]
    wordline, fire, enable = timed_paths(model, levels)
    del fire[0]
    shuffled = dict(reversed(list(fire.items())))
    sram.fit_gates(model, levels, wordline, shuffled, enable)
    assert model.gate_ns("dummy_to_fire", 0.65) == pytest.approx(3.0 / 0.65, rel=1e-6)
    assert model.gate_ns("dummy_to_fire", 0.40) == pytest.approx(3.0 / 0.45, rel=1e-6)


def test_gate_paths_refuse_a_path_faster_than_its_wordline():
    model = sram.Model(synthetic())
    levels = [0.45, 0.55, 0.65]
    short = {i: 1e-9 * 0.5 * model.wordline_ns(v) for i, v in enumerate(levels)}
    fire = {i: 1e-9 for i in range(3)}
    with pytest.raises(ValueError):
        sram.fit_gates(model, levels, short, fire, fire)


def test_gate_paths_refuse_too_few_supplies():
    model = sram.Model(synthetic())
    levels = [0.45, 0.55, 0.65]
    times = {0: 1e-8, 1: 1e-8}
    with pytest.raises(ValueError):
        sram.fit_gates(model, levels, times, times, times)


def test_logical_effort_stands_in_without_gate_paths():
    model = sram.Model(synthetic())
    n, nl = sram.GATES["done_to_sense"]
    expected = n * model.tau_ns(0.55) + nl * model.tau_ns(1.2)
    assert model.steps_ns(0.55, 1.2, "10")["done_to_sense"] == pytest.approx(expected)


def test_gates_deck_times_each_path_at_each_supply():
    deck = benches.gates_deck("h.spice", "n.spice", [0.45, 0.55], 1.2, 11e-15, 11.7e-15, 12e-15)
    for name in ("wordline", "fire", "enable"):
        assert deck.count(f".meas tran {name}") == 2
    assert ".meas tran wordline1 trig v(clk1) val=0.6 rise=1 targ v(wl1) val=0.275 fall=1" in deck
    assert deck.count(" nand3\n") == 2 * 17
    assert "cwl1 wl1 0 1.1000e-14\ncdwl1 dwl1 0 1.1700e-14\n" in deck
    assert deck.count(" bitcell\n") == 2 * 32


def test_boost_level_is_code_ten_at_the_runs_supply():
    log = "wl00 = -1.0e-04\nwl01 = -4.0e-02\nwl10 = -8.9e-02\nwl11 = -1.36e-01\n"
    assert bench.boost_level_mv(log, 0.55) == pytest.approx(-89.0)
    assert bench.boost_level_mv(log, 0.55, "01") == pytest.approx(-40.0)


def test_boost_level_refuses_a_log_without_every_code():
    with pytest.raises(ValueError, match="wl11"):
        bench.boost_level_mv("wl00 = 0\nwl01 = -0.04\nwl10 = -0.089\n", 0.55)


# READ STEPS

def test_read_steps_start_at_the_read_of_one():
    read = macro_benches.read_bench()
    edge = macro_benches.rising_ns(1, read.reset_cycles)
    steps = benches.read_steps((benches.ROOT / "benches/read.sp").read_text())
    assert len(steps) == 4
    assert all(f"td={edge - 5:g}n" in step for step in steps)


def test_read_steps_need_the_start_measure():
    with pytest.raises(ValueError):
        benches.read_steps(".tran 1n 699n\n.end\n")
