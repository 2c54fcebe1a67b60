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
