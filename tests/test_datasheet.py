import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def every_row(skip=()):
    """One passing line for each row, so a test needs to write only the rows it checks."""
    lines = []
    for row in datasheet.ROWS:
        if row.name not in skip:
            value = row.low if row.low is not None else row.high
            lines.append(f"{row.name},tt,{value},{row.unit},schematic\n")
    return "".join(lines)


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_per_row(tmp_path, order):
    checked = {
        "read_access": ["ss_cold vdd=0.55 vddl=1.08,70.3877,ns", "ss_cold vdd=0.55 vddl=1.32,70.4842,ns"],
        "boost_level": ["tt vdd=0.55,-85.99,mV", "ss_cold vdd=0.75,-122.77,mV", "ff_hot vdd=0.55,-68.47,mV"],
        "bitline_differential": ["ss_cold vdd=0.55,144.66,mV", "ff_hot vdd=0.75,363.17,mV"],
        "cell_failures": ["fs_hot vdd=0.55 sample 1,0.0,", "fs_hot vdd=0.55 sample 110,2.0,"],
    }
    text = "".join(f"{name},{line},schematic\n"
                   for name, lines in checked.items() for line in lines[::order])
    entries = datasheet.read_values(write(tmp_path, every_row(skip=[*checked, "pattern_typical"]) + text))
    found = datasheet.worst(entries, [("sonboost", "pattern_typical", "the transient stops")])
    assert found["read_access"]["value"] == 70.4842
    assert found["read_access"]["vddl"] == 1.32
    assert found["boost_level"]["value"] == -68.47
    assert found["boost_level"]["corner"] == "ff_hot"
    assert found["bitline_differential"]["value"] == 144.66
    assert found["cell_failures"]["sample"] == 110
    assert datasheet.failing_samples(entries, datasheet.BY_NAME["cell_failures"]) == [110]
    assert found["pattern_typical"] is None


def test_window_picks_the_nearer_end(tmp_path):
    text = "boost_level,tt vdd=0.75,-140,mV,schematic\nboost_level,tt vdd=0.55,-65,mV,schematic\n"
    found = datasheet.worst(datasheet.read_values(write(tmp_path, every_row(skip=["boost_level"]) + text)), [])
    assert found["boost_level"]["value"] == -140


# PENDING ROWS
PENDING = """sonboost:spec:read_access            no figure at ss_cold with VDDL at 1.32 V, where the read stopped
sonboost:spec:pattern_*              the transient stops with "timestep too small"
array:spec:array_leakage             the core's leakage bench has not run
sonboost:faults:sae_not_gated        the fault can catch nothing yet
model                                the sweeps exist for tt and ss_cold only
"""


def test_pending_list_gives_spec_rows_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    pending = datasheet.read_pending(path)
    assert [(c, r) for c, r, _ in pending] == [("sonboost", "read_access"), ("sonboost", "pattern_*"),
                                               ("array", "array_leakage")]
    assert datasheet.pending_reason(pending, datasheet.BY_NAME["pattern_corners"]).startswith("the transient")
    assert datasheet.pending_reason(pending, datasheet.BY_NAME["standby_leakage"]) is None


def test_pending_key_of_another_configuration_does_not_count(tmp_path):
    path = tmp_path / "pending"
    path.write_text("array:spec:read_access  a reason\n")
    assert datasheet.pending_reason(datasheet.read_pending(path), datasheet.BY_NAME["read_access"]) is None


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING + "sonboost:spec:boost_level\n")
    with pytest.raises(ValueError, match="pending:6"):
        datasheet.read_pending(path)


def test_project_pending_list_reads():
    for configuration, name, reason in datasheet.read_pending():
        assert configuration and name and reason


def test_row_with_a_figure_keeps_its_status(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    text = every_row(skip=["read_access"]) + "read_access,ss_cold vdd=0.55 vddl=1.08,70.7,ns,layout\n"
    table = datasheet.summary_table(datasheet.read_values(write(tmp_path, text)), "test run",
                                    datasheet.read_pending(path))
    block = table.split("``read_access``")[1].split("* -")[0]
    assert "70.7 ns" in block
    assert "missed" in block
    assert "open" not in block


def test_pending_row_without_a_figure_is_open(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    entries = datasheet.read_values(write(tmp_path, every_row(skip=["read_access", "pattern_corners"])))
    pending = datasheet.read_pending(path)
    assert datasheet.worst(entries, pending)["read_access"] is None
    table = datasheet.summary_table(entries, "test run", pending)
    block = table.split("``read_access``")[1].split("* -")[0]
    assert "no figure" in block
    assert "open: no figure at ss_cold with VDDL at 1.32 V, where the read stopped" in block
    block = table.split("``pattern_corners``")[1].split("* -")[0]
    assert 'open: the transient stops with "timestep too small"' in block


def test_row_without_a_figure_and_not_pending_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    entries = datasheet.read_values(write(tmp_path, every_row(skip=["read_access", "standby_leakage"])))
    with pytest.raises(ValueError, match="row standby_leakage has no figure"):
        datasheet.worst(entries, datasheet.read_pending(path))
    with pytest.raises(ValueError, match="standby_leakage"):
        datasheet.summary_table(entries, "test run", datasheet.read_pending(path))


@pytest.mark.parametrize("line", [
    "boost_level,tt vdd=0.55,-85.9\n",
    "boost_level,tt vdd=0.55,minus 85,mV,schematic\n",
    "boost_level,tt vdd=0.55,nan,mV,schematic\n",
    "boost_level,tt vdd=0.55,-85.9,mV,schematic,extra\n",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError, match="values.csv:"):
        datasheet.read_values(write(tmp_path, every_row() + line))


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(every_row())
    with pytest.raises(ValueError, match="not a values file"):
        datasheet.read_values(path)


def test_summary_marks_missed_rows(tmp_path):
    text = every_row(skip=["standby_leakage"]) + "standby_leakage,ff_hot,3.92194,nA,schematic\n"
    table = datasheet.summary_table(datasheet.read_values(write(tmp_path, text)), "test run", [])
    block = table.split("``standby_leakage``")[1].split("* -")[0]
    assert "3.92 nA" in block
    assert "missed" in block
    assert "test run" in table.splitlines()[0]


def test_sections_are_replaced_between_markers():
    text = "Before\n\n.. BEGIN GENERATED summary\nold\n.. END GENERATED summary\n\nAfter\n"
    result = datasheet.replace_section(text, "summary", "new table")
    assert "old" not in result
    assert "new table" in result
    assert result.startswith("Before") and result.endswith("After\n")
    with pytest.raises(ValueError):
        datasheet.replace_section(text, "corners", "x")


def test_standby_state_takes_vddl_from_the_same_run(tmp_path):
    log = tmp_path / "standby/ff_hot/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("measured_na_per_bit = 2.7\nvddl_standby_na = 151.46\n")
    assert datasheet.standby_state(tmp_path).endswith("VDDL draws 151.5 nA beside it.")
    with pytest.raises(ValueError, match="vddl_standby_na"):
        datasheet.standby_state(tmp_path / "elsewhere")


def test_summary_gives_each_row_its_notes(tmp_path):
    text = every_row()
    entries = datasheet.read_values(write(tmp_path, text))
    table = datasheet.summary_table(entries, "test run", [], {"standby_leakage": "idle state"})
    standby = table.split("``standby_leakage``")[1].split("* -")[0]
    offset = table.split("``sense_offset_sigma``")[1].split("* -")[0]
    assert "idle state" in standby and "the only corner run" in offset
