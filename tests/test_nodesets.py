import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_benches as benches  # noqa: E402
import nodesets  # noqa: E402

RUN_DECK = """* run at tt
.param vdd=0.55
.param vddl=1.2
.include cells.spice
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
.subckt half a b
vinner inner 0 0.1
r1 a b 1k
.ends
r1 vdd a 1k
r2 a 0 1k
r3 vdd b 1k
r4 b vddl 1k
r5 vddl c 1k
r6 c 0 RBOTTOM
.ic v(d)=0
r7 d 0 1k
.tran 1n 10n
.save v(a)
.meas tran level find v(a)
+ at=5n
.control
run
.endc
.end
"""


def run_folder(root, name, bottom="3k"):
    folder = root / "spec" / "bench" / name
    folder.mkdir(parents=True)
    (root / "spice").mkdir(exist_ok=True)
    (folder / "run.sp").write_text(RUN_DECK.replace("RBOTTOM", bottom))
    (folder / "cells.spice").write_text("")
    return folder


# OPERATING DECK

def test_operating_deck_sets_the_rails_and_keeps_only_the_operating_point():
    text = nodesets.operating_deck(RUN_DECK, 0.75, 1.32)
    assert ".param vdd=0.75" in text and ".param vddl=1.32" in text
    assert ".tran 10p 10p" in text
    for gone in (".meas", "+ at=5n", ".save", ".control", "run\n", ".endc"):
        assert gone not in text
    assert "r7 d 0 1k" in text


def test_preset_nodes_and_bench_sources_take_no_guess():
    held = nodesets.held_nodes(RUN_DECK)
    assert {"d", "vdd", "vddl"} <= held
    assert "inner" not in held and "a" not in held


# FIT

def test_each_node_is_fitted_to_the_rails(tmp_path):
    lines, split = nodesets.guesses([nodesets.points_of(run_folder(tmp_path, "tt"))])
    assert split == 0
    guesses = dict(line.split(" ", 1)[1].split("=", 1) for line in lines)
    assert guesses["v(a)"] == "{0.5*vdd}"
    assert guesses["v(b)"] == "{0.5*vdd + 0.5*vddl}"
    assert guesses["v(c)"] == "{0.75*vddl}"
    assert "v(d)" not in guesses and "v(vdd)" not in guesses


def test_a_node_that_differs_between_runs_takes_the_first_run(tmp_path):
    first, second = run_folder(tmp_path, "tt", "3k"), run_folder(tmp_path, "ff_hot", "1")
    lines, split = nodesets.guesses([nodesets.points_of(first), nodesets.points_of(second)])
    guesses = dict(line.split(" ", 1)[1].split("=", 1) for line in lines)
    assert split == 1
    assert guesses["v(c)"] == "{0.75*vddl}"


def test_a_run_that_ngspice_refuses_fails(tmp_path):
    folder = run_folder(tmp_path, "tt")
    (folder / "run.sp").write_text(RUN_DECK.replace("r7 d 0 1k", "r7 d 0 missing_model"))
    with pytest.raises(RuntimeError):
        nodesets.points_of(folder)


# DECKS

@pytest.mark.parametrize("make, name", [(benches.read_bench, "read"), (benches.read_mismatch, "read_mismatch"),
                                        (benches.cellfail, "cellfail")])
def test_decks_start_from_their_guesses(make, name):
    deck = benches.deck(make())
    guesses = (Path(__file__).resolve().parents[1] / "benches" / "nodesets" / f"{name}.sp").read_text()
    nodes = [line for line in guesses.splitlines() if line.startswith(".nodeset")]
    assert len(nodes) > 500
    assert all(node in deck for node in nodes)

