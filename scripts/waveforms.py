"""Runs the waveform bench at tt and ss_cold and draws the datasheet's read and write timing diagrams from it."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from macro_benches import WAVEFORM_FILE, WAVEFORM_NODES, rising_ns  # noqa: E402

CORNERS = {"tt": "C0", "ss_cold": "C3"}
VDD = 0.55
WRITE_CYCLE, READ_CYCLE = 1, 2
READ_TRACES = [("CLK", ["CLK"]), ("WLE_N", ["WLE_N"]), ("WL0 and VBOOST", ["WL0", "VBOOST"]), ("FIRE", ["FIRE"]),
               ("DONE_V", ["DONE_V"]), ("SAE", ["SAE0"]), ("BL0 and BLB0", ["BL0", "BLB0"]), ("DOUT", ["DOUT"])]
WRITE_TRACES = [("CLK", ["CLK"]), ("WE", ["WE"]), ("WL0 and VBOOST", ["WL0", "VBOOST"]), ("FIRE", ["FIRE"]),
                ("BL0 and BLB0", ["BL0", "BLB0"]), ("Q and QB", ["Q", "QB"]), ("DONE", ["DONE"])]


def run_bench(out):
    """signoff sim of the waveform bench at each corner, one run folder a corner."""
    command = ["signoff", "sim", "signoff/sonboost.toml", "waveforms", "--corner", ",".join(CORNERS),
               "--at", f"vdd={VDD}", "--out", str(out), "-j", str(len(CORNERS))]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise SystemExit(f"signoff sim of the waveform bench exited with {done.returncode}")


def read_waveforms(path):
    """{node name: (times in ns, volts)} from ngspice's wrdata file with one time column and a header."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if len(header) != len(WAVEFORM_NODES) + 1 or not rows:
        raise ValueError(f"{path} does not hold the {len(WAVEFORM_NODES)} nodes of the waveform bench")
    times = [row[0] * 1e9 for row in rows]
    return {name: (times, [row[index + 1] for row in rows]) for index, name in enumerate(WAVEFORM_NODES)}


def corner_file(out, corner):
    found = sorted((Path(out) / "spec/waveforms").glob(f"{corner}_vdd_{VDD}*/{WAVEFORM_FILE}"))
    if len(found) != 1:
        raise SystemExit(f"expected one {WAVEFORM_FILE} for {corner} under {out}, found {len(found)}")
    # A run whose reads came back wrong would draw a diagram of a failure.
    log = (found[0].parent / "run.log").read_text(errors="replace")
    if not re.search(r"^errors\s*=\s*0(\.0+)?(e\+?0+)?\s*$", log, re.M):
        raise SystemExit(f"the waveform bench at {corner} did not read its data back; see {found[0].parent}/run.log")
    return found[0]


def plot(waves, traces, cycle, span_ns, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    edge = rising_ns(cycle)
    fig, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(6.5, 1.0 + 0.75 * len(traces)), dpi=100)
    for axis, (label, names) in zip(axes, traces):
        for corner, colour in CORNERS.items():
            for index, name in enumerate(names):
                times, volts = waves[corner][name]
                chosen = [(t - edge, v) for t, v in zip(times, volts) if -5 <= t - edge <= span_ns]
                axis.plot(*zip(*chosen), color=colour, linestyle="-" if index == 0 else "--", linewidth=0.9,
                          label=corner if index == 0 and axis is axes[0] else None)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.tick_params(axis="y", labelsize=6)
        axis.grid(color="0.9", linewidth=0.5)
    axes[0].legend(loc="upper right", fontsize=7, ncol=len(CORNERS))
    axes[0].set_title(title, fontsize=8)
    axes[-1].set_xlabel("time after the rising CLK edge (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="runs/waveforms", help="the run folder, left out of the repository")
    parser.add_argument("--run", required=True, help="the run's name, as the figures' titles print it")
    parser.add_argument("--plot-only", action="store_true", help="draw from the folder of an earlier run")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    if not args.plot_only:
        run_bench(out)
    waves = {corner: read_waveforms(corner_file(out, corner)) for corner in CORNERS}
    where = f"VDD {VDD} V, code 10\nextracted core with schematic periphery, {args.run}"
    plot(waves, READ_TRACES, READ_CYCLE, 80, f"Read of a 1 from row 0, column 0, {where}",
         ROOT / "doc/datasheet_read.png")
    plot(waves, WRITE_TRACES, WRITE_CYCLE, 120, f"Write of a 1 over a 0 in row 0, column 0, {where}",
         ROOT / "doc/datasheet_write.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
