import argparse
import csv
import glob
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sram  # noqa: E402
from scripts import sweeps  # noqa: E402

SUPPLIES = [round(0.40 + 0.025 * k, 3) for k in range(15)]
CORNER = "tt"
# The read, pattern and boost benches read at code 10 (BOOST[1] high, BOOST[0] low). Rows of other benches
# mix codes or judge no read, so they place no point.
BENCH_CODE = "10"
BENCHES = ("pattern.", "read.", "boost.")
FIELDS = ["vdd", "code", "passes", "source", "detail"]


# TRANSISTOR POINTS
def limits(path):
    with open(path, "rb") as handle:
        return {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}


def transistor_points(values_path, specs, corner=CORNER):
    """Pass or fail at each supply that a sign-off run judged at the corner, from its values.csv.

    A point is judged on every row with a limit whose place is the corner at that supply alone.
    """
    points = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: not a values table")
        for line in reader:
            words = line["where"].split()
            if len(words) != 2 or words[0] != corner or not words[1].startswith("vdd="):
                continue
            spec = specs.get(line["row"])
            if spec is None or not spec.get("figure", "").startswith(BENCHES):
                continue
            vdd = round(float(words[1][4:]), 3)
            value = float(line["value"])
            met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            passes, rows = points.get(vdd, (True, []))
            points[vdd] = (passes and met, rows + [f"{line['row']} {value:g}" + ("" if met else " missed")])
    return points


# GRID
def grid(model, vddl, measured):
    rows = []
    for v in SUPPLIES:
        for code in sram.CODES:
            if code == BENCH_CODE and v in measured:
                passes, detail = measured[v]
                rows.append({"vdd": v, "code": code, "passes": int(passes), "source": "transistor",
                             "detail": "; ".join(detail)})
                continue
            access = model.access_ns(v, vddl, code)
            rate = model.read_failure_rate(v, code) + model.write_failure_rate(v, code)
            passes = access < sram.HALF_PERIOD_NS and rate < sram.FAILURE_TARGET
            rows.append({"vdd": v, "code": code, "passes": int(passes), "source": "model",
                         "detail": f"access {access:.1f} ns, failures {rate:.1e} a bit"})
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = list(sram.CODES)
    figure, axes = plt.subplots(figsize=(5, 2.4), dpi=80)
    for row in rows:
        y = codes.index(row["code"])
        color = "tab:green" if row["passes"] else "tab:red"
        marker = "s" if row["source"] == "transistor" else "o"
        axes.scatter(row["vdd"], y, c=color, marker=marker, s=40 if marker == "s" else 18)
    axes.set_yticks(range(len(codes)), codes)
    axes.set(xlabel="VDD (V)", ylabel="boost code", title="tt, 27 C: pass green, fail red; squares transistors")
    axes.title.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="?", default="build/signoff/sonboost/spec/values.csv")
    parser.add_argument("--runs", nargs="*", default=["build/signoff/sonboost", "build/model_runs/*"])
    parser.add_argument("--limits", default="signoff/sonboost.limits.toml")
    parser.add_argument("--out", default="runs/shmoo")
    parser.add_argument("--plot", default="doc/datasheet_shmoo.png")
    args = parser.parse_args(argv)

    values = Path(args.values)
    measured = transistor_points(values, limits(ROOT / args.limits)) if values.exists() else {}
    if not values.exists():
        print(f"{values}: no sign-off values, every point from the model", file=sys.stderr)
    roots = sorted({Path(p) for pattern in args.runs for p in glob.glob(str(ROOT / pattern))})
    folder = sweeps.find_run(roots, CORNER)
    if folder is None:
        print(f"no model bench run at {CORNER}", file=sys.stderr)
        return 1
    model, conditions = sweeps.fitted(folder)
    rows = grid(model, conditions["vddl"], measured)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "shmoo.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, ROOT / args.plot)
    print(f"{sum(r['source'] == 'transistor' for r in rows)} points from {values}, "
          f"the rest from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
