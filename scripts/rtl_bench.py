import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests/rtl"
KIT_VERILOG = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# The RTL is what the flow takes. The mapped netlist is what the macro's benches simulate as
# transistors, so both go through the same testbench and reset test.
DESIGNS = {
    "": [ROOT / "rtl/sequencer.sv"],
    "netlist_": [ROOT / "build/sequencer/sequencer.v", KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"],
}
TESTS = {
    BENCHES / "sequencer_bench.sv": "failures",
    BENCHES / "sequencer_reset.sv": "reset_unknowns",
}


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout, end="")
        sys.exit("%s failed with exit code %d" % (command[0], result.returncode))
    return result.stdout


def simulate(work, prefix, sources, bench, figure):
    for source in sources:
        if not source.is_file():
            sys.exit("missing %s (run make netlists first)" % source)
    top = bench.stem
    image = work / (prefix + top + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
        + [str(source) for source in sources] + [str(bench)],
        work / (prefix + top + ".build.log"))
    output = run(["vvp", "-n", str(image)], work / (prefix + top + ".log"))

    values = re.findall(r"^%s = (\d+)$" % figure, output, re.MULTILINE)
    if len(values) != 1:
        print(output, end="")
        sys.exit("%s%s printed %d values of %s" % (prefix, top, len(values), figure))
    for line in output.splitlines():
        if re.match(r"^\w+ = \d+$", line):
            print(prefix + line)
        elif not line.startswith(str(bench)):
            print(line)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl"))
    work.mkdir(parents=True, exist_ok=True)
    for prefix, sources in DESIGNS.items():
        for bench, figure in TESTS.items():
            simulate(work, prefix, sources, bench, figure)


if __name__ == "__main__":
    main()
