import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, fit, sram


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}")
    return text


def fit_model(folder, header, netlist, wires, vdd, vddl, temp, run):
    """The model fitted from the cell and block decks; run(name, deck) returns each deck's log."""
    # SAE_N runs outside the core, so its wire keeps the estimate of the column periphery.
    sense_wire = benches.wire_capacitance((benches.ROOT / "spice/column_periphery.sp").read_text(),
                                          "column_periphery_wires", "csae_n")
    levels = benches.supplies(vdd)
    boost_text = run("boost", benches.inline_deck(benches.ROOT / "benches/boost.sp", header, netlist))

    # CELL RUNS
    run("cell_read", benches.cell_read_deck(header, netlist, levels, "cell_read.txt"))
    run("cell_write", benches.cell_write_deck(header, netlist, levels, "cell_write.txt"))
    devices_text = run("devices", benches.devices_deck(header, netlist, levels + [vddl]))
    fo4_text = run("fo4", benches.fo4_deck(header, netlist, levels + [vddl]))
    cap_text = run("capacitance", benches.capacitance_deck(header, netlist, vdd))

    # FIT
    ut = fit.thermal_voltage(temp)
    n = len(levels) + 1
    devices = benches.read_figures(devices_text, [f"{k}{i}" for i in range(n) for k in ("nmos", "pmos", "row")])
    delays = benches.read_figures(fo4_text, [f"{k}{i}" for i in range(n) for k in ("fall", "rise")])
    nodes = benches.read_figures(cap_text, ["bitline", "wordline", "replica", "segment"])
    boost = benches.read_figures(boost_text, ["wl00", "wl01", "wl10", "wl11"])
    read_table = benches.read_table((folder / "cell_read.txt").read_text())
    write_table = benches.read_table((folder / "cell_write.txt").read_text())
    params = sram.fit_parameters(levels + [vddl], devices, delays, nodes, boost, read_table, write_table,
                                 wires, ut, vdd, temp)
    model = sram.Model(params)
    here = levels.index(round(vdd, 4))

    # GATE PATHS
    gates_text = run("gates", benches.gates_deck(header, netlist, levels, vddl, wires["wordline"],
                                                 wires["dummy_wordline"], sense_wire))
    sram.fit_gates(model, levels, *(benches.read_sweep(gates_text, name, len(levels), here)
                                    for name in ("wordline", "fire", "enable")))

    # BLOCK RUNS
    # The replica deck places FIRE where the fitted gate path puts it.
    fire = [1e-9 * model.dummy_to_fire_ns(v) for v in levels]
    boosted = [params["boost_per_volt"]["10"] * v for v in levels]
    replica_text = run("replica", benches.replica_deck(header, netlist, levels, vddl, boosted, fire, wires["replica"]))
    sense_text = run("sense", benches.sense_deck(header, netlist, levels, vddl))
    replica = benches.read_sweep(replica_text, "replica", len(levels), here)
    sense = benches.read_sweep(sense_text, "sense", len(levels), here)
    sram.fit_blocks(model, levels, replica, sense)
    return model


def boost_level_mv(boost_text, vdd, code="10"):
    """The model's wordline level of a code at VDD, from the boost deck's log."""
    boost = benches.read_figures(boost_text, [f"wl{c}" for c in sram.CODES])
    return 1000 * sram.boost_per_volt(boost, vdd)[code] * vdd


def fit_folder(folder, vdd, vddl, temp):
    """The model fitted again from the logs and the netlist that a model bench run left in its folder."""
    folder = Path(folder)
    netlist = folder / "cells.spice"
    return fit_model(folder, "", netlist, core_wires(netlist), vdd, vddl, temp,
                     lambda name, deck: (folder / f"{name}.log").read_text(errors="replace"))


def core_wires(netlist):
    """Wire loads of the core's lines, from the extracted netlist that signoff wrote for the run."""
    return benches.core_wires(Path(netlist).read_text())


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    with_read = "--cells-only" not in argv
    if "--boost-only" in argv:
        # The model's boost law alone, for the row that judges the planted one-segment fault in half a minute.
        boost_text = simulate(folder, "boost", benches.inline_deck(benches.ROOT / "benches/boost.sp", header, netlist))
        print(f"level_mv = {boost_level_mv(boost_text, vdd):.4g}")
        return 0
    wires = core_wires(netlist)
    for line, farads in wires.items():
        print(f"wire {line}: {1e15 * farads:.3f} fF", file=sys.stderr)

    model = fit_model(folder, header, netlist, wires, vdd, vddl, temp,
                      lambda name, deck: simulate(folder, name, deck))
    print(params_summary(model.p), file=sys.stderr)
    for step, ns in model.steps_ns(vdd, vddl, "10").items():
        print(f"step {step}: {ns:.3f} ns", file=sys.stderr)

    # FIGURES
    access = model.access_ns(vdd, vddl, "10")
    print(f"model_access_ns = {access:.4g}")
    print(f"read_energy_fj = {model.read_energy_fj(vdd, '10'):.4g}")
    vmin = model.vmin_v(vddl)
    if vmin is None:
        raise RuntimeError("no supply from 0.40 to 0.75 V reads and writes")
    print(f"vmin_v = {vmin:.4g}")
    # MACRO RUN
    # The transistor read runs after the cell decks, so a worker holds one ngspice at a time.
    if with_read:
        read_deck = benches.ROOT / "benches/read.sp"
        read_text = simulate(folder, "read", benches.inline_deck(read_deck, header, netlist,
                                                                 benches.read_steps(read_deck.read_text())))
        measured = benches.read_figures(read_text, ["access_ns", "errors", "rise_start", "rise_end"])
        marks = benches.read_figures(read_text, ["step_wordline", "step_fire", "step_done", "step_sense"])
        for name, t in marks.items():
            print(f"read {name}: {1e9 * (t - measured['rise_start']):.3f} ns after CLK", file=sys.stderr)
        print(f"read dout: {1e9 * (measured['rise_end'] - measured['rise_start']):.3f} ns after CLK", file=sys.stderr)
        if measured["errors"] != 0:
            raise RuntimeError("the transistor read returned wrong data")
        print(f"transistor_access_ns = {measured['access_ns']:.4g}")
        print(f"access_error_pct = {100 * abs(access - measured['access_ns']) / measured['access_ns']:.4g}")
    return 0


def params_summary(params):
    return "\n".join(f"{k}: {v}" for k, v in params.items() if not isinstance(v, dict))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
