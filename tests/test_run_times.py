import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def write_run(root, bench, run, *times, stopped=False, name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"Total analysis time (seconds) = {seconds}" for seconds in times]
    if stopped:
        lines.insert(0, "doAnalyses: TRAN:  Timestep too small; time = 3.3e-07, timestep = 1.25e-20: trouble with node")
    (folder / name).write_text("\n".join(["Note: no compatibility mode selected"] + lines + [""]))
    return folder


@pytest.mark.parametrize("order", [(120.0, 600.0), (600.0, 120.0)])
def test_table_gives_each_bench_its_runs_and_extremes(tmp_path, order):
    for index, seconds in enumerate(order):
        write_run(tmp_path, "read", f"tt_{index}", seconds)
    write_run(tmp_path, "boost", "tt", 30)
    benches = run_times.bench_runs(tmp_path)
    text, total = run_times.table(benches)
    assert total == pytest.approx(750)
    assert "| read | 2 | 6.0 | 2.0 to 10.0 | 12.0 | 0 |" in text
    assert "| boost | 1 | 0.5 | 0.5 to 0.5 | 0.5 | 0 |" in text
    assert text.index("| read") < text.index("| boost")


def test_command_bench_adds_the_time_of_each_deck(tmp_path):
    folder = write_run(tmp_path, "model", "tt", 40, name="cell_read.log")
    (folder / "read.log").write_text("Total analysis time (seconds) = 200\n")
    assert run_times.run_seconds(folder) == (240, False)


def test_a_stopped_run_is_counted(tmp_path):
    write_run(tmp_path, "pattern", "tt_part_1.0", 90, stopped=True)
    write_run(tmp_path, "pattern", "tt_part_2.0", 60)
    text, _ = run_times.table(run_times.bench_runs(tmp_path))
    assert "| pattern | 2 | 1.2 | 1.0 to 1.5 | 2.5 | 1 |" in text


def test_a_run_folder_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "read" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no log"):
        run_times.bench_runs(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no spec folder"):
        run_times.bench_runs(tmp_path)


def test_a_log_without_ngspice_time_says_so(tmp_path):
    folder = tmp_path / "spec" / "rtl" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("0 failures\n")
    text, total = run_times.table(run_times.bench_runs(tmp_path))
    assert "| rtl | 1 | no ngspice time |" in text and total == 0
