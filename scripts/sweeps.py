import argparse
import csv
import glob
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, sram  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLIES = [round(0.40 + 0.025 * k, 3) for k in range(15)]
FIELDS = ["corner", "vdd", "code", "access_ns", "read_failure_rate", "write_failure_rate", "passes"]


# RUN FOLDERS
def run_conditions(folder):
    """VDD, VDDL and temperature of a model bench run, from the header signoff wrote into its folder."""
    header = (Path(folder) / "header.spice").read_text()
    values = {}
    for name, pattern in (("vdd", r"^\.param vdd=(\S+)"), ("vddl", r"^\.param vddl=(\S+)"), ("temp", r"^\.temp (\S+)")):
        match = re.search(pattern, header, re.M)
        if not match:
            raise ValueError(f"{folder}: the header gives no {name}")
        values[name] = float(match.group(1))
    return values


def find_run(roots, corner):
    """The model bench's folder for a corner at the corner's own supply, under any of the given run folders."""
    for root in roots:
        base = Path(root) / "spec" / "model"
        for folder in [base / corner] + sorted(base.glob(f"{corner}_vdd_*")):
            if (folder / "gates.log").exists() and (folder / "header.spice").exists():
                return folder
    return None


def simulate_corner(corner, out):
    """Runs the model bench at one corner through signoff when no run folder holds its cell results."""
    command = ["signoff", "sim", "signoff/sonboost.toml", "model", "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise RuntimeError(f"{corner}: the model bench failed")
    return find_run([out], corner)


def fitted(folder):
    conditions = run_conditions(folder)
    return bench.fit_folder(folder, conditions["vdd"], conditions["vddl"], conditions["temp"]), conditions


# SWEEP
def sweep(model, corner, vddl):
    rows = []
    for v in SUPPLIES:
        for code in sram.CODES:
            access = model.access_ns(v, vddl, code)
            read = model.read_failure_rate(v, code)
            write = model.write_failure_rate(v, code)
            passes = access < sram.HALF_PERIOD_NS and read + write < sram.FAILURE_TARGET
            rows.append({"corner": corner, "vdd": v, "code": code, "access_ns": round(access, 4),
                         "read_failure_rate": f"{read:.3e}", "write_failure_rate": f"{write:.3e}",
                         "passes": int(passes)})
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner in dict.fromkeys(r["corner"] for r in rows):
        mine = [r for r in rows if r["corner"] == corner and r["code"] == "10"]
        left.plot([r["vdd"] for r in mine], [r["access_ns"] for r in mine], label=corner)
        rates = [float(r["read_failure_rate"]) + float(r["write_failure_rate"]) for r in mine]
        right.semilogy([r["vdd"] for r in mine], [max(x, 1e-30) for x in rates], label=corner)
    left.set(xlabel="VDD (V)", ylabel="access, code 10 (ns)")
    right.set(xlabel="VDD (V)", ylabel="read + write failures a bit, code 10", ylim=(1e-30, 1))
    right.axhline(sram.FAILURE_TARGET, color="grey", linestyle=":")
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", nargs="*", default=["build/signoff/sonboost", "build/model_runs/*"],
                        help="signoff output folders that may hold model bench runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="runs/sweeps")
    parser.add_argument("--simulate", action="store_true", help="run the model bench where no folder holds it")
    args = parser.parse_args(argv)
    roots = sorted({Path(p) for pattern in args.runs for p in glob.glob(str(ROOT / pattern))}) if args.runs else []
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    rows, failures = [], []
    for corner in args.corners.split(","):
        folder = find_run(roots, corner)
        if folder is None and args.simulate:
            folder = simulate_corner(corner, ROOT / "build/sweeps" / corner)
        if folder is None:
            failures.append(f"{corner}: no model bench run with the gate paths")
            continue
        try:
            model, conditions = fitted(folder)
        except (OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")
            continue
        rows += sweep(model, corner, conditions["vddl"])
        print(f"{corner}: fitted from {folder}")

    # OUTPUT
    with open(out / "sweeps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    (out / "failures.txt").write_text("".join(f"{line}\n" for line in failures))
    if rows:
        plot(rows, out / "sweeps.png")
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
