import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# DEVICE LAW
# One smooth law from weak to strong inversion (EKV form): I = K (n Ut ln(1 + exp((V - Vt) / (n Ut))))^2.
def current(drive, k, vt, n, ut):
    x = (np.asarray(drive, dtype=float) - vt) / (n * ut)
    return k * (n * ut * np.logaddexp(0.0, x)) ** 2


def fit_law(drive, measured, ut):
    drive = np.asarray(drive, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if drive.size < 3 or drive.size != measured.size:
        raise ValueError("a device law needs at least three matching points")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise ValueError("device currents must be finite and positive")

    def residual(p):
        return np.log(current(drive, np.exp(p[0]), p[1], np.exp(p[2]), ut)) - np.log(measured)

    start = [np.log(measured.max() / max(drive.max() - 0.3, 0.05) ** 2), 0.3, np.log(1.4)]
    result = least_squares(residual, start, bounds=([-60, -1.0, np.log(1.0)], [10, 1.5, np.log(3.0)]))
    k, vt, n = np.exp(result.x[0]), result.x[1], np.exp(result.x[2])
    worst = float(np.max(np.abs(result.fun)))
    return {"k": k, "vt": vt, "n": n, "ut": ut, "worst_log_error": worst}


def law(params, drive):
    return current(drive, params["k"], params["vt"], params["n"], params["ut"])


# STAGE CAPACITANCE
# Least squares of t = C V / I in relative error, so that the slowest supply does not outweigh the others.
def fit_capacitance(volts, currents, delays):
    g = np.asarray(volts, dtype=float) / np.asarray(currents, dtype=float)
    t = np.asarray(delays, dtype=float)
    if g.size == 0 or g.size != t.size or not np.all(np.isfinite(t)) or np.any(t <= 0):
        raise ValueError("stage delays must be finite, positive and match the currents")
    return float(np.sum(g / t) / np.sum((g / t) ** 2))


# FLIP POINTS
def flip_level(levels, q, qb):
    """First sweep level where the cell's two nodes cross, interpolated."""
    levels = np.asarray(levels, dtype=float)
    split = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if levels.size < 2 or levels.size != split.size:
        raise ValueError("a flip sweep needs matching levels and node voltages")
    crossing = np.nonzero(np.sign(split[1:]) != np.sign(split[:-1]))[0]
    if crossing.size == 0:
        return None
    i = crossing[0]
    return float(levels[i] + (levels[i + 1] - levels[i]) * split[i] / (split[i] - split[i + 1]))
