import pytest

from scripts import sweeps


def header(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    return tmp_path


def test_conditions_read_from_the_header(tmp_path):
    folder = header(tmp_path, "* ss_cold\n.param vdd=0.55\n.param vddl=1.08\n.temp 0\n")
    assert sweeps.run_conditions(folder) == {"vdd": 0.55, "vddl": 1.08, "temp": 0.0}


def test_header_without_supply_refused(tmp_path):
    folder = header(tmp_path, "* tt\n.param vddl=1.2\n.temp 27\n")
    with pytest.raises(ValueError):
        sweeps.run_conditions(folder)


def test_run_found_at_the_corner_supply_before_others(tmp_path):
    for name in ("tt_vdd_0.6", "tt", "ss_cold"):
        folder = tmp_path / "spec/model" / name
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("")
        (folder / "gates.log").write_text("")
    assert sweeps.find_run([tmp_path], "tt").name == "tt"
    (tmp_path / "spec/model/tt/gates.log").unlink()
    assert sweeps.find_run([tmp_path], "tt").name == "tt_vdd_0.6"
    assert sweeps.find_run([tmp_path], "ff_hot") is None


class Steps:
    def access_ns(self, v, vddl, code):
        return 10.0 / v

    def read_failure_rate(self, v, code):
        return 1e-3 if code == "11" else 0.0

    def write_failure_rate(self, v, code):
        return 1e-3 if code == "00" else 1e-9


def test_sweep_covers_supplies_and_codes():
    rows = sweeps.sweep(Steps(), "tt", 1.2)
    assert len(rows) == len(sweeps.SUPPLIES) * 4
    assert rows[0]["vdd"] == 0.40 and sweeps.SUPPLIES[-1] == 0.75
    passing = {r["code"] for r in rows if r["passes"]}
    assert passing == {"01", "10"}
    assert rows[0]["access_ns"] == pytest.approx(25.0)
