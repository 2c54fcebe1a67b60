import argparse
import csv
import glob
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import macro_benches  # noqa: E402
from model import sram  # noqa: E402
from sweeps import CORNERS, find_run, fitted  # noqa: E402

CODE = "10"
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
MODEL_FIELDS = ["corner", "vdd", "vddl", "row", "column", "data", "access_ns", "read_failure_rate",
                "write_failure_rate", "passes"]
MACRO_FIELDS = ["part", "cycle", "row", "column", "data", "dout_v", "result"]


# TRANSISTOR MACRO
def run_parts(out, parts, cores):
    command = ["signoff", "sim", "signoff/sonboost.toml", "record", "--corner", "tt", "--at",
               "part=" + ",".join(str(part) for part in parts), "--out", str(out), "-j", str(cores)]
    # signoff exits non-zero when a part stops, and the record keeps that part's reads as stopped.
    return subprocess.run(command, cwd=ROOT).returncode


def part_folder(out, part):
    found = [path for path in (Path(out) / "spec" / "record").glob("tt_part_*")
             if re.fullmatch(rf"tt_part_{part}(\.0)?(_vdd_[0-9.]+)?", path.name)]
    if len(found) != 1:
        raise SystemExit(f"expected one run folder of record part {part} under {out}, found {len(found)}")
    return found[0]


def part_results(folder, part):
    """One row a read of the part: its address, data, DOUT before the next edge and its result."""
    text = (folder / "run.log").read_text(errors="replace")
    figures = {name: float(value) for name, value in MEASURE.findall(text)}
    stop = STOP.search(text)
    if not stop and "errors" not in figures:
        raise SystemExit(f"{folder}: the run neither printed its errors nor stopped")
    rows = []
    for cycle, access in enumerate(macro_benches.record_part(part)):
        if access.expect is None:
            continue
        row = {"part": part, "cycle": cycle, "row": access.row, "column": access.column, "data": access.expect}
        if f"miss{cycle}" in figures:
            row["dout_v"] = f"{figures[f'dout{cycle}']:.4f}"
            row["result"] = "fail" if figures[f"miss{cycle}"] else "pass"
        elif stop:
            row["dout_v"] = ""
            row["result"] = f"stopped at {float(stop.group(1)) * 1e6:.3f} us"
        else:
            raise SystemExit(f"{folder}: no DOUT check of cycle {cycle}")
        rows.append(row)
    return rows


# MODEL
def model_rows(corner, model, conditions):
    """The model has no term for an address, so each address takes its corner's figures for both data."""
    vdd, vddl = conditions["vdd"], conditions["vddl"]
    access = model.access_ns(vdd, vddl, CODE)
    read = model.read_failure_rate(vdd, CODE)
    write = model.write_failure_rate(vdd, CODE)
    passes = int(access < sram.HALF_PERIOD_NS and read + write < sram.FAILURE_TARGET)
    return [{"corner": corner, "vdd": vdd, "vddl": vddl, "row": row, "column": column, "data": data,
             "access_ns": round(access, 4), "read_failure_rate": f"{read:.3e}",
             "write_failure_rate": f"{write:.3e}", "passes": passes}
            for row in range(macro_benches.ROWS) for column in range(macro_benches.COLUMNS) for data in (0, 1)]


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="runs/record")
    parser.add_argument("--runs", nargs="*", default=["build/signoff/sonboost"],
                        help="signoff output folders that hold the model bench's runs")
    parser.add_argument("--parts", default=f"1-{macro_benches.RECORD_PARTS}")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--no-simulation", action="store_true", help="read the part folders of an earlier run")
    parser.add_argument("--run", required=True, help="the name of the run, written beside the record")
    args = parser.parse_args(argv)
    first, _, last = args.parts.partition("-")
    parts = list(range(int(first), int(last or first) + 1))
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    simulation = out / "signoff"

    if not args.no_simulation:
        run_parts(simulation, parts, args.cores)
    macro = [row for part in parts for row in part_results(part_folder(simulation, part), part)]
    write_csv(out / "macro_tt.csv", MACRO_FIELDS, macro)

    roots = sorted({Path(p) for pattern in args.runs for p in glob.glob(str(ROOT / pattern))})
    model, missing = [], []
    for corner in CORNERS:
        folder = find_run(roots, corner)
        if folder is None:
            missing.append(corner)
            continue
        model += model_rows(corner, *fitted(folder))
    write_csv(out / "model.csv", MODEL_FIELDS, model)

    # SUMMARY
    counts = {result: sum(row["result"] == result for row in macro) for result in ("pass", "fail")}
    stopped = len(macro) - counts["pass"] - counts["fail"]
    lines = [f"run: {args.run}",
             f"transistor macro at tt, extracted core: {len(macro)} reads, {counts['pass']} pass, "
             f"{counts['fail']} fail, {stopped} stopped"]
    for corner in CORNERS:
        mine = [row for row in model if row["corner"] == corner]
        if mine:
            lines.append(f"model at {corner}: {sum(row['passes'] for row in mine)} of {len(mine)} pass, "
                         f"access {mine[0]['access_ns']} ns")
    lines += [f"model at {corner}: no model bench run found" for corner in missing]
    (out / "summary.txt").write_text("".join(f"{line}\n" for line in lines))
    print("\n".join(lines))
    return 1 if missing or stopped or counts["fail"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
