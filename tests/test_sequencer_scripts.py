import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rtl_bench  # noqa: E402
import sequencer_flow  # noqa: E402

SOURCE = ROOT / "rtl/sequencer.sv"
BENCH = ROOT / "tests/rtl/sequencer_bench.sv"
RESET = ROOT / "tests/rtl/sequencer_reset.sv"


def mutant(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def figures(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE)}


# TESTBENCH

def test_clean_sequencer_passes_both_tests(tmp_path, capsys):
    rtl_bench.simulate(tmp_path, "", [SOURCE], BENCH, "failures")
    rtl_bench.simulate(tmp_path, "", [SOURCE], RESET, "reset_unknowns")
    printed = figures(capsys.readouterr().out)
    assert printed["failures"] == 0
    assert printed["reset_unknowns"] == 0
    assert printed["checks"] > 100000


def test_wordline_held_past_done_is_counted(tmp_path, capsys):
    source = mutant(tmp_path, "assign WLE    = active & !DONE;", "assign WLE    = active;")
    rtl_bench.simulate(tmp_path, "", [source], BENCH, "failures")
    assert figures(capsys.readouterr().out)["failures"] > 100


def test_write_taken_as_read_is_counted(tmp_path, capsys):
    source = mutant(tmp_path, "write_held  = WR & !RD;", "write_held  = WR;")
    rtl_bench.simulate(tmp_path, "", [source], BENCH, "failures")
    assert figures(capsys.readouterr().out)["failures"] > 100


def test_latch_without_reset_leaves_unknowns(tmp_path, capsys):
    source = mutant(tmp_path, "if (!RST_N) begin", "if (1'b0) begin")
    rtl_bench.simulate(tmp_path, "", [source], RESET, "reset_unknowns")
    assert figures(capsys.readouterr().out)["reset_unknowns"] > 0


def test_bench_without_its_figure_fails(tmp_path):
    bench = tmp_path / "silent_bench.sv"
    bench.write_text("module silent_bench;\n  initial $display(\"failures: none\");\nendmodule\n")
    with pytest.raises(SystemExit):
        rtl_bench.simulate(tmp_path, "", [SOURCE], bench, "failures")


def test_broken_source_fails(tmp_path):
    source = mutant(tmp_path, "assign FIRE   = active;", "assign FIRE   = active")
    with pytest.raises(SystemExit):
        rtl_bench.simulate(tmp_path, "", [source], BENCH, "failures")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        rtl_bench.simulate(tmp_path, "netlist_", [tmp_path / "sequencer.v"], BENCH, "failures")


# FLOW FIGURES

def test_flow_figure_reads_negative_slack():
    assert sequencer_flow.figure("setup_slack_ns = -0.125\n", "setup_slack_ns", "slow") == -0.125


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n", "setup_slack_ns = nan\n"])
def test_flow_figure_missing_twice_or_garbled_fails(text):
    with pytest.raises(SystemExit):
        sequencer_flow.figure(text, "setup_slack_ns", "slow")
