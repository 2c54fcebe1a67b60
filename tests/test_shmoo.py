import pytest

from scripts import shmoo

SPECS = {
    "pattern_typical": {"figure": "pattern.errors", "max": 0},
    "bitline_differential": {"figure": "read.bitline_differential_mv", "min": 100},
    "sense_after_replica": {"figure": "read.sense_after_replica_ns", "min": 0},
    "active_power": {"figure": "workload.power_uw", "max": 5},
}


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))
    return path


def test_points_pass_where_every_row_meets_its_limit(tmp_path):
    path = values(tmp_path, [
        ("pattern_typical", "tt vdd=0.55", 0),
        ("bitline_differential", "tt vdd=0.55", 183.6),
        ("bitline_differential", "tt vdd=0.75", 99.0),
        ("sense_after_replica", "tt vdd=0.75", 0.76),
        ("bitline_differential", "ss_cold vdd=0.55", 144.7),
        ("bitline_differential", "tt vdd=0.55 vddl=1.08", 20.0),
        ("cell_failures", "tt vdd=0.55", 3),
        ("active_power", "tt vdd=0.6", 4.5),
    ])
    points = shmoo.transistor_points(path, SPECS)
    assert set(points) == {0.55, 0.75}
    assert points[0.55][0] is True
    assert points[0.75][0] is False
    assert any("missed" in d for d in points[0.75][1])


def test_a_failed_pattern_fails_the_point(tmp_path):
    path = values(tmp_path, [("bitline_differential", "tt vdd=0.55", 183.6), ("pattern_typical", "tt vdd=0.55", 2)])
    assert shmoo.transistor_points(path, SPECS)[0.55][0] is False


def test_garbled_values_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\nx;1\n")
    with pytest.raises(ValueError):
        shmoo.transistor_points(path, SPECS)


class Flat:
    def __init__(self, access, rate):
        self.access, self.rate = access, rate

    def access_ns(self, v, vddl, code):
        return self.access

    def read_failure_rate(self, v, code):
        return self.rate

    def write_failure_rate(self, v, code):
        return 0.0


def test_grid_marks_each_point_with_its_source():
    rows = shmoo.grid(Flat(50.0, 1e-9), 1.2, {0.55: (False, ["pattern_typical 2 missed"])})
    measured = [r for r in rows if r["source"] == "transistor"]
    assert [(r["vdd"], r["code"], r["passes"]) for r in measured] == [(0.55, "10", 0)]
    assert all(r["passes"] == 1 for r in rows if r["source"] == "model")
    assert all(r["passes"] == 0 for r in shmoo.grid(Flat(150.0, 1e-9), 1.2, {}))
    assert all(r["passes"] == 0 for r in shmoo.grid(Flat(50.0, 1e-3), 1.2, {}))
