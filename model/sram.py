import numpy as np
from scipy.stats import norm

from . import benches, fit

CODES = {"00": 0, "01": 1, "10": 2, "11": 3}
HALF_PERIOD_NS = 100.0
FAILURE_TARGET = 1e-6

# Pelgrom coefficients of the kit's sg13_lv mismatch models (delvto), in V um.
AVT_NMOS = 0.0039
AVT_PMOS = 0.0022

# GATE DELAYS
# The logical-effort count stands in only where no gate path was timed, as in run folders older than the
# gates deck. Logical effort in units of tau, a fifth of the measured fan-out-of-four stage, as (VDD, VDDL). Each gate is
# p + g h with h from the gate areas in the netlists.
# clock to wordline: and2 and nor2b of the sequencer; down driver (h 1), WLE driver into 17 nand3 (h 13),
#   nand3 (h 1.2), row driver TOP stage into the 3 um pull-down (two in series, h 5.4).
# dummy to FIRE: detector inverter (h 0.4), D1 (h 1.3), FIRE nor (h 1.4).
# DONE to SAE_N: sequencer nand3 and nor2, down driver into eight sense enables (h 11.4).
GATES = {
    "clock_to_wordline": (2 + 14 + 5 + 9.2, 3.33 + 5 + 7),
    "dummy_to_fire": (1.4 + 2.3 + 4.4, 0),
    "done_to_sense": (12.4, 4.7 + 5.3),
}
# Gates that switch in one read beyond the access path: predecoders, column decode, sense enables, latches.
PERIPHERY_STAGES = 60


def sigma(avt, w_um, l_um):
    return avt / np.sqrt(w_um * l_um)


def line_capacitances(nodes, wires):
    """Each line's devices from the capacitance deck with its wire from the extracted core, each counted once."""
    return {
        "bitline_f": nodes["bitline"] + wires["bitline"],
        "wordline_f": nodes["wordline"] + wires["wordline"],
        "dummy_wordline_f": nodes["wordline"] + wires["dummy_wordline"],
        "replica_f": nodes["replica"] + wires["replica"],
    }


def boost_per_volt(boost, vdd):
    """Each code's wordline level over VDD, from the boost deck's levels at the run's VDD."""
    return {code: boost[f"wl{code}"] / vdd for code in CODES}


def fit_parameters(levels, devices, delays, nodes, boost, read_table, write_table, wires, ut, vdd, temp):
    volts = np.array(levels)
    count = len(levels)
    inverter = np.array([(devices[f"nmos{i}"] + devices[f"pmos{i}"]) / 2 for i in range(count)])
    stage = np.array([(delays[f"fall{i}"] + delays[f"rise{i}"]) / 2 for i in range(count)])
    row = np.array([devices[f"row{i}"] for i in range(count - 1)])
    params = {
        "inverter_law": fit.fit_law(volts, inverter, ut),
        "row_law": fit.fit_law(volts[:-1], row, ut),
        "stage_capacitance": fit.fit_capacitance(volts, inverter, stage),
    }

    # CELL SWEEPS
    supplies = volts[:-1]
    read_scale = read_table["v(wl)"]
    write_scale = write_table["v(wl)"]
    read_flip, write_flip, drive, current = [], [], [], []
    for i, v in enumerate(supplies):
        q, qb = read_table[f"v(xcell{i}.q)"], read_table[f"v(xcell{i}.qb)"]
        flip = fit.flip_level(read_scale, q, qb)
        read_flip.append(-0.4 if flip is None else flip)
        held = (q < qb) & (read_scale <= 0) & (read_table["time"] > benches.SETTLE)
        drive += list(v - read_scale[held])
        current += list(read_table[f"i(vbl{i})"][held])
        flip = fit.flip_level(write_scale, write_table[f"v(xcell{i}.q)"], write_table[f"v(xcell{i}.qb)"])
        write_flip.append(-0.4 if flip is None else flip)
    params["read_law"] = fit.fit_law(drive, current, ut)
    params["supplies"] = supplies
    params["read_flip"] = np.array(read_flip)
    params["write_flip"] = np.array(write_flip)

    # BOOST AND NODES
    params["boost_per_volt"] = boost_per_volt(boost, vdd)
    params.update(line_capacitances(nodes, wires))
    params["segment_f"] = nodes["segment"]
    params["detector_v"] = benches.detector_offset(temp)
    params["read_sigma_v"] = float(np.hypot(sigma(AVT_PMOS, 0.15, 0.13), sigma(AVT_NMOS, 0.5, 0.15)))
    params["write_sigma_v"] = float(np.hypot(sigma(AVT_PMOS, 0.15, 0.13), sigma(AVT_PMOS, 0.15, 0.5)))
    # The write current is the access device's peak pull on Q against the pull-up, just before the flip.
    here = list(supplies).index(round(vdd, 4))
    params["write_current_a"] = float(np.max(write_table[f"i(vbl{here})"]))
    return params


def fit_blocks(model, levels, replica, sense):
    """Effective current laws of the replica and sense paths from their run times (by supply index).

    The detector's mirror and the sense latch do not scale with VDD as an inverter does, so each path gets a
    law of its own, as the current that charges one fan-out-of-four capacitance in the path's time.
    """
    def block(times, ahead):
        volts = np.array([levels[i] for i in times])
        rest = np.array([times[i] - 1e-9 * ahead(levels[i]) for i in times])
        kept = rest > 0
        if kept.sum() < 3:
            raise ValueError("a path is faster than the steps ahead of it at most supplies")
        current = model.p["stage_capacitance"] * volts[kept] / rest[kept]
        return fit.fit_law(volts[kept], current, model.p["inverter_law"]["ut"])

    model.p["replica_law"] = block(replica, lambda v: model.dummy_to_fire_ns(v) + model.bitline_split_ns(v, "10"))
    model.p["sense_law"] = block(sense, lambda v: 0.0)
    return model


def fit_gates(model, levels, wordline, fire, enable):
    """Logic steps from the gate paths' run times (by supply index), as tables over supply.

    Clock to wordline keeps what the path takes beyond the wordline's own C V / I, so that the two steps add
    up to the timed path.
    """
    def table(times, ahead):
        kept = sorted(times)
        volts = np.array([levels[i] for i in kept])
        rest = np.array([1e9 * times[i] - ahead(levels[i]) for i in kept])
        if len(kept) < 3 or np.any(np.diff(volts) <= 0):
            raise ValueError("a gate path needs at least three timed supplies")
        if not np.all(np.isfinite(rest)) or np.any(rest <= 0):
            raise ValueError("a gate path is faster than the steps inside it")
        return {"supplies": volts, "log_ns": np.log(rest)}

    model.p["gate_tables"] = {
        "clock_to_wordline": table(wordline, model.wordline_ns),
        "dummy_to_fire": table(fire, lambda v: 0.0),
        "done_to_sense": table(enable, lambda v: 0.0),
    }
    return model


class Model:
    def __init__(self, params):
        self.p = params

    # DEVICES AND NODES
    def stage_ns(self, v):
        return 1e9 * self.p["stage_capacitance"] * v / fit.law(self.p["inverter_law"], v)

    def boost_v(self, v, code):
        return self.p["boost_per_volt"][code] * v

    def read_current(self, v, code):
        return fit.law(self.p["read_law"], v - self.boost_v(v, code))

    def tau_ns(self, v):
        return self.stage_ns(v) / 5

    def wordline_ns(self, v):
        return 1e9 * self.p["wordline_f"] * v / fit.law(self.p["row_law"], v)

    def gate_ns(self, name, v):
        """A timed gate path, interpolated in log over supply; the ends hold outside the timed range."""
        table = self.p["gate_tables"][name]
        return float(np.exp(np.interp(v, table["supplies"], table["log_ns"])))

    def logic_ns(self, name, vdd, vddl):
        if "gate_tables" in self.p:
            return self.gate_ns(name, vdd)
        n, nl = GATES[name]
        if name == "dummy_to_fire":
            # The detector waits for the row's tail, about half a swing more at the driver's current.
            return self.wordline_ns(vdd) / 2 + n * self.tau_ns(vdd)
        return n * self.tau_ns(vdd) + nl * self.tau_ns(vddl)

    def dummy_to_fire_ns(self, v):
        return self.logic_ns("dummy_to_fire", v, None)

    def bitline_split_ns(self, v, code):
        return 1e9 * self.p["replica_f"] * self.p["detector_v"] / self.read_current(v, code)

    def block_ns(self, name, v):
        return 1e9 * self.p["stage_capacitance"] * v / fit.law(self.p[name], v)

    def steps_ns(self, vdd, vddl, code):
        return {
            "clock_to_wordline": self.logic_ns("clock_to_wordline", vdd, vddl),
            "wordline": self.wordline_ns(vdd),
            "dummy_to_fire": self.dummy_to_fire_ns(vdd),
            "bitline_split": self.bitline_split_ns(vdd, code),
            "replica_to_done": self.block_ns("replica_law", vdd),
            "done_to_sense": self.logic_ns("done_to_sense", vdd, vddl),
            "sense_to_dout": self.block_ns("sense_law", vdd),
        }

    # ACCESS
    def access_ns(self, vdd, vddl, code):
        return float(sum(self.steps_ns(vdd, vddl, code).values()))

    # FAILURE RATES
    def read_margin_v(self, v, code):
        return self.boost_v(v, code) - np.interp(v, self.p["supplies"], self.p["read_flip"])

    def write_margin_v(self, v, code):
        return np.interp(v, self.p["supplies"], self.p["write_flip"]) - self.boost_v(v, code)

    def read_failure_rate(self, v, code):
        return float(norm.sf(self.read_margin_v(v, code) / self.p["read_sigma_v"]))

    def write_failure_rate(self, v, code):
        return float(norm.sf(self.write_margin_v(v, code) / self.p["write_sigma_v"]))

    def vmin_v(self, vddl, step=0.005):
        for v in np.arange(0.40, 0.75 + step / 2, step):
            for code in CODES:
                rates = self.read_failure_rate(v, code) + self.write_failure_rate(v, code)
                if rates < FAILURE_TARGET and self.access_ns(v, vddl, code) < HALF_PERIOD_NS:
                    return float(v)
        return None

    # ENERGY
    def read_energy_fj(self, v, code, vddl=1.2):
        steps = self.steps_ns(v, vddl, code)
        wordline_on = 1e-9 * (steps["dummy_to_fire"] + steps["bitline_split"] + steps["replica_to_done"]
                              + steps["clock_to_wordline"])
        current = self.read_current(v, code)
        bitlines = 16 * self.p["bitline_f"] * v * min(v, current * wordline_on / self.p["bitline_f"])
        replica = self.p["replica_f"] * v * min(v, current * wordline_on / self.p["replica_f"])
        wordlines = (self.p["wordline_f"] + self.p["dummy_wordline_f"]) * v * (v - self.boost_v(v, code))
        plates = CODES[code] * self.p["segment_f"] * v ** 2
        periphery = PERIPHERY_STAGES * self.p["stage_capacitance"] * v ** 2
        return 1e15 * float(bitlines + replica + wordlines + plates + periphery)
