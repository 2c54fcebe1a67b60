"""Runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst."""

import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
RUNS = Path("build/crossings")
REPORT = Path("doc/crossings.rst")
WORKERS = 2
OFFSET_SAMPLES = 4
TIMEOUT_S = 3600


# LIMITS

@dataclass(frozen=True)
class Limit:
    row: str
    low: float = None
    high: float = None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self, unit):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {unit}"
        if self.low is not None:
            return f"at least {self.low:g} {unit}"
        return f"at most {self.high:g} {unit}"


BOOST_LEVEL = Limit("boost_level", -150, -50)
BOOST_CODE_00 = Limit("boost_code_00", -10, 10)
BOOST_MONOTONIC = Limit("boost_monotonic", low=1)
BOOST_ROW_AT_FIRE = Limit("boost_row_at_fire", -30, 30)
OFFSET_SIGMA = Limit("sense_offset_sigma", high=15)
READ_ACCESS = Limit("read_access", high=60)
BOOST_HOLD = Limit("boost_hold", -150, -50)
BITLINE_DIFFERENTIAL = Limit("bitline_differential", low=100)
SENSE_AFTER_REPLICA = Limit("sense_after_replica", low=0)


@dataclass(frozen=True)
class Figure:
    name: str  # as the bench prints it, with " sigma" for a mismatch spread
    unit: str
    limit: Limit = None  # None where the specification binds nothing at this case
    scale: float = 1  # printed value times this gives the unit


BOOST_FIGURES = [
    Figure("level_mv", "mV", BOOST_LEVEL),
    Figure("level00_mv", "mV", BOOST_CODE_00),
    Figure("min_step_mv", "mV", BOOST_MONOTONIC),
    Figure("row_at_fire_mv", "mV", BOOST_ROW_AT_FIRE),
]
CODE_11 = Figure("wl11", "mV", scale=1000)
OFFSET_FIGURES = [Figure("offset_mv sigma", "mV", OFFSET_SIGMA)]
READ_FIGURES = [
    Figure("bitline_differential_mv", "mV", BITLINE_DIFFERENTIAL),
    Figure("wordline_at_sense_mv", "mV", BOOST_HOLD),
    Figure("sense_after_replica_ns", "ns", SENSE_AFTER_REPLICA),
]
ACCESS_BOUND = Figure("access_ns", "ns", READ_ACCESS)
ACCESS_FREE = Figure("access_ns", "ns")


# CASES

@dataclass(frozen=True)
class Case:
    corner: str  # a corner of crossings/crossings.toml
    about: str
    vdd: float
    vddl: float
    benches: tuple
    extra: tuple = ()  # (bench, figure) judged at this case alone
    access_bound: bool = False


ALL_BENCHES = ("read", "offset", "boost")

CASES = [
    Case("ss_cold_bcs", "ss, 0 C, bcs MIM, VDDL 1.08 V, also bcs passives against ss devices", 0.55, 1.08,
         ALL_BENCHES, access_bound=True),
    Case("ff_hot_low", "ff, 85 C at the low supply, VDDL 1.32 V", 0.55, 1.32, ALL_BENCHES),
    Case("sf_hot", "sf, 85 C", 0.55, 1.32, ALL_BENCHES),
    Case("fs_cold", "fs, 0 C", 0.55, 1.08, ALL_BENCHES),
    Case("ff_hot_wcs", "wcs passives against ff devices, 85 C", 0.75, 1.32, ALL_BENCHES),
    Case("sf_cold_high", "sf, 0 C at the high supply, code 11", 0.75, 1.32, ("boost",), extra=(("boost", CODE_11),)),
    Case("fs_hot", "fs, 85 C, code 00", 0.55, 1.08, ("boost",)),
]


def figures(case, bench):
    if bench == "boost":
        chosen = list(BOOST_FIGURES)
    elif bench == "offset":
        chosen = list(OFFSET_FIGURES)
    else:
        chosen = [ACCESS_BOUND if case.access_bound else ACCESS_FREE] + READ_FIGURES
    return chosen + [figure for name, figure in case.extra if name == bench]


# RUNS

def command(case, bench, out):
    line = ["signoff", "sim", CONFIG, bench, "--corner", case.corner, "-j", "1", "--out", str(out),
            "--at", f"vdd={case.vdd:g}"]
    if bench == "read":
        line += ["--at", f"vddl={case.vddl:g}"]
    line += ["--samples", str(OFFSET_SAMPLES if bench == "offset" else 0)]
    return line


def run(case, bench):
    out = RUNS / f"{case.corner}_{bench}"
    line = command(case, bench, out)
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        status, text = done.returncode, done.stdout + done.stderr
    except subprocess.TimeoutExpired as expired:
        status, text = "time-out", (expired.stdout or b"").decode(errors="replace")
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "crossings.log").write_text(text)
    return {"case": case, "bench": bench, "command": " ".join(line), "status": status, "text": text}


# PARSING

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"^({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")


def parse(text, bench, corner):
    """Figures that signoff sim printed for one bench at one corner, as name to value."""
    found = {}
    for line in text.splitlines():
        head, colon, items = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 3 or words[0] != bench or words[1] != corner:
            continue
        mismatch = words[-1] == "mismatch"
        for item in items.split(", "):
            name, equals, value = item.strip().partition("=")
            if not equals:
                continue
            spread = SPREAD.match(value)
            if mismatch and spread:
                found[f"{name} sigma"] = float(spread.group(3))
            elif not mismatch and re.fullmatch(NUMBER, value):
                found[name] = float(value)
    return found


# JUDGING

def judge(figure, found, status):
    """(value text, limit text, verdict) for one figure of one run."""
    limit = figure.limit.text(figure.unit) if figure.limit else "none at this case"
    if figure.name not in found:
        reason = "missing" if status == 0 else f"missing, run ended {status}"
        return reason, limit, "fail"
    value = found[figure.name] * figure.scale
    shown = f"{value:.4g} {figure.unit}"
    if figure.limit is None:
        return shown, limit, "reported"
    return shown, limit, "pass" if figure.limit.holds(value) else "fail"


# REPORT

NOTE = """\
Crossings
=========

Before the corners count as closed, each block's shortest bench runs once at the crossings that the
ranges allow. These runs are not part of CI. ``make crossings`` runs them from
``crossings/crossings.toml``, which includes ``signoff/sonboost.toml`` and adds one corner for each
case, and ``scripts/crossings.py`` writes this page from what ``signoff sim`` printed.

We chose the cases so that each one moves a single axis of a sign-off corner to the other end of its
range:

- ss and 0 C with bcs MIM in place of wcs (``ss_cold_bcs``). This is also the case of bcs passives
  against ss devices, so it runs once.
- ff and 85 C at 0.55 V in place of 0.75 V (``ff_hot_low``).
- sf at 85 C and fs at 0 C, the skewed corners at the other temperature (``sf_hot``, ``fs_cold``).
- wcs passives against ff devices at 85 C and 0.75 V (``ff_hot_wcs``).
- Code 11 at sf, 0 C and 0.75 V, where the boost is deepest (``sf_cold_high``).
- Code 00 at ``fs_hot`` as the sign-off corner stands.

The benches are ``boost`` (all four codes in one run), ``offset`` ({samples} mismatch samples, so the
sigma is a rough one) and ``read`` (a read of a 1 and a 0). Every figure is judged against the
specification's row for it. The boost window binds code 10 alone, so the code-11 level is reported
without a limit, and the access time is bound only at ss, 0 C and 0.55 V. A failed run or a missing
figure counts as a failure.

All runs were made on commit ``{commit}``.
"""


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def report(results, commit):
    judged, runs = [], []
    for number, result in enumerate(results, 1):
        case, bench = result["case"], result["bench"]
        found = parse(result["text"], bench, case.corner)
        for figure in figures(case, bench):
            value, limit, verdict = judge(figure, found, result["status"])
            judged.append([f"``{case.corner}``", bench, f"``{figure.name}``", value, limit, verdict, str(number)])
        runs.append([str(number), f"``{result['command']}``", str(result["status"])])
    cases = [[f"``{case.corner}``", case.about, f"{case.vdd:g}", f"{case.vddl:g}"] for case in CASES]
    failures = sum(row[5] == "fail" for row in judged)
    bound = sum(row[5] != "reported" for row in judged)
    summary = f"{failures} of {bound} judged figures fail.\n" if failures else "Every judged figure passes.\n"
    return "\n".join([
        NOTE.format(samples=OFFSET_SAMPLES, commit=commit),
        "Cases\n-----\n",
        table("Crossing cases", ["Corner", "Case", "VDD (V)", "VDDL (V)"], cases),
        "Results\n-------\n",
        summary,
        table("Figures at the crossings", ["Case", "Bench", "Figure", "Value", "Limit", "Verdict", "Run"], judged),
        "Runs\n----\n",
        "Each run has its folder in ``build/crossings/CORNER_BENCH``. The status is the command's exit code, "
        "which is 1 when ``signoff sim`` finds one of its own rows missed.\n",
        table("Commands", ["Run", "Command", "Status"], runs),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="corners to run, with commas between them")
    arguments = parser.parse_args()
    chosen = [case for case in CASES if not arguments.only or case.corner in arguments.only.split(",")]
    jobs = [(case, bench) for bench in ALL_BENCHES for case in chosen if bench in case.benches]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    results.sort(key=lambda result: (CASES.index(result["case"]), ALL_BENCHES[::-1].index(result["bench"])))

    text = report(results, commit)
    (ROOT / REPORT).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
