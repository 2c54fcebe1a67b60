"""Prints the CPU of each bench's runs from the ngspice logs that a sign-off run left, as the README's table."""

import argparse
import re
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.M)
STOPPED = "timestep too small"


def run_seconds(folder):
    """ngspice's analysis time over every log of one run folder, since a command bench runs several decks."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise ValueError(f"{folder} holds no log")
    seconds, stopped = [], False
    for log in logs:
        text = log.read_text(errors="replace")
        seconds += [float(value) for value in ANALYSIS.findall(text)]
        stopped |= STOPPED in text.lower()
    return (sum(seconds) if seconds else None), stopped


def bench_runs(root):
    """{bench: [(run, seconds, stopped)]} for the run folders under root/spec."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{root} has no spec folder")
    benches = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        seconds, stopped = run_seconds(folder)
        benches.setdefault(folder.parent.name, []).append((folder.name, seconds, stopped))
    return benches


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(benches):
    lines = ["| Bench | Runs | CPU a run, min | shortest to longest, min | CPU in all, min | stopped |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for name, runs in sorted(benches.items(), key=lambda item: -sum(run[1] or 0 for run in item[1])):
        timed = [seconds for _, seconds, _ in runs if seconds is not None]
        stopped = [run for run, _, was_stopped in runs if was_stopped]
        if not timed:
            lines.append(f"| {name} | {len(runs)} | no ngspice time | | | {len(stopped)} |")
            continue
        total += sum(timed)
        lines.append(f"| {name} | {len(runs)} | {minutes(sum(timed) / len(timed))} | "
                     f"{minutes(min(timed))} to {minutes(max(timed))} | {minutes(sum(timed))} | {len(stopped)} |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | | {minutes(total)} | |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/sonboost"))
    parser.add_argument("--stopped", action="store_true", help="list the run folders that stopped")
    arguments = parser.parse_args()
    benches = bench_runs(arguments.folder)
    text, _ = table(benches)
    print(text)
    if arguments.stopped:
        for name, runs in sorted(benches.items()):
            for run, _, stopped in runs:
                if stopped:
                    print(f"stopped: {name}/{run}")


if __name__ == "__main__":
    main()
