import numpy as np
from scipy.optimize import least_squares

from measure.report import MeasureError

BOLTZMANN_OVER_Q = 8.617333262e-5
BISECTIONS = 48
CURRENT_FLOOR_A = 1e-13
RESIDUAL_SHARE = 0.01
STATE_REACH_V = 0.4
DIBL_ROUNDING_V = 0.1
MIDDLE_WEIGHT = 0.1


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def softplus(x):
    return np.logaddexp(0.0, x)


def checked(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].size
    if size == 0:
        raise MeasureError(f"{name}: no points")
    for array in arrays:
        if array.shape != arrays[0].shape:
            raise MeasureError(f"{name}: arrays differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: NaN or infinite value in the data")
    return arrays


# CHANNEL
def drain_lowering(vds, dibl):
    # DIBL on |vds|, rounded over DIBL_ROUNDING_V so that the current stays smooth through vds = 0
    return dibl * (np.sqrt(vds**2 + DIBL_ROUNDING_V**2) - DIBL_ROUNDING_V)


def channel(vgb, vdb, vsb, vto, n, dibl, beta, theta, sat, ut):
    vp = (vgb + drain_lowering(vdb - vsb, dibl) - vto) / n
    forward = softplus((vp - vsb) / (2 * ut))
    reverse = softplus((vp - vdb) / (2 * ut))
    return (2 * n * beta * ut**2 * (forward**2 - reverse**2)
            / (1 + theta * ut * (forward + reverse))
            / np.sqrt(1 + (2 * sat * ut * (forward - reverse)) ** 2))


def bisect(function, low, high):
    # every function here falls as its unknown rises, so the sign at the midpoint picks the half
    low, high = np.minimum(low, high), np.maximum(low, high)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        rising = function(middle) > 0
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return 0.5 * (low + high)


def stack(top, gate, body, device, ut, rd=None):
    # current from top to ground through one device, or two in series each shunted by rd
    if rd is None:
        return channel(gate - body, top - body, -body, *device, ut)

    def upper(mid):
        return channel(gate - body, top - body, mid - body, *device, ut) + (top - mid) / rd

    def lower(mid):
        return channel(gate - body, mid - body, -body, *device, ut) + mid / rd

    mid = bisect(lambda mid: upper(mid) - lower(mid), np.zeros_like(top), top)
    return lower(mid)


def path_current(drive, gate, body, device, ut, rd=None, rt=None, current=None):
    if rt is None:
        return stack(drive, gate, body, device, ut, rd)
    if current is not None:
        # While fitting, the measured current sets the drop on the resistor, which saves a
        # nested search; at the fit's end the two ways agree.
        return stack(drive - current * rt, gate, body, device, ut, rd)
    node = bisect(lambda node: (drive - node) / rt - stack(node, gate, body, device, ut, rd),
                  np.zeros_like(drive), drive)
    return (drive - node) / rt


DEVICE = ["vto", "n", "dibl", "beta", "theta", "sat"]
THRESHOLD = ["vto", "n", "dibl"]
CHANNEL_START = {"vto": 0.5, "n": 1.3, "dibl": 0.05, "beta": 0.1, "theta": 0.5, "sat": 1.0}
CHANNEL_BOUNDS = {"vto": (-0.2, 1.2), "n": (1.0, 3.0), "dibl": (0.0, 0.5),
                  "beta": (1e-5, 100.0), "theta": (0.0, 20.0), "sat": (0.0, 20.0)}


def fit_channel(drive, gate, body, current, ut, stacked=False, resistor=False, start=None, shared=None):
    drive, gate, body, current = checked("channel sweep", drive, gate, body, current)
    if np.max(np.abs(current)) <= 0:
        raise MeasureError("channel sweep carries no current")

    # The switch rests with its gates at either rail and each gate follows its channel, so
    # the fit holds the sweeps near the rails and lets the middle of the range go.
    low, high = np.min(gate), np.max(gate)
    near_rail = (gate <= low + STATE_REACH_V) | (gate >= high - STATE_REACH_V)
    weight = np.where(near_rail, 1.0, MIDDLE_WEIGHT)
    shared = dict(shared or {})
    names = [name for name in DEVICE if name not in shared] + (["rd"] if stacked else []) + (["rt"] if resistor else [])
    start = dict(CHANNEL_START, **(start or {}))
    if stacked:
        # at zero gate the stack conducts only through its two drain-source resistors
        off = gate <= np.min(gate) + 1e-9
        start.setdefault("rd", float(np.median(drive[off] / current[off])) / 2)
    if resistor:
        on = gate >= np.max(gate) - 1e-9
        start.setdefault("rt", 0.8 * float(np.min(drive[on] / current[on])))
    bounds = dict(CHANNEL_BOUNDS, rd=(1e2, 1e9), rt=(1.0, 1e4))

    logged = {"beta", "rd", "rt"}
    x0 = [np.log(start[name]) if name in logged else start[name] for name in names]
    lower = [np.log(bounds[name][0]) if name in logged else bounds[name][0] for name in names]
    upper = [np.log(bounds[name][1]) if name in logged else bounds[name][1] for name in names]
    x0 = np.clip(x0, np.array(lower) + 1e-9, np.array(upper) - 1e-9)

    def unpack(x):
        values = {name: (np.exp(value) if name in logged else value) for name, value in zip(names, x)}
        return dict(values, **shared)

    def model(values, fitting=False):
        device = [values[name] for name in DEVICE]
        return path_current(drive, gate, body, device, ut, values.get("rd"), values.get("rt"),
                            current if fitting else None)

    def residual(x):
        # relative error from strong inversion down to the off leakage, which sets the distortion
        # of the off paths once the swing pulls a source below its p-well
        return weight * (np.arcsinh(model(unpack(x), fitting=True) / CURRENT_FLOOR_A)
                         - np.arcsinh(current / CURRENT_FLOOR_A))

    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=400)
    if not result.success:
        raise MeasureError(f"channel fit did not converge: {result.message}")
    values = unpack(result.x)
    error = np.abs(model(values) - current)
    judged = near_rail & (np.abs(current) >= RESIDUAL_SHARE * np.max(np.abs(current)))
    values["residual"] = float(np.max(error[judged] / np.abs(current[judged])))
    return values


# JUNCTIONS
def junction_capacitance(forward, cj, vbi, m):
    forward = np.asarray(forward, dtype=float)
    knee = 0.5 * vbi
    inside = np.minimum(forward, knee)
    return np.where(forward < knee, cj * (1 - inside / vbi) ** (-m), cj * 0.5 ** (-m))


def fit_junctions(levels, capacitance, groups):
    # Each well holds both junctions of one device, at the level of the channel terminals;
    # wells of one path share its junction, and each well keeps its own fixed remainder.
    levels = checked("junction levels", levels)[0]
    wells = [well for members in groups.values() for well in members]
    if not wells:
        raise MeasureError("junction fit: no wells")
    for well in wells:
        if well not in capacitance:
            raise MeasureError(f"junction fit: no data for {well}")
        checked(f"junction data of {well}", capacitance[well], levels)
    measured = np.concatenate([np.asarray(capacitance[well], dtype=float) for well in wells])
    paths = list(groups)

    def design(vbi, m):
        shape = junction_capacitance(-levels, 1.0, vbi, m)
        matrix = np.zeros((measured.size, len(paths) + len(wells)))
        row = 0
        for column, path in enumerate(paths):
            for well in groups[path]:
                index = wells.index(well)
                matrix[row:row + levels.size, column] = 2 * shape
                matrix[row:row + levels.size, len(paths) + index] = 1.0
                row += levels.size
        return matrix

    def solve(x):
        matrix = design(*x)
        coefficients, *_ = np.linalg.lstsq(matrix, measured, rcond=None)
        return coefficients, matrix @ coefficients

    def residual(x):
        return (solve(x)[1] - measured) / measured

    result = least_squares(residual, [0.7, 0.35], bounds=([0.2, 0.05], [3.0, 0.95]), max_nfev=200)
    if not result.success:
        raise MeasureError(f"junction fit did not converge: {result.message}")
    coefficients, fitted = solve(result.x)
    if np.any(coefficients < 0):
        raise MeasureError("junction fit gave a negative capacitance")
    return {
        "vbi": float(result.x[0]), "m": float(result.x[1]),
        "cj": {path: float(coefficients[index]) for index, path in enumerate(paths)},
        "fixed": {well: float(coefficients[len(paths) + index]) for index, well in enumerate(wells)},
        "residual": float(np.max(np.abs(fitted - measured) / measured)),
    }


# GATE
def gate_capacitance(vgc, cov, cch, vtc, vsm):
    return 2 * cov + cch / (1 + np.exp(-(np.asarray(vgc, dtype=float) - vtc) / vsm))


def fit_gate_charge(levels, capacitance):
    levels, capacitance = checked("gate capacitance", levels, capacitance)
    low, high = float(np.min(capacitance)), float(np.max(capacitance))
    if low <= 0:
        raise MeasureError("gate capacitance is not positive")
    # capacitances scaled to the largest, so that the solver sees numbers near 1
    scaled = capacitance / high
    x0 = [low / high / 2, (high - low) / high, float(np.median(levels)), 0.1]

    def residual(x):
        return gate_capacitance(levels, *x) - scaled

    result = least_squares(residual, x0, bounds=([0, 0, -1, 0.01], [2, 2, 3, 1]))
    if not result.success:
        raise MeasureError(f"gate capacitance fit did not converge: {result.message}")
    cov, cch, vtc, vsm = result.x * [high, high, 1, 1]
    fitted = gate_capacitance(levels, cov, cch, vtc, vsm)
    return {"cov": float(cov), "cch": float(cch), "vtc": float(vtc), "vsm": float(vsm),
            "residual": float(np.max(np.abs(fitted - capacitance) / capacitance))}


def gate_admittance(frequency, bus, gate, tau):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * (bus + gate / (1 + 1j * omega * tau))


def fit_gate_pole(frequency, admittance):
    frequency = checked("gate sweep", frequency)[0]
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise MeasureError("gate sweep: admittance missing or not finite")
    omega = 2 * np.pi * frequency
    low = float(np.imag(admittance[0]) / omega[0])
    conductance = float(np.real(admittance[-1]))
    if low <= 0 or conductance <= 0:
        raise MeasureError("gate sweep shows no capacitance or no gate resistance")
    x0 = np.log([0.05 * low, low, low / conductance])

    def residual(x):
        error = (gate_admittance(frequency, *np.exp(x)) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, x0, x_scale="jac")
    if not result.success:
        raise MeasureError(f"gate pole fit did not converge: {result.message}")
    bus, gate, tau = np.exp(result.x)
    fitted = gate_admittance(frequency, bus, gate, tau)
    return {"bus": float(bus), "gate": float(gate), "tau": float(tau),
            "residual": float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))}
