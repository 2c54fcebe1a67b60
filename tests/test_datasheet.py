import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def every_row(skip=()):
    """One passing line for each required row, so a test needs to write only the rows it checks."""
    lines = []
    for row in datasheet.ROWS:
        if row.required and row.name not in skip:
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
    entries = datasheet.read_values(write(tmp_path, every_row(skip=checked) + text))
    found = datasheet.worst(entries)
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
    found = datasheet.worst(datasheet.read_values(write(tmp_path, every_row(skip=["boost_level"]) + text)))
    assert found["boost_level"]["value"] == -140


def test_missing_row_fails(tmp_path):
    entries = datasheet.read_values(write(tmp_path, every_row(skip=["standby_leakage"])))
    with pytest.raises(ValueError, match="standby_leakage"):
        datasheet.worst(entries)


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
    table = datasheet.summary_table(datasheet.read_values(write(tmp_path, text)), "test run")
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
