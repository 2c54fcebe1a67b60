import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import record  # noqa: E402

CASES = ROOT / "tests/cases/record"


def part_log(tmp_path, name):
    # signoff sim names a folder after the parameter as --at wrote it.
    folder = tmp_path / "spec/record/tt_part_2.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / name).read_text())
    return record.part_folder(tmp_path, 2)


def test_a_part_that_ended_gives_each_read_its_dout_and_result(tmp_path):
    rows = record.part_results(part_log(tmp_path, "ended.log"), 2)
    assert len(rows) == 16
    assert [row["result"] for row in rows].count("fail") == 1
    failed = next(row for row in rows if row["result"] == "fail")
    assert (failed["cycle"], failed["row"], failed["column"], failed["data"]) == (9, 0, 9, 1)


def test_a_part_that_stopped_marks_every_read_with_the_time_of_the_stop(tmp_path):
    rows = record.part_results(part_log(tmp_path, "stopped.log"), 2)
    assert len(rows) == 16
    assert all(row["result"] == "stopped at 2.346 us" for row in rows)


def test_a_log_with_neither_errors_nor_a_stop_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="neither"):
        record.part_results(part_log(tmp_path, "truncated.log"), 2)


class Model:
    """Figures of a fitted model, which take the code by its name."""

    def access_ns(self, vdd, vddl, code):
        assert code in record.sram.CODES
        return 40.0

    def read_failure_rate(self, vdd, code):
        assert code in record.sram.CODES
        return 1e-9

    def write_failure_rate(self, vdd, code):
        return 1e-8


def test_the_model_gives_every_address_both_data():
    rows = record.model_rows("tt", Model(), {"vdd": 0.55, "vddl": 1.2})
    assert len(rows) == 512
    assert {(row["row"], row["column"], row["data"]) for row in rows} == {
        (r, c, d) for r in range(16) for c in range(16) for d in (0, 1)}
    assert all(row["passes"] == 1 and row["access_ns"] == 40.0 for row in rows)
