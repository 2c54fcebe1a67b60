import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_benches as benches  # noqa: E402


def transitions(wave):
    """(time in ns, level) pairs of a pwl written by pin_wave, with 1 for {vddl} and 0 for 0."""
    values = wave[len("pwl("):-1].split()
    return [(float(time[:-1]), 0 if level == "0" else 1) for time, level in zip(values[::2], values[1::2])]


def level_at(wave, time_ns):
    level = None
    for time, value in transitions(wave):
        if time <= time_ns:
            level = value
    return level


# PIN TIMING

def test_pin_holds_each_access_value_across_its_edge():
    levels = [1, 0, 0, 1]
    wave = benches.pin_wave(levels, both_limits=True)
    for cycle, level in enumerate(levels):
        edge = benches.rising_ns(cycle)
        assert level_at(wave, edge - benches.SETUP_NS + benches.EDGE_NS) == level
        assert level_at(wave, edge + benches.HOLD_NS) == level


def test_pin_shows_the_wrong_value_outside_the_window():
    levels = [1, 0, 0, 1]
    wave = benches.pin_wave(levels, both_limits=True)
    for cycle, level in enumerate(levels[1:], start=1):
        edge = benches.rising_ns(cycle)
        assert level_at(wave, edge - benches.SETUP_NS - 5) == 1 - level
        assert level_at(wave, edge - 100) == 1 - level


def test_single_change_pin_moves_right_after_the_edge():
    wave = benches.pin_wave([1, 0, 0, 1], both_limits=False)
    assert transitions(wave)[1:] == [(300.3, 1), (301.3, 0), (700.3, 0), (701.3, 1)]


def test_parameter_levels_are_scaled_to_the_logic_rail():
    wave = benches.pin_wave(["target_bit0", "target_bit0"], both_limits=False)
    assert wave == "pwl(0n {vddl*(target_bit0)})"


# PATTERN

def pattern_accesses():
    return [access for part in benches.pattern().parts for access in part]


def test_pattern_covers_every_row_and_column_with_both_data():
    accesses = pattern_accesses()
    writes = [access for access in accesses if access.operation == "write"]
    reads = [access for access in accesses if access.operation == "read"]
    assert len(accesses) == 128 and len(writes) == 64 and len(reads) == 64
    assert {access.row for access in writes} == set(range(16))
    assert {access.column for access in writes} == set(range(16))
    addresses = {(access.row, access.column) for access in writes}
    assert len(addresses) == 32
    for address in addresses:
        assert {access.data for access in writes if (access.row, access.column) == address} == {0, 1}


def test_each_read_expects_the_last_data_written_there():
    for part in benches.pattern().parts:
        stored = {}
        for access in part:
            if access.operation == "write":
                stored[access.row, access.column] = access.data
            else:
                assert access.expect == stored[access.row, access.column]


def test_each_part_checks_sixteen_reads_whose_data_alternates():
    parts = benches.pattern().parts
    assert len(parts) == 4
    for number, part in enumerate(parts, start=1):
        expected = [access.expect for access in part if access.expect is not None]
        assert len(expected) == 16
        assert all(first != second for first, second in zip(expected, expected[1:]))
        assert {access.row for access in part} == set(range(4 * number - 4, 4 * number))


def test_every_sense_group_moves_dout():
    """Each group's reads ask for both data one after the other, so a late decision shows in every group."""
    moved = set()
    for part in benches.pattern().parts:
        reads = [access for access in part if access.expect is not None]
        for before, after in zip(reads, reads[1:]):
            if before.column // 2 == after.column // 2 and before.expect != after.expect:
                moved.add(after.column // 2)
    assert moved == set(range(8))


def test_each_write_flips_its_preset_cell():
    bench = benches.pattern()
    for part in bench.parts:
        stored = dict(bench.preset)
        for access in part:
            if access.operation == "write":
                assert stored[access.row, access.column] != access.data
                stored[access.row, access.column] = access.data


def test_pattern_refuses_a_part_with_too_few_checks(monkeypatch):
    short = benches.pattern_part

    def dropping_a_read(number):
        accesses = short(number)
        accesses[-1] = benches.Access("idle")
        return accesses

    monkeypatch.setattr(benches, "pattern_part", dropping_a_read)
    with pytest.raises(ValueError, match="fewer than 16"):
        benches.pattern()


def test_pattern_deck_selects_sources_and_checks_by_part():
    deck = benches.deck(benches.pattern())
    assert deck.count(".if (part == 1)") == 2 and deck.count(".elseif (part == 4)") == 2
    assert deck.count(".endif") == 2
    assert deck.count("\nvrow0 ") == 4 and deck.count(".meas tran errors ") == 4
    assert "\nvclk " in deck.split(".if (part == 1)")[0]


def test_cellfail_column_pins_rebuild_the_column():
    sources = benches.cellfail().pin_sources
    for column in range(16):
        bits = []
        for i in range(4):
            expression = sources[f"COL{i}"].split("* ", 1)[1].replace("v(ready)", "1").replace("v(pick)", str(column))
            bits.append(eval(expression.replace("floor", "__import__('math').floor")))
        assert sum(bit << i for i, bit in enumerate(bits)) == column


def test_cellfail_writes_the_opposite_of_the_stored_bit():
    source = benches.cellfail().pin_sources["DIN"]
    for column in range(16):
        expression = source.split("* ", 1)[1].replace("v(ready)", "1").replace("v(pick)", str(column))
        expression = expression.replace("floor", "__import__('math').floor")
        assert eval(expression) == 1 - column % 2


# MEASUREMENTS IN NGSPICE

def run_ngspice(tmp_path, lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["measurement test", ".param vdd=0.55 vddl=1.2"] + lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}


def clock_source():
    half = benches.PERIOD_NS / 2
    return [f"vclk clk 0 pulse(0 {{vddl}} {half - 0.5:g}n 1n 1n {half - 1:g}n {benches.PERIOD_NS}n)", "rclk clk 0 1meg"]


def read_measures():
    return [line for line in benches.read_bench().measures if "access_ns" in line or "rise_" in line or "fall_" in line]


def test_mismatch_read_launches_each_input_a_cycle_ahead():
    """Every pin of the mismatch read holds its access's value from just after the edge before to past its own."""
    bench = benches.read_mismatch()
    for pin in benches.PINS:
        levels = [access.pins()[pin] for access in bench.accesses]
        wave = benches.pin_wave(levels, bench.both_limits, bench.reset_cycles)
        for cycle, level in enumerate(levels):
            edge = benches.rising_ns(cycle, bench.reset_cycles)
            launched = benches.rising_ns(cycle - 1, bench.reset_cycles) + benches.HOLD_NS + benches.EDGE_NS if cycle else 0
            assert all(level_at(wave, time) == level for time in (launched, edge - 100, edge + benches.HOLD_NS))
    assert bench.measures == benches.read_bench().measures


@pytest.mark.parametrize("rise_delay, fall_delay", [(37, 21), (21, 37)])
def test_access_time_is_the_slower_of_both_dout_edges(tmp_path, rise_delay, fall_delay):
    reset = benches.read_bench().reset_cycles
    rise_at, fall_at = benches.rising_ns(1, reset) + rise_delay, benches.rising_ns(2, reset) + fall_delay
    dout = f"vdout dout 0 pwl(0 0 {rise_at - 0.5:g}n 0 {rise_at + 0.5:g}n {{vddl}} {fall_at - 0.5:g}n {{vddl}} {fall_at + 0.5:g}n 0)"
    stop = benches.rising_ns(3, reset)
    figures = run_ngspice(tmp_path, clock_source() + [dout, "rdout dout 0 1meg", f".tran 0.1n {stop:g}n"] + read_measures())
    assert figures["access_ns"] == pytest.approx(37, abs=0.2)


def test_dout_checks_count_each_wrong_read(tmp_path):
    accesses = [benches.Access("read", expect=1), benches.Access("read", expect=0), benches.Access("read", expect=1)]
    # DOUT shows 1, then 1 (wrong), then 0 (wrong).
    turn = benches.rising_ns(2) + 30
    dout = f"vdout dout 0 pwl(0 {{vddl}} {turn:g}n {{vddl}} {turn + 1:g}n 0)"
    stop = benches.rising_ns(4)
    figures = run_ngspice(tmp_path, [dout, "rdout dout 0 1meg", f".tran 1n {stop:g}n"] + benches.dout_checks(accesses))
    assert figures["errors"] == 2


def test_dout_check_fails_without_dout(tmp_path):
    accesses = [benches.Access("read", expect=1)]
    deck = tmp_path / "deck.sp"
    lines = ["measurement test", ".param vdd=0.55 vddl=1.2", "vother other 0 1", "rother other 0 1k", ".tran 1n 600n"]
    deck.write_text("\n".join(lines + benches.dout_checks(accesses) + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert "errors" not in dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)) or result.returncode != 0


def test_powerup_counts_code_00_reads_apart(tmp_path):
    bench = benches.powerup()
    # DOUT gives every read its data except the code 00 reads, which all give the opposite.
    points, level = [(0, 0)], 0
    for cycle, access in enumerate(bench.accesses):
        if access.expect is None:
            continue
        wanted = access.expect ^ (access.code == 0b00)
        at = benches.rising_ns(cycle) + 50
        points += [(at, level), (at + 1, wanted)]
        level = wanted
    dout = "vdout dout 0 " + benches.pwl([(time, "{vddl}" if value else "0") for time, value in points])
    lines = [dout, "rdout dout 0 1meg", f".tran 1n {bench.stop_ns:g}n"] + bench.measures
    figures = run_ngspice(tmp_path, lines)
    assert figures["errors"] == 0
    assert figures["code00_errors"] == sum(access.code == 0b00 for access in bench.accesses if access.expect is not None)
    assert figures["code00_errors"] > 0


@pytest.mark.parametrize("column, written", [(3, 0), (4, 1), (15, 0), (0, 1)])
def test_cellfail_written_data_is_exact(tmp_path, column, written):
    lines = [line for line in benches.cellfail().measures if " column " in line or " written " in line]
    figures = run_ngspice(tmp_path, [f"vpick pick 0 {column}", "rpick pick 0 1k", ".tran 1n 10n"] + lines)
    assert figures["column"] == column
    assert figures["written"] == written



# DOUT BETWEEN READS AND THE STANDBY WINDOWS

def test_workload_checks_dout_after_each_write_that_follows_a_read():
    accesses = benches.workload().accesses
    last_read = None
    for access in accesses:
        if access.operation == "write":
            assert access.expect == last_read
        else:
            last_read = access.expect
    assert sum(access.expect is not None for access in accesses) == 15


def test_standby_checks_dout_in_every_idle_cycle_and_at_its_end():
    bench = benches.standby()
    assert all(access.expect == 1 for access in bench.accesses[1:])
    assert f".meas tran dout_end find v(dout) at={bench.stop_ns - 1:g}n" in bench.measures


def deck_wave(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    return line.split(" 0 ", 1)[1]


def test_standby_states_hold_their_pins_through_both_windows():
    start = benches.standby().stop_ns - 2 * benches.STANDBY_WINDOW_NS
    clock_high = benches.deck(benches.standby(clock_high=True))
    assert level_at(deck_wave(clock_high, "vclk"), start) == 1
    pins_high = benches.deck(benches.standby(pins_high=True))
    assert level_at(deck_wave(pins_high, "vclk"), start) == 0
    for pin in benches.PINS:
        wave = deck_wave(pins_high, f"v{pin.lower()}")
        high = pin.startswith(("ROW", "COL", "DIN")) or pin == "BOOST1"
        assert level_at(wave, start) == int(high), pin
        assert transitions(wave)[-1][0] < start


def standby_figures(tmp_path, vdd_load, dout):
    bench = benches.standby()
    lines = ["vvdd vdd 0 {vdd}", f"ivdd vdd 0 {vdd_load}", "vvddl vddl 0 {vddl}", "ivddl vddl 0 dc 100n",
             f"vdout dout 0 {dout}", "rdout dout 0 1meg", f".tran 1n {bench.stop_ns:g}n"]
    return run_ngspice(tmp_path, lines + bench.measures)


def test_standby_takes_the_leakage_where_both_windows_agree(tmp_path):
    figures = standby_figures(tmp_path, "dc 512n", "{vddl}")
    assert figures["errors"] == 0 and figures["settled"] == 1
    assert figures["leakage_na_per_bit"] == pytest.approx(2, rel=1e-3)


def test_standby_fails_its_figure_while_the_current_still_moves(tmp_path):
    stop = benches.standby().stop_ns
    figures = standby_figures(tmp_path, f"pwl(0 400n {stop:g}n 512n)", "{vddl}")
    assert figures["settled"] == 0
    assert figures["leakage_na_per_bit"] == benches.STANDBY_FAILED_NA


def test_standby_fails_its_figure_when_dout_is_lost(tmp_path):
    stop = benches.standby().stop_ns
    figures = standby_figures(tmp_path, "dc 512n", f"pwl(0 {{vddl}} {stop - 20:g}n {{vddl}} {stop - 19:g}n 0)")
    assert figures["errors"] == 1
    assert figures["leakage_na_per_bit"] == benches.STANDBY_FAILED_NA


# LEAN CELL-FAILURE DECK

def test_cellfail_keeps_every_block_the_row_sees():
    deck = benches.deck(benches.cellfail())
    for instance in ["xsequencer", "xdecoder", "xvboost_wires", "xbooster", "xcore", "xreplica", "xdone_shift",
                     "xwrite_hold", "xcolumns", "xcolumns_wires", "xdin", "xcode0", "xcode1"] + [f"xcol{i}" for i in range(4)]:
        assert f"\n{instance} " in deck
    assert "\nxdown_fire FIRE FIRE_N " in deck and "\nxopen OPEN_N OPEN_V " in deck


def test_cellfail_ties_the_dropped_latches_to_row_zero():
    deck = benches.deck(benches.cellfail())
    for instance in [f"xrow{i}" for i in range(4)] + ["xdout_shift", "xdout_driver", "xload"]:
        assert f"\n{instance} " not in deck
    assert "\nxdecoder VSS VDD VSS VDD VSS VDD VSS VDD WLE_N WL0 " in deck
    assert "\nxbooster DWL FIRE_N B0 B1 VBOOST " in deck
    assert "\nvrow0 " not in deck and "\nvboost1 " in deck and "\nbcol0 " in deck


def test_trimming_refuses_an_instance_that_is_not_there():
    with pytest.raises(ValueError, match="xnothing"):
        benches.trimmed("xrow0 ROW0 A0 VDD VSS input_latch\n", ["xnothing"], {})
    with pytest.raises(ValueError, match="A7"):
        benches.trimmed("xrow0 ROW0 A0 VDD VSS input_latch\n", [], {"A7": "VSS"})


# READ BUDGET STEPS

READ_EVENTS = ["enable", "wordline_down", "fire", "replica", "done", "sense", "decision", "output", "dout"]


def crossing_wave(node, level, crossings, vdd):
    """A source on node that starts at its first crossing's far side and crosses level at each (time, direction)."""
    low, high = 0, vdd
    first = crossings[0][1]
    points = [(0, low if first == "rise" else high)]
    for time, direction in crossings:
        start, stop = (low, high) if direction == "rise" else (high, low)
        begin = time - (level - start) / (stop - start)
        points += [(begin, start), (begin + 1, stop)]
    wave = " ".join(f"{time:g}n {value:g}" for time, value in points)
    name = node.replace(".", "_")
    return [f"v{name} {node} 0 pwl({wave})", f"r{name} {node} 0 1meg"]


@pytest.mark.parametrize("slower", ["one", "zero"])
def test_budget_steps_follow_the_slower_read(tmp_path, slower):
    vdd, vddl = 0.55, 1.2
    # Each read's events in ns after its CLK edge, unequal between the reads, and the slower read's larger.
    fast = [2.0, 9.0, 12.0, 30.0, 32.0, 36.0, 42.0, 44.0, 47.0]
    slow = [3.0, 13.0, 17.0, 40.0, 43.0, 48.0, 55.0, 58.0, 63.0]
    times = {"one": slow if slower == "one" else fast, "zero": slow if slower == "zero" else fast}
    reset = benches.read_bench().reset_cycles
    edge = {"one": benches.rising_ns(1, reset), "zero": benches.rising_ns(2, reset)}
    at = {label: dict(zip(READ_EVENTS, (edge[label] + t for t in times[label]))) for label in edge}
    # Nodes of both reads, and the nodes of each read's own row and sense group.
    both = [("xdut.wle_n", vdd / 2, "enable", "fall"), ("xdut.xbooster.fire", vdd / 2, "fire", "rise"),
            ("xdut.done_v", vdd / 2, "replica", "rise"), ("xdut.done", vddl / 2, "done", "rise")]
    lines = []
    for node, level, event, direction in both:
        back = "rise" if direction == "fall" else "fall"
        crossings = [(at["one"][event], direction), (at["one"][event] + 70, back), (at["zero"][event], direction)]
        lines += crossing_wave(node, level, crossings, vddl if node == "xdut.done" else vdd)
    lines += crossing_wave("xdut.dout_v", vdd / 2, [(at["one"]["output"], "rise"), (at["zero"]["output"], "fall")], vdd)
    lines += crossing_wave("dout", vddl / 2, [(at["one"]["dout"], "rise"), (at["zero"]["dout"], "fall")], vddl)
    own = {"one": ("xdut.wl15", "xdut.xcolumns.sae7", "xdut.xcolumns.set_n7"),
           "zero": ("xdut.wl0", "xdut.xcolumns.sae0", "xdut.xcolumns.reset_n0")}
    for label, (row, sense, decision) in own.items():
        lines += crossing_wave(row, 0.1 * vdd, [(at[label]["wordline_down"], "fall")], vdd)
        lines += crossing_wave(sense, vdd / 2, [(at[label]["sense"], "rise")], vdd)
        lines += crossing_wave(decision, vdd / 2, [(at[label]["decision"], "fall")], vdd)
    names = ("rise_", "fall_", "access_ns", "timed_one", "enable_", "wordline_down_", "fire_", "replica_", "done_",
             "sense_one", "sense_zero", "decision_", "output_") + tuple(figure for figure, _ in benches.READ_STEPS)
    measures = [line for line in benches.read_bench().measures if line.split()[2].startswith(names)]
    stop = benches.rising_ns(3, reset)
    figures = run_ngspice(tmp_path, clock_source() + lines + [f".tran 0.05n {stop:g}n 0 0.05n"] + measures)
    assert figures["access_ns"] == pytest.approx(slow[-1], abs=0.1)
    expected = [later - earlier for earlier, later in zip([0.0] + slow, slow)]
    steps = [figures[figure] for figure, _ in benches.READ_STEPS]
    assert steps == pytest.approx(expected, abs=0.1)
    assert sum(steps) == pytest.approx(figures["access_ns"], abs=0.01)


def test_budget_steps_fail_without_their_nodes(tmp_path):
    """DOUT never moves and no node of the macro is there, so the first step has no number."""
    names = ("rise_", "fall_", "enable_", "timed_one", "clk_to_wle_ns")
    measures = [line for line in benches.read_bench().measures if line.split()[2].startswith(names)]
    deck = tmp_path / "deck.sp"
    lines = ["measurement test", ".param vdd=0.55 vddl=1.2"] + clock_source() + ["vdout dout 0 0", ".tran 1n 800n"]
    deck.write_text("\n".join(lines + measures + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    assert result.returncode != 0 or not re.fullmatch(r"[-+0-9.eE]+", printed.get("clk_to_wle_ns", "failed"))


@pytest.mark.parametrize("column, bl, blb, expected_mv", [(4, 0.55, 0.42, 130), (5, 0.55, 0.42, -130),
                                                          (11, 0.40, 0.55, 150), (0, 0.45, 0.55, -100)])
def test_cellfail_read_split_is_the_chosen_pair_at_its_sense_enable(tmp_path, column, bl, blb, expected_mv):
    """Column 4 is written with 1 and column 11 with 0, so a split towards the written data is positive. Every
    other pair splits the wrong way by 300 mV, and another group's SAE rises first, which the measure must ignore."""
    bench = benches.cellfail()
    read_edge = benches.rising_ns(1, bench.reset_cycles)
    sense_at = read_edge + 50
    lines = [f"vpick pick 0 {column}", "rpick pick 0 1k"]
    for other in range(benches.COLUMNS):
        high, low = (bl, blb) if other == column else (0.25, 0.55) if other % 2 else (0.55, 0.25)
        lines += [f"vbl{other} xdut.bl{other} 0 {high}", f"vblb{other} xdut.blb{other} 0 {low}"]
    group = column // 2
    for other in range(benches.COLUMNS // 2):
        rise = sense_at if other == group else read_edge - 60
        fall = rise + 20 if other != group else rise + 40
        lines += [f"vsae{other} xdut.xcolumns.sae{other} 0 pwl(0 0 {rise - 0.5:g}n 0 {rise + 0.5:g}n 0.55 "
                  f"{fall:g}n 0.55 {fall + 1:g}n 0)"]
    names = (" column ", " written ", " read_split ", " read_split_mv ")
    measures = [line for line in bench.measures if line.startswith(".meas") and any(name in line for name in names)]
    sources = [line for line in bench.measures if line.startswith(("bsense_any", "bread_split"))]
    continued = bench.measures[bench.measures.index(sources[1]) + 1:]
    sources[2:] = [line for line in continued if line.startswith("+")][:benches.COLUMNS]
    figures = run_ngspice(tmp_path, lines + sources + [f".tran 0.5n {read_edge + 100:g}n"] + measures)
    assert figures["read_split_mv"] == pytest.approx(expected_mv, abs=0.5)


# RECORD

def test_record_writes_and_reads_every_address_with_both_data():
    parts = benches.record().parts
    assert len(parts) == 32
    reads = [(access.row, access.column, access.expect) for part in parts for access in part if access.expect is not None]
    assert len(reads) == 512
    assert set(reads) == {(row, column, data) for row in range(16) for column in range(16) for data in (0, 1)}


def test_record_parts_check_sixteen_alternating_reads_of_their_last_writes():
    bench = benches.record()
    for part in bench.parts:
        stored = dict(bench.preset)
        expected = []
        for access in part:
            if access.operation == "write":
                assert stored[access.row, access.column] != access.data
                stored[access.row, access.column] = access.data
            else:
                assert access.expect == stored[access.row, access.column]
                expected.append(access.expect)
        assert len(expected) == 16
        assert all(first != second for first, second in zip(expected, expected[1:]))


def test_record_deck_has_a_block_for_each_part():
    deck = benches.deck(benches.record())
    assert deck.count(".elseif (part == 32)") == 2 and deck.count(".meas tran errors ") == 32
