import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = [0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def supplies(vdd, vddl=None):
    levels = sorted({round(v, 4) for v in SUPPLIES + [vdd]})
    return levels + ([vddl] if vddl is not None else [])


def head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


# The wordline ramps 1.2 V in 2 us, slow against the cell's nanoseconds, so each point is nearly static.
SETTLE = 20e-9
RAMP = 2e-6


def sweep(out, saves):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2n {SETTLE + RAMP} uic",
            f"wrdata {out} v(wl) {' '.join(saves)}", ".endc", ".end"]


# CELL RAMPS
# A slow transient ramp of the shared wordline stands in for a DC sweep, whose retried points lose the
# held state (every copy jumped at the same step).
def cell_ramp_deck(title, header, netlist, levels, out, read):
    lines = [head(title, header, netlist)]
    saves = []
    for i, v in enumerate(levels):
        bit_line = f"vbl{i} vdd{i} bl{i} 0" if read else f"vbl{i} bl{i} 0 0"
        q, qb = (0, v) if read else (v, 0)
        lines += [
            f"vdd{i} vdd{i} 0 {v}",
            bit_line,
            f"vblb{i} vdd{i} blb{i} 0",
            f"xcell{i} bl{i} blb{i} wl vdd{i} 0 bitcell",
            f".ic v(xcell{i}.q)={q} v(xcell{i}.qb)={qb}",
        ]
        saves += [f"i(vbl{i})", f"v(xcell{i}.q)", f"v(xcell{i}.qb)"]
    start = 0 if read else 0.8
    lines += [f"vwl wl 0 pwl(0 {start} {SETTLE} {start} {SETTLE + RAMP} -0.4)"] + sweep(out, saves)
    return "\n".join(lines) + "\n"


# Both bitlines sit at VDD through ammeters while the wordline ramps below ground.
def cell_read_deck(header, netlist, levels, out):
    return cell_ramp_deck("model cell read", header, netlist, levels, out, read=True)


# Q starts high and BL is held at ground, so the cell flips once the wordline is low enough.
def cell_write_deck(header, netlist, levels, out):
    return cell_ramp_deck("model cell write", header, netlist, levels, out, read=False)


# COPIES A SUPPLY
def copies(template, levels, **values):
    """The template once a supply, at index i and level v (half is v / 2); a list value gives one entry a supply."""
    out = []
    for i, v in enumerate(levels):
        own = {k: x[i] if isinstance(x, list) else x for k, x in values.items()}
        out.append(template.format(i=i, v=v, half=v / 2, **own).rstrip("\n"))
    return out


def repeat(line, indices):
    return "".join(line.replace("{j}", str(j)) + "\n" for j in indices)


# PERIPHERY CURRENTS
# The driver cell is twice the plan's inverter (NMOS 0.3/0.3, PMOS 0.6/0.13), so its currents are halved.
DEVICES = """\
vdd{i} vdd{i} 0 {v}
vmid{i} mid{i} 0 {half}
vyn{i} vdd{i} yn{i} 0
xn{i} vdd{i} yn{i} vdd{i} 0 driver
vyp{i} yp{i} 0 0
xp{i} 0 yp{i} vdd{i} 0 driver
vwr{i} mid{i} wr{i} 0
xrow{i} 0 wr{i} 0 vdd{i} 0 row_driver
"""
DEVICE_PRINTS = """\
let nmos{i} = i(vyn{i}) / 2
let pmos{i} = i(vyp{i}) / 2
let row{i} = i(vwr{i})
print nmos{i} pmos{i} row{i}
"""


def devices_deck(header, netlist, levels):
    lines = [head("model periphery currents", header, netlist)] + copies(DEVICES, levels)
    lines += [".control", "op"] + copies(DEVICE_PRINTS, levels) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FAN-OUT OF FOUR
FO4 = """\
vdd{i} vdd{i} 0 {v}
vin{i} in{i} 0 pulse(0 {v} 2n 1n 1n 40n 80n)
xshape{i} in{i} a{i} vdd{i} 0 driver
xstage{i} a{i} b{i} vdd{i} 0 driver
""" + repeat("xload{i}_{j} b{i} c{i}_{j} vdd{i} 0 driver", range(4)) + """\
.meas tran fall{i} trig v(a{i}) val={half} rise=1 targ v(b{i}) val={half} fall=1
.meas tran rise{i} trig v(a{i}) val={half} fall=1 targ v(b{i}) val={half} rise=1
"""


def fo4_deck(header, netlist, levels):
    lines = [head("model fan-out of four", header, netlist)] + copies(FO4, levels)
    return "\n".join(lines + [".tran 0.01n 90n", ".end"]) + "\n"


# REPLICA PATH
# The replica column is built from its leaf cells. DWL falls from VDD at 5 ns and steps to the code's level when
# the model places FIRE, and the run times DWL to DONE on VDDL through the detector, the DONE delay and the level
# shifter.
REPLICA_CELLS = 4  # replica cells on DWL, as in the drawn core
REPLICA = """\
vdd{i} vdd{i} 0 {v}
vdwl{i} dwl{i} 0 pwl(0 {v} 5n {v} 6n 0 {step_start:.4e} 0 {step_end:.4e} {boost:.4f})
vpre{i} pre{i} 0 pwl(0 0 3n 0 4n {v})
""" + repeat("xcell{i}_{j} rbl{i} rblb{i} dwl{i} vdd{i} 0 replica_cell", range(REPLICA_CELLS)) \
    + repeat("xcell{i}_{j} rbl{i} rblb{i} vdd{i} vdd{i} 0 replica_cell", range(REPLICA_CELLS, 16)) + """\
xprecharge{i} rbl{i} rblb{i} pre{i} vdd{i} precharge
crbl{i} rbl{i} 0 {wire:.4e}
crblb{i} rblb{i} 0 {wire:.4e}
xdetector{i} rbl{i} rblb{i} dwl{i} pre{i} done_v{i} done_vn{i} vdd{i} 0 replica_detector
xdelay{i} done_v{i} done_vn{i} late{i} late_n{i} vdd{i} 0 done_delay
xshift{i} late{i} late_n{i} done{i} vddl 0 level_up
xload{i} load{i} done{i} vddl 0 sg13g2_buf_1
.meas tran replica{i} trig v(dwl{i}) val={half} fall=1 targ v(done{i}) val={half_vddl} rise=1
"""


def replica_deck(header, netlist, levels, vddl, levels_v, fire_s, wire_f):
    lines = [head("model replica path", header, netlist), f"vddl vddl 0 {vddl}"]
    lines += copies(REPLICA, levels, boost=list(levels_v), step_start=[5.5e-9 + t for t in fire_s],
                    step_end=[6.5e-9 + t for t in fire_s], wire=wire_f, half_vddl=vddl / 2)
    return "\n".join(lines + [".tran 0.05n 400n", ".end"]) + "\n"


# SENSE PATH
# One sense amplifier reads a 100 mV split through the output latch, the DOUT level shifter and the pin buffer,
# timed from SAE_N at the sense enable to DOUT on VDDL. The other seven latch inputs stay idle at VDD. The sense
# footer is held on, as FIRE holds it through the whole access.
SENSE = """\
vdd{i} vdd{i} 0 {v}
vsbl{i} sbl{i} 0 {v}
vsblb{i} sblb{i} 0 {low:.4f}
vsae{i} sae_n{i} 0 pwl(0 {v} 5n {v} 6n 0)
xenable{i} sae_n{i} 0 sae{i} vdd{i} 0 sense_enable
xfoot{i} foot{i} vddl 0 sense_footer
xsense{i} sbl{i} sblb{i} sae{i} set_n{i} reset_n{i} foot{i} vdd{i} 0 sense_amp
xlatch{i} set_n{i} {idle} reset_n{i} {idle} dout_v{i} dout_vn{i} vdd{i} 0 output_latch
.ic v(dout_v{i})=0 v(dout_vn{i})={v}
xshift{i} dout_v{i} dout_vn{i} level{i} vddl 0 level_up
xdriver{i} dout{i} level{i} vddl 0 sg13g2_buf_2
xload{i} load{i} dout{i} vddl 0 sg13g2_buf_1
.meas tran sense{i} trig v(sae_n{i}) val={half} fall=1 targ v(dout{i}) val={half_vddl} rise=1
"""


def sense_deck(header, netlist, levels, vddl):
    lines = [head("model sense path", header, netlist), f"vddl vddl 0 {vddl}"]
    lines += copies(SENSE, levels, low=[v - 0.1 for v in levels], half_vddl=vddl / 2,
                    idle=[" ".join([f"vdd{i}"] * 7) for i in range(len(levels))])
    return "\n".join(lines + [".tran 0.05n 300n", ".end"]) + "\n"


# GATE PATHS
# The logic steps are timed on their own cells, each with the loads it has in the macro. CLK rises on VDDL
# through the sequencer's and2 and nor2b, the WLE down driver and the enable driver into 17 nand3, and the
# selected and the dummy row fall together; the booster times FIRE from the dummy wordline. DONE rises on
# VDDL through the sequencer's nand3 and nor2 and the SAE down driver into the eight sense enables.
GATE_PATHS = """\
vdd{i} vdd{i} 0 {v}
vclk{i} clk_source{i} 0 pwl(0 0 5n 0 6n {vddl})
rclk{i} clk_source{i} clk{i} 1k
cclk{i} clk{i} 0 30f
xfire_gate{i} strobe{i} vddl clk{i} vddl 0 sg13g2_and2_1
xwle_gate{i} wle{i} 0 strobe{i} vddl 0 sg13g2_nor2b_1
xwe_gate{i} we{i} 0 strobe{i} vddl 0 sg13g2_and2_1
xpre_gate{i} pre{i} strobe{i} 0 wle{i} 0 vddl 0 sg13g2_nor4_1
xdown_fire{i} strobe{i} fire_n{i} vdd{i} 0 down_driver
xsense_on{i} sense_on{i} strobe{i} vddl 0 sg13g2_buf_1
xdown_wle{i} wle{i} wle_n{i} vdd{i} 0 down_driver
xenable{i} wle_n{i} wle_v{i} vdd{i} 0 driver
xselect{i} wle_v{i} vdd{i} vdd{i} sel_n{i} vdd{i} 0 nand3
xdummy_gate{i} wle_v{i} vdd{i} vdd{i} dsel_n{i} vdd{i} 0 nand3
""" + repeat("xidle{i}_{j} wle_v{i} 0 vdd{i} idle{i}_{j} vdd{i} 0 nand3", range(15)) + """\
xdriver{i} sel_n{i} wl{i} vboost{i} vdd{i} 0 row_driver
xdummy_driver{i} dsel_n{i} dwl{i} vboost{i} vdd{i} 0 row_driver
cwl{i} wl{i} 0 {wordline_wire:.4e}
cdwl{i} dwl{i} 0 {dummy_wire:.4e}
""" + repeat("xrow{i}_{j} vdd{i} vdd{i} wl{i} vdd{i} 0 bitcell", range(16)) \
    + repeat("xdummy{i}_{j} vdd{i} vdd{i} dwl{i} vdd{i} 0 bitcell", range(16)) + """\
""" + repeat("xreplica{i}_{j} vdd{i} vdd{i} dwl{i} vdd{i} 0 replica_cell", range(REPLICA_CELLS)) + """\
xbooster{i} dwl{i} fire_n{i} 0 vdd{i} vboost{i} vdd{i} 0 booster
vdone{i} done{i} 0 pwl(0 0 5n 0 5.5n {vddl})
xsense_gate{i} sense_n{i} done{i} vddl vddl vddl 0 sg13g2_nand3_1
xwle_load{i} wle_load{i} done{i} vddl vddl 0 sg13g2_nor2b_1
xsae_gate{i} sae{i} 0 sense_n{i} vddl 0 sg13g2_nor2_1
xpre_load{i} pre_load{i} 0 0 0 sae{i} vddl 0 sg13g2_nor4_1
xdown_sae{i} sae{i} sae_n{i} vdd{i} 0 down_driver
csae_n{i} sae_n{i} 0 {sense_wire:.4e}
xgroup{i}_0 sae_n{i} 0 sae{i}_0 vdd{i} 0 sense_enable
""" + repeat("xgroup{i}_{j} sae_n{i} vdd{i} sae{i}_{j} vdd{i} 0 sense_enable", range(1, 8)) + """\
.meas tran wordline{i} trig v(clk{i}) val={half_vddl} rise=1 targ v(wl{i}) val={half} fall=1
.meas tran fire{i} trig v(wl{i}) val={half} fall=1 targ v(xbooster{i}.fire) val={half} rise=1
.meas tran enable{i} trig v(done{i}) val={half_vddl} rise=1 targ v(sae_n{i}) val={half} fall=1
"""


def gates_deck(header, netlist, levels, vddl, wordline_wire_f, dummy_wire_f, sense_wire_f):
    lines = [head("model gate paths", header, netlist), f"vddl vddl 0 {vddl}"]
    lines += copies(GATE_PATHS, levels, vddl=vddl, half_vddl=vddl / 2, wordline_wire=wordline_wire_f,
                    dummy_wire=dummy_wire_f, sense_wire=sense_wire_f)
    # The step bound is ten times the replica deck's: the error control still resolves each edge, and the
    # nine supplies in one matrix would otherwise take most of the bench's time.
    lines += [".tran 0.5n 400n", ".end"]
    return "\n".join(lines) + "\n"


# NODE CAPACITANCE
# A 1 MHz AC source on each node reads its devices' capacitance at the run's VDD; wires are added from the levels.
def capacitance_deck(header, netlist, vdd):
    cells = "\n".join(f"xcell{j} bl blb_{j} vdd vdd 0 bitcell" for j in range(16))
    row = "\n".join(f"xrow{j} vdd vdd wl vdd 0 bitcell" for j in range(16))
    replica = "\n".join(f"xreplica{j} rbl rblb vdd vdd 0 replica_cell" for j in range(16))
    return head("model node capacitance", header, netlist) + f"""vdd vdd 0 {vdd}
vbl bl 0 dc {vdd} ac 1
{cells}
xprecharge bl blb_0 vdd vdd precharge
xmux bl blb_0 vdd vdd vdd vdd sbl sblb vdd column_mux
xwrite bl blb_0 0 vdd 0 0 vdd 0 write_driver
vwl wl 0 dc 0 ac 1
{row}
xdriver 0 wl 0 vdd 0 row_driver
vrbl rbl 0 dc {vdd} ac 1
vrblb rblb 0 {vdd}
{replica}
xrprecharge rbl rblb vdd vdd precharge
xdetector rbl rblb vdd vdd done done_n vdd 0 replica_detector
vplate plate 0 dc 0 ac 1
xsegment plate 0 cap_cmim w=4.59e-6 l=4.59e-6
.control
ac lin 1 1e6 1e6
let bitline = abs(imag(i(vbl))) / (2 * pi * 1e6)
let wordline = abs(imag(i(vwl))) / (2 * pi * 1e6)
let replica = abs(imag(i(vrbl))) / (2 * pi * 1e6)
let segment = abs(imag(i(vplate))) / (2 * pi * 1e6)
print bitline wordline replica segment
.endc
.end
"""


# COMMITTED DECKS
# A committed bench is inlined as signoff inlines it: its level includes pasted in, the corner's header and cells first.
def inline_deck(deck, header, netlist, extra=()):
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            body += (deck.parent / match.group(1)).resolve().read_text().splitlines()
        elif line.strip().lower() == ".end":
            body += list(extra) + [line]
        else:
            body.append(line)
    return "\n".join(body) + "\n"


# READ STEPS
def read_steps(deck_text):
    """Measures of the steps of the read deck's read of 1, added as measures only, to show where the model departs.
    They start where the deck's own rise_start measure starts, just ahead of that read's edge."""
    start = re.search(r"^\.meas tran rise_start when .* td=([0-9.]+)n", deck_text, re.MULTILINE)
    if not start:
        raise ValueError("the read deck has no rise_start measure")
    after = f"td={start.group(1)}n"
    return [
        f".meas tran step_wordline when v(xdut.wl15)='vdd/2' fall=1 {after}",
        f".meas tran step_fire when v(xdut.xbooster.fire)='vdd/2' rise=1 {after}",
        f".meas tran step_done when v(xdut.done_v)='vdd/2' rise=1 {after}",
        f".meas tran step_sense when v(xdut.xcolumns.sae7)='vdd/2' rise=1 {after}",
    ]


# PARSERS
def read_figures(text, names):
    """Values printed as 'name = number' (measures and prints); every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([A-Za-z_][\w.()]*)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def read_sweep(text, prefix, count, needed):
    """Values prefix0 .. prefixN-1 of a run over supplies; a slow supply may fail, the run's own may not."""
    found = {}
    for i in range(count):
        try:
            found[i] = read_figures(text, [f"{prefix}{i}"])[f"{prefix}{i}"]
        except ValueError:
            continue
    if needed not in found or len(found) < 3:
        raise ValueError(f"{prefix}: too few supplies timed ({len(found)} of {count})")
    return found


def read_table(text):
    """An ngspice wrdata table with one scale column and vector names in its first row."""
    lines = [l.split() for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise ValueError("the table has no rows")
    names = lines[0]
    rows = np.array([[float(x) for x in l] for l in lines[1:]])
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ValueError("the table's rows do not match its names")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_value(word):
    match = re.fullmatch(rf"({NUMBER})([fpnu]?)", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a value")
    return float(match.group(1)) * SCALES[match.group(2)]


def wire_capacitance(text, subckt, element):
    """Value of one capacitor of one subcircuit in a level's SPICE text, in farads."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == element.lower():
            return spice_value(words[3])
    raise ValueError(f"no capacitor {element} in {subckt}")


# CORE WIRES
# Nodes of the extracted core whose wiring the model takes, by the model's names for them.
CORE_NODES = {"bitline": "BL0", "wordline": "WL0", "dummy_wordline": "DWL", "replica": "RBL"}


def core_wires(text, subckt="core", nodes=CORE_NODES):
    """Wire capacitance on each node of the extracted core, in farads, with every capacitor that touches it.

    A coupling capacitor counts in full on both of its nodes, whatever the other one is.
    """
    wanted = {node.lower(): name for name, node in nodes.items()}
    totals = dict.fromkeys(nodes, 0.0)
    counted = dict.fromkeys(nodes, 0)
    inside = found = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"netlist line {number}: a capacitor without a value")
            try:
                value = spice_value(words[3])
            except ValueError:
                raise ValueError(f"netlist line {number}: capacitor value {words[3]!r} is not read") from None
            for node in {words[1].lower(), words[2].lower()} & wanted.keys():
                totals[wanted[node]] += value
                counted[wanted[node]] += 1
        elif inside and key.startswith("+"):
            raise ValueError(f"netlist line {number}: a continued line, which the wire sum does not read")
    if not found:
        raise ValueError(f"the netlist has no subcircuit {subckt}")
    bare = [nodes[name] for name, n in counted.items() if n == 0]
    if bare:
        raise ValueError(f"no capacitor on {', '.join(bare)} in {subckt}: not an extracted netlist")
    return totals


def detector_offset(temp_c, ratio=4.0, slope=1.5):
    """Replica split at which the 4:1 input pair of the detector balances, in weak inversion."""
    return slope * 8.617333e-5 * (temp_c + 273.15) * math.log(ratio)
