import argparse
import csv
import fnmatch
import math
import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CODES = ["00", "01", "10", "11"]
WINDOW_MV = (-150.0, -50.0)
FAILURE_TARGET = 1e-6
HALF_PERIOD_NS = 100.0
MODEL_FILE = ROOT / "doc/datasheet_model.csv"
SAFE_SUPPLIES = [0.55, 0.60, 0.65, 0.70, 0.75]
CURVE_SUPPLIES = [round(0.45 + 0.01 * i, 2) for i in range(31)]


# ROWS
class Row:
    def __init__(self, name, figure, unit="", low=None, high=None, samples=False, configuration="sonboost",
                 source=None, where_note=None):
        self.name = name
        self.where_note = where_note
        # signoff labels a run with the extracted core and the schematic periphery as schematic.
        self.source = source
        self.configuration = configuration
        self.figure = figure
        self.unit = unit
        self.low = low
        self.high = high
        self.samples = samples

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{format_number(self.low)} to {format_number(self.high)}{unit}"
        if self.low is not None:
            return f"at least {format_number(self.low)}{unit}"
        return f"at most {format_number(self.high)}{unit}"

    def margin(self, value):
        """Distance to the nearer end of the limit, negative when the limit is missed."""
        ends = []
        if self.low is not None:
            ends.append(value - self.low)
        if self.high is not None:
            ends.append(self.high - value)
        return min(ends)


MACRO = "extracted core, schematic periphery"
CELL_ROW = "schematic row, extracted loads"
ROWS = [
    Row("pattern_typical", "pattern errors, tt", high=0, source=MACRO),
    Row("pattern_corners", "pattern errors, every corner", high=0, source=MACRO),
    Row("read_access", "read access, CLK to DOUT", "ns", high=60, source=MACRO),
    Row("read_access_under_mismatch", "read access, CLK to DOUT, 10 samples", "ns", high=60, samples=True,
        source=MACRO),
    Row("bitline_differential", "bitline differential at SAE", "mV", low=100, source=MACRO),
    Row("macro_split_under_mismatch", "bitline differential at SAE, 10 samples", "mV", low=100, samples=True,
        source=MACRO),
    Row("sense_after_replica", "SAE after the replica trips", "ns", low=0, source=MACRO),
    Row("read_split_under_mismatch", "bitline differential at SAE, 30 samples", "mV", low=100, samples=True,
        source=CELL_ROW),
    Row("sense_offset_sigma", "sense offset sigma, 30 samples", "mV", high=15, where_note="the only corner run"),
    Row("boost_level", "boost level, code 10", "mV", low=-150, high=-50),
    Row("boost_hold", "selected wordline at SAE, code 10", "mV", low=-150, high=-50, source=MACRO),
    Row("boost_margin", "boost level, code 10, 15 mV inside the window", "mV", low=-135, high=-65),
    Row("boost_margin_at_sense", "selected wordline at SAE, 15 mV inside the window", "mV", low=-135, high=-65,
        source=MACRO),
    Row("boost_sigma", "boost sigma, 30 samples", "mV", high=15),
    Row("boost_monotonic", "smallest code step", "mV", low=1),
    Row("boost_code_00", "selected wordline at code 00", "mV", low=-10, high=10),
    Row("boost_row_at_fire", "selected wordline at FIRE", "mV", low=-30, high=30),
    Row("cell_failures", "cells wrong, 200 samples", high=0, samples=True, source=CELL_ROW),
    Row("write_pulse_margin", "DONE pulse over flip time, 200 samples", low=2, samples=True, source=CELL_ROW),
    Row("write_pulse_margin_fast", "DONE pulse over flip time, 30 samples", low=2, samples=True, source=CELL_ROW),
    Row("cell_failures_fast", "cells wrong, 30 samples", high=0, samples=True, source=CELL_ROW),
    Row("standby_leakage", "standby leakage a bit, VDD", "nA", high=3, source=MACRO),
    Row("standby_under_mismatch", "standby leakage a bit, VDD, 3 samples", "nA", high=3, samples=True,
        source=MACRO),
    Row("standby_clock_high", "standby leakage a bit, VDD, clock stopped high", "nA", high=3, source=MACRO),
    Row("standby_pins_high", "standby leakage a bit, VDD, address and data high", "nA", high=3, source=MACRO),
    Row("array_leakage", "drawn core leakage a bit, extracted", "nA", high=3, configuration="array"),
    Row("active_power", "active power, both rails, 5 MHz", "uW", high=5, source=MACRO),
    Row("powerup_errors", "power-up errors", high=0, source=MACRO),
    Row("powerup_code_00", "power-up reads at code 00, errors", high=0, source=MACRO),
    Row("logic_bench", "sequencer testbench failures", high=0),
    Row("logic_reset", "unknown outputs after reset", high=0),
    Row("flow_setup_slack", "setup slack, routed sequencer", "ns", low=0),
    Row("flow_hold_slack", "hold slack, routed sequencer", "ns", low=0),
    Row("flow_violations", "routing, antenna and DRC violations", high=0),
]
BY_NAME = {row.name: row for row in ROWS}
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "command bench"}
PENDING_FILE = ROOT / "signoff/pending"


# READING
def read_values(path):
    """Rows of a sign-off values.csv as dicts with the place split into corner, vdd, vddl and sample."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise ValueError(f"{path}: not a values file (first line {lines[0] if lines else 'missing'!r})")
    entries = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where 5 are expected")
        name, where, value, unit, netlist = fields
        try:
            figure = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(figure) or not name or not where:
            raise ValueError(f"{path}:{number}: incomplete line")
        entries.append(dict(row=name, where=where, value=figure, unit=unit, netlist=netlist, **place(where)))
    return entries


def place(where):
    corner = re.split(r"[\s,]", where.strip())[0]
    vdd = re.search(r"\bvdd=([\d.]+)", where)
    vddl = re.search(r"\bvddl=([\d.]+)", where)
    sample = re.search(r"\bsample (\d+)", where)
    return dict(corner=corner, vdd=float(vdd.group(1)) if vdd else None,
                vddl=float(vddl.group(1)) if vddl else None, sample=int(sample.group(1)) if sample else None)


# PENDING ROWS
def read_pending(path=PENDING_FILE):
    """The spec rows of the pending list, as (configuration, row, reason) from its lines 'NAME:spec:ROW  reason'.

    The other keys of the list are the project's own and are passed over.
    """
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        parts = words[0].split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: {words[0]} gives no reason")
        found.append((parts[0], parts[2], words[1].strip()))
    return found


def pending_reason(pending, row):
    """The reason the pending list gives for a row, with the list's wildcards, or None."""
    for configuration, name, reason in pending:
        if fnmatch.fnmatchcase(row.configuration, configuration) and fnmatch.fnmatchcase(row.name, name):
            return reason
    return None


def worst(entries, pending, rows=ROWS):
    """The worst entry of each row by its limit, None for a row with no figure that the pending list gives."""
    result = {}
    for row in rows:
        mine = [e for e in entries if e["row"] == row.name]
        if not mine:
            if pending_reason(pending, row) is None:
                raise ValueError(f"row {row.name} has no figure in the values file and is not on the pending list")
            result[row.name] = None
            continue
        result[row.name] = min(mine, key=lambda e: row.margin(e["value"]))
    return result


# NUMBERS
def format_number(value):
    if value == 0:
        return "0"
    size = abs(value)
    if float(value).is_integer() and size < 1e4:
        return str(int(value))
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    if size >= 0.01:
        return f"{value:.3f}"
    return f"{value:.2g}"


def status(row, entry):
    if entry is None:
        return "no figure"
    return "met" if row.margin(entry["value"]) >= 0 else "missed"


def failing_samples(entries, row):
    return sorted(e["sample"] for e in entries if e["row"] == row.name and row.margin(e["value"]) < 0)


# TABLES
def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for line in [header] + rows:
        for i, cell in enumerate(line):
            lines.append(f"   {'*' if i == 0 else ' '} - {cell if cell != '' else ' '}")
    return "\n".join(lines)


STANDBY_STATE = ("VDD's current alone, with CLK stopped low, the strobes, address and data low, code 10 and nominal "
                 "devices. VDDL draws {vddl:.1f} nA beside it.")


def standby_state(spec_folder):
    """The standby row's idle state, with the VDDL current that the same run's nominal standby bench printed."""
    log = Path(spec_folder) / "standby/ff_hot/run.log"
    found = re.search(r"^vddl_standby_na\s*=\s*(\S+)", log.read_text(errors="replace"), re.M) if log.exists() else None
    if not found:
        raise ValueError(f"{log}: no vddl_standby_na for the standby row's state")
    return STANDBY_STATE.format(vddl=float(found.group(1)))


def summary_table(entries, run, pending, notes=None):
    notes = notes or {}
    found = worst(entries, pending)
    body = []
    for row in ROWS:
        entry = found[row.name]
        if entry is None:
            body.append([row.figure, f"``{row.name}``", "no figure", "", row.limit(),
                         f"open: {pending_reason(pending, row)}", ""])
            continue
        value = format_number(entry["value"])
        unit = f" {entry['unit']}" if entry["unit"] else ""
        result = status(row, entry)
        if row.samples:
            there = [e for e in entries if e["row"] == row.name and e["corner"] == entry["corner"]]
            failing = sum(1 for e in there if row.margin(e["value"]) < 0)
            if failing:
                result = f"missed in {failing} of {len(there)} samples at {entry['corner']}"
        where = ", ".join(note for note in [entry["where"], row.where_note, notes.get(row.name)] if note)
        body.append([row.figure, f"``{row.name}``", f"{value}{unit}", where, row.limit(), result,
                     row.source or SOURCES.get(entry["netlist"], entry["netlist"])])
    return list_table(f"Worst figure of each row, {run}",
                      ["Figure", "Row", "Worst", "Where", "Limit", "Status", "Source"], body)


def corner_cell(entries, row, corner, vdd):
    mine = [e for e in entries if e["row"] == row.name and e["corner"] == corner
            and (vdd is None or e["vdd"] == vdd)]
    if not mine:
        return ""
    entry = min(mine, key=lambda e: row.margin(e["value"]))
    text = format_number(entry["value"])
    if row.samples:
        failing = sum(1 for e in mine if row.margin(e["value"]) < 0)
        return f"{text} (worst of {len(mine)}, {failing} missed)" if failing else f"{text} (worst of {len(mine)})"
    return text if row.margin(entry["value"]) >= 0 else f"{text} (missed)"


CORNER_ROWS = [
    ("read_access", [0.55]),
    ("bitline_differential", [0.55, 0.75]),
    ("sense_after_replica", [0.55, 0.75]),
    ("boost_level", [0.55, 0.75]),
    ("boost_hold", [0.55, 0.75]),
    ("boost_row_at_fire", [0.55, 0.75]),
    ("boost_code_00", [0.55, 0.75]),
    ("boost_monotonic", [0.55, 0.75]),
    ("sense_offset_sigma", [None]),
    ("boost_sigma", [None]),
    ("cell_failures", [0.55]),
    ("cell_failures_fast", [0.75]),
    ("write_pulse_margin_fast", [0.75]),
    ("standby_leakage", [None]),
    ("array_leakage", [None]),
    ("active_power", [0.6]),
]


def corner_table(entries, model, run):
    body = []
    for name, supplies in CORNER_ROWS:
        row = BY_NAME[name]
        for vdd in supplies:
            cells = [corner_cell(entries, row, c, vdd) for c in CORNERS]
            if not any(cells):
                continue
            unit = f" ({row.unit})" if row.unit else ""
            body.append([f"{row.figure}{unit}", "" if vdd is None else f"{vdd:.2f}"] + cells + [row.limit()])
            if name in ("boost_level", "boost_hold"):
                margins = []
                for corner in CORNERS:
                    mine = [e["value"] for e in entries if e["row"] == name and e["corner"] == corner
                            and e["vdd"] == vdd]
                    margins.append(format_number(min(row.margin(v) for v in mine)) if mine else "")
                body.append([f"{row.figure}, margin to the window (mV)", f"{vdd:.2f}"] + margins
                            + ["at least 15 mV (plan)"])
    for quantity, label, vdd in [("access_ns", "read access, model (ns)", 0.55),
                                 ("energy_fj", "VDD energy a read, model (fJ)", 0.60)]:
        cells = [format_number(model[(c, vdd, "10", quantity)]) if (c, vdd, "10", quantity) in model else ""
                 for c in CORNERS]
        if any(cells):
            limit = "at most 300 fJ (stretch)" if quantity == "energy_fj" else "none (model)"
            body.append([label, f"{vdd:.2f}"] + cells + [limit])
    return list_table(f"Figures at each corner, {run}", ["Figure", "VDD (V)"] + CORNERS + ["Limit"], body)


# MODEL
def fit_model(folder):
    """The model of one model bench run, fitted again by the bench's own fit, and the run's transistor read."""
    import sweeps
    from model import benches

    folder = Path(folder)
    model, run = sweeps.fitted(folder)
    corner = (folder / "header.spice").read_text().splitlines()[0].lstrip("* ").split()[0]
    read = benches.read_figures((folder / "read.log").read_text(errors="replace"),
                                ["access_ns", "rise_start", "step_wordline", "step_fire", "step_done", "step_sense",
                                 "rise_end"])
    return corner, run["vdd"], run["vddl"], model, read


def model_rows(folder, run):
    corner, vdd, vddl, model, read = fit_model(folder)
    rows = []
    for v in CURVE_SUPPLIES:
        for code in CODES:
            rows.append([corner, run, "model", v, code, "access_ns", model.access_ns(v, vddl, code)])
    for v in SAFE_SUPPLIES:
        for code in CODES:
            rows += [
                [corner, run, "model", v, code, "level_mv", 1e3 * model.boost_v(v, code)],
                [corner, run, "model", v, code, "read_rate", model.read_failure_rate(v, code)],
                [corner, run, "model", v, code, "write_rate", model.write_failure_rate(v, code)],
                [corner, run, "model", v, code, "energy_fj", model.read_energy_fj(v, code, vddl)],
            ]
    start = read["rise_start"]
    for event in ("step_wordline", "step_fire", "step_done", "step_sense", "rise_end"):
        rows.append([corner, run, "schematic", vdd, "10", f"{event}_ns", 1e9 * (read[event] - start)])
    rows.append([corner, run, "schematic", vdd, "10", "transistor_access_ns", read["access_ns"]])
    return rows


def write_model_file(folders, run, path=MODEL_FILE):
    rows = [row for folder in folders for row in model_rows(folder, run)]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "run", "source", "vdd", "code", "quantity", "value"])
        for row in rows:
            out.writerow(row[:3] + [f"{row[3]:.2f}", row[4], row[5], f"{row[6]:.6g}"])


def read_model_file(path=MODEL_FILE):
    model, runs = {}, {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            model[(line["corner"], float(line["vdd"]), line["code"], line["quantity"])] = float(line["value"])
            runs[line["corner"]] = line["run"]
    return model, runs


def model_label(runs):
    return ", ".join(sorted(set(runs.values())))


def safe_codes(model, corner, v):
    codes = []
    for code in CODES:
        level = model[(corner, v, code, "level_mv")]
        rates = max(model[(corner, v, code, "read_rate")], model[(corner, v, code, "write_rate")])
        access = model.get((corner, v, code, "access_ns"), 0.0)
        inside = code == "00" or WINDOW_MV[0] <= level <= WINDOW_MV[1]
        if inside and rates < FAILURE_TARGET and access < HALF_PERIOD_NS:
            codes.append(code)
    return codes


def safe_table(model, runs):
    corners = [c for c in CORNERS if c in runs]
    body = []
    for v in SAFE_SUPPLIES:
        line = [f"{v:.2f}"]
        for corner in corners:
            levels = ", ".join(f"{format_number(model[(corner, v, code, 'level_mv')])}" for code in CODES[1:])
            codes = safe_codes(model, corner, v)
            rate = max(model[(corner, v, "10", "read_rate")], model[(corner, v, "10", "write_rate")])
            line += [", ".join(codes) if codes else "none", levels, f"{rate:.1e}"]
        body.append(line)
    header = ["VDD (V)"]
    for corner in corners:
        header += [f"safe codes, {corner}", f"levels of 01, 10, 11 at {corner} (mV)",
                   f"code 10 failure rate a bit at {corner}"]
    return list_table(f"Safe boost codes against VDD, model, {model_label(runs)}", header, body)


def transistor_points(model, corner):
    return sorted((v, value) for (c, v, code, quantity), value in model.items()
                  if c == corner and quantity == "transistor_access_ns")


def access_table(model, runs):
    corners = [c for c in CORNERS if c in runs]
    body = []
    for v in SAFE_SUPPLIES:
        body.append([f"{v:.2f}"] + [format_number(model[(c, v, "10", "access_ns")]) for c in corners])
    for corner in corners:
        for v, value in transistor_points(model, corner):
            body.append([f"{v:.2f}, transistors at {corner}"] + [format_number(value) if c == corner else ""
                                                                 for c in corners])
    return list_table(f"Read access at code 10 against VDD in ns, model, {model_label(runs)}",
                      ["VDD (V)"] + corners, body)


# PLOTS
def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, fig, axis


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_boost(entries, path):
    plt, fig, axis = figure()
    axis.axhspan(*WINDOW_MV, color="0.92", label="limit window")
    for i, corner in enumerate(CORNERS):
        for name, style, label in (("boost_level", "-o", "boost bench"), ("boost_hold", "--x", "at SAE")):
            points = sorted((e["vdd"], e["value"]) for e in entries if e["row"] == name and e["corner"] == corner)
            if points:
                x, y = zip(*points)
                axis.plot(x, y, style, color=f"C{i}", label=f"{corner}, {label}")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("selected wordline, code 10 (mV)")
    axis.set_ylim(-200, -40)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    save(plt, fig, path)


def plot_access(model, runs, path):
    plt, fig, axis = figure()
    for i, corner in enumerate(CORNERS):
        if corner not in runs:
            continue
        x = [v for v in CURVE_SUPPLIES if (corner, v, "10", "access_ns") in model]
        axis.plot(x, [model[(corner, v, "10", "access_ns")] for v in x], "-", color=f"C{i}", label=f"model, {corner}")
        points = transistor_points(model, corner)
        if points:
            axis.plot(*zip(*points), "s", color=f"C{i}", label=f"transistors, {corner}")
    axis.axhline(60, color="k", linewidth=0.8)
    axis.text(0.66, 64, "60 ns limit at ss_cold", fontsize=7)
    axis.set_yscale("log")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("read access, CLK to DOUT (ns)")
    axis.legend(fontsize=7)
    save(plt, fig, path)


# DOCUMENT
def replace_section(text, name, body):
    begin = f".. BEGIN GENERATED {name}"
    end = f".. END GENERATED {name}"
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.S | re.M)
    if not pattern.search(text):
        raise ValueError(f"the datasheet has no markers for {name}")
    note = "..\n   Written by scripts/datasheet.py; edit the script, not this table."
    return pattern.sub(lambda _: f"{begin}\n\n{note}\n\n{body}\n\n{end}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("--values", default="build/signoff/sonboost/spec/values.csv")
    parser.add_argument("--array-values", help="default: build/signoff/array/spec/values.csv beside --values")
    parser.add_argument("--run", required=True, help="the run's name, as the tables print it")
    parser.add_argument("--model", nargs="*", default=[], metavar="FOLDER",
                        help="model bench run folders to fit the model from again; writes doc/datasheet_model.csv")
    parser.add_argument("--model-run", help="the model runs' name")
    parser.add_argument("--pending", default=str(PENDING_FILE), help="the project's pending list")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    values = Path(args.values)
    array_values = Path(args.array_values or values.parent.parent.parent / "array/spec/values.csv")
    entries = read_values(values) + read_values(array_values)
    pending = read_pending(args.pending)
    doc = Path(args.doc)
    if args.model:
        write_model_file(args.model, args.model_run or args.run, doc / MODEL_FILE.name)
    model, runs = read_model_file(doc / MODEL_FILE.name)

    sheet = doc / "datasheet.rst"
    text = sheet.read_text()
    notes = {"standby_leakage": standby_state(values.parent)}
    text = replace_section(text, "summary", summary_table(entries, args.run, pending, notes))
    text = replace_section(text, "corners", corner_table(entries, model, args.run))
    text = replace_section(text, "safe codes", safe_table(model, runs))
    text = replace_section(text, "access", access_table(model, runs))
    sheet.write_text(text)

    plot_boost(entries, doc / "datasheet_boost.png")
    plot_access(model, runs, doc / "datasheet_access.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
