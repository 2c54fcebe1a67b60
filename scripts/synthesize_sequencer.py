import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
SOURCE = ROOT / "rtl/sequencer.sv"
OUTPUT = ROOT / "build/sequencer"
PORTS = ["CLK", "RST_N", "RD", "WR", "DONE", "PRE", "WLE", "SAE", "WE", "FIRE", "OPEN"]
RAILS = ["VDDL", "VSS"]
KIT_RAILS = ["VDD", "VSS"]

# Wire capacitance in fF of each net, from the SPEF of the sequencer's routed layout at tt (flow bench). A net
# takes the routed net of the same name; the three nets that Yosys numbers take the routed net of the same
# gate, since the flow renames them. Without them these nets carry only their gates, and the failure notes
# found most runaway Newton iterates here (Design failures, section Shunt against the overflow).
WIRES = {
    "CLK": 8.2, "RST_N": 3.6, "RD": 4.2, "WR": 4.7, "DONE": 3.7,
    "PRE": 3.6, "WLE": 1.9, "SAE": 5.1, "WE": 4.2, "FIRE": 2.2, "OPEN": 2.2,
    "access_held": 1.5, "write_held": 3.6,
    "1": 3.1, "2": 1.2, "3": 0.7,
}


def kit_subcircuits():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# Yosys writes a mapped cell's pins in Liberty order and leaves out the rails, while the kit's
# SPICE puts the output first and ends in VDD VSS. Stubs with the kit's own order fix both.
def write_stubs(cells, path):
    lines = []
    for name, pins in cells.items():
        lines.append("(* blackbox *)")
        lines.append("module %s (%s);" % (name, ", ".join(pins)))
        lines.append("  inout %s;" % ", ".join(pins))
        lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def synthesize(stubs, raw):
    script = f"""
read_verilog -sv {SOURCE}
hierarchy -check -top sequencer
synth -top sequencer
dfflibmap -liberty {LIBERTY}
abc -liberty {LIBERTY}
opt_clean
setattr -mod -unset keep_hierarchy
setattr -unset keep_hierarchy
flatten
opt_clean -purge
read_verilog -lib {stubs}
hierarchy -top sequencer
setattr -mod -unset top
stat
write_verilog -noattr {OUTPUT / "sequencer.v"}
write_spice {raw}
"""
    (OUTPUT / "synthesize.ys").write_text(script)
    subprocess.run(["yosys", "-q", "-w", "Latch inferred", "-l", str(OUTPUT / "yosys.log"), "-s", str(OUTPUT / "synthesize.ys")],
                   check=True, stdout=subprocess.DEVNULL)


# WIRE LOADS
def wires(nets):
    missing = sorted(set(WIRES) - nets - set(PORTS))
    if missing:
        sys.exit("wire loads name nets that the netlist lacks: %s" % ", ".join(missing))
    return ["cwire_%s %s VSS %gf" % (net, net, farads) for net, farads in WIRES.items()]


# RAIL REWRITE
def attach_rails(raw, cells):
    lines, nets_seen = [], set()
    for line in raw.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
        elif words[0].upper() == ".SUBCKT":
            if words[2:] != PORTS:
                sys.exit("port order %s differs from %s" % (words[2:], PORTS))
            lines.append(" ".join([".subckt", words[1]] + PORTS + RAILS))
        elif words[0].upper() == ".ENDS":
            lines += wires(nets_seen)
            lines.append(".ends " + " ".join(words[1:]))
        elif words[0].upper().startswith("X"):
            cell, nets = words[-1], words[1:-1]
            nets_seen.update(nets)
            if cell not in cells or len(nets) != len(cells[cell]):
                sys.exit("instance %s does not match the kit's %s" % (words[0], cell))
            if cells[cell][-2:] != KIT_RAILS or not all(net.startswith("_NC") for net in nets[-2:]):
                sys.exit("instance %s has no free rail pins" % words[0])
            lines.append(" ".join([words[0]] + nets[:-2] + RAILS + [cell]))
        else:
            sys.exit("unexpected line in the Yosys netlist: %s" % line)
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    cells = kit_subcircuits()
    stubs = OUTPUT / "stdcell_stubs.v"
    raw = OUTPUT / "sequencer.yosys.spice"
    write_stubs(cells, stubs)
    synthesize(stubs, raw)
    (OUTPUT / "sequencer.spice").write_text(attach_rails(raw, cells))


if __name__ == "__main__":
    main()
