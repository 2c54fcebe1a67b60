import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ["FLOW_HOME"])
PLATFORM = FLOW_HOME / "platforms/ihp-sg13g2"
CORNERS = {
    "slow": PLATFORM / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The sequencer is about a dozen cells, but the stock grid needs a core of about 55 um for its
# TopMetal straps. The core is a 60 um square inside the platform's 17.5 um ring margin.
CONFIG = """export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = {root}/rtl/sequencer.sv
export SDC_FILE = {root}/rtl/sequencer.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}

export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Every control is a gate of CLK, so the tree builder takes each control net for a gated clock
# and buffers it. The tree is kept to CLK itself, and with no rule applied to its wires, since
# repair_timing after the tree stops on ODB-0445 otherwise.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets CLK
"""

# SIGN-OFF TIMING
# One corner a session, on the routed database and its extracted parasitics, so that no
# corner's clock latency leaks into another's checks.
TIMING = """read_db {results}/6_final.odb
read_liberty {liberty}
read_sdc {root}/rtl/sequencer.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "electrical = [expr [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""

ANTENNA = """read_db {results}/6_final.odb
puts "antenna_nets = [check_antennas]"
"""


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(Path(log).read_text()[-4000:], end="")
        sys.exit("%s failed with exit code %d, see %s" % (command[0], result.returncode, log))
    return Path(log).read_text()


def figure(text, name, source):
    values = re.findall(r"^%s = (-?[0-9.]+(?:e[-+]?\d+)?)$" % name, text, re.MULTILINE)
    if len(values) != 1:
        sys.exit("%s gave %d values of %s" % (source, len(values), name))
    return float(values[0])


def openroad(script, log, work):
    path = work / (log + ".tcl")
    path.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], work / (log + ".log"))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "sequencer_flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    config = work / "config.mk"
    config.write_text(CONFIG.format(root=ROOT, slow=CORNERS["slow"], fast=CORNERS["fast"]))

    # STOCK FLOW
    cores = len(os.sched_getaffinity(0))
    make = ["make", "-C", str(FLOW_HOME), "DESIGN_CONFIG=%s" % config, "WORK_HOME=%s" % work, "NUM_CORES=%d" % cores]
    run(make + ["finish"], work / "flow.log")
    results = work / "results/ihp-sg13g2/sequencer/base"
    logs = work / "logs/ihp-sg13g2/sequencer/base"

    # TIMING AT EACH CORNER
    setup, hold, electrical = [], [], 0
    for corner, liberty in CORNERS.items():
        text = openroad(TIMING.format(results=results, liberty=liberty, root=ROOT), "timing_" + corner, work)
        setup.append(figure(text, "setup_slack_ns", corner))
        hold.append(figure(text, "hold_slack_ns", corner))
        electrical += int(figure(text, "electrical", corner))
        print("setup_slack_%s_ns = %.3f" % (corner, setup[-1]))
        print("hold_slack_%s_ns = %.3f" % (corner, hold[-1]))

    # VIOLATIONS
    route_drc = json.loads((logs / "5_2_route.json").read_text())["detailedroute__route__drc_errors"]
    antenna = figure(openroad(ANTENNA.format(results=results), "antenna", work), "antenna_nets", "check_antennas")

    # The deck's density rules are left out. The stock fill has no Activ or GatPoly shapes, so a
    # block this small cannot meet them, and the die that holds the macro meets them with its fill.
    drc_report = work / "drc.lyrdb"
    run(["klayout", "-b", "-r", str(PLATFORM / "drc/sg13g2_minimal.lydrc"), "-rd", "in_gds=%s" % (results / "6_final.gds"),
         "-rd", "report_file=%s" % drc_report, "-rd", "densityRules=false", "-rd", "threads=1"], work / "drc.log")
    klayout_drc = drc_report.read_text().count("<item>")

    print("electrical = %d" % electrical)
    print("route_drc = %d" % route_drc)
    print("antenna_nets = %d" % antenna)
    print("klayout_drc = %d" % klayout_drc)
    print("setup_slack_ns = %.3f" % min(setup))
    print("hold_slack_ns = %.3f" % min(hold))
    print("violations = %d" % (electrical + route_drc + antenna + klayout_drc))


if __name__ == "__main__":
    main()
