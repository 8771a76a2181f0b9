import math

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform, emf_for_dbm

COMPRESSION_DB = 1.0
FORWARD_CURRENT = 1e-6


def through_gain_db(wave, freq, dbm, start, stop):
    amplitude = wave.amplitude(freq, start, stop)
    if amplitude <= 0:
        raise MeasureError(f"no output at {freq:.6g} Hz between {start:.6g} s and {stop:.6g} s")
    return 20 * math.log10(2 * amplitude / emf_for_dbm(dbm))


# POWER LEVELS
def stepped_levels(start_dbm, step_db, steps, dwell, reference_dbm=None, reference_dwell=None):
    if steps < 1:
        raise MeasureError(f"{steps} power steps")
    if step_db <= 0 or dwell <= 0:
        raise MeasureError("power step and dwell must be positive")
    power_dbm = list(start_dbm + step_db * np.arange(steps))
    durations = [dwell] * steps
    if (reference_dbm is None) != (reference_dwell is None):
        raise MeasureError("a reference level needs both its power and its dwell")
    if reference_dbm is not None:
        if reference_dwell <= 0:
            raise MeasureError("reference dwell must be positive")
        if reference_dbm >= start_dbm:
            raise MeasureError(f"reference level {reference_dbm:g} dBm is not below the first step, {start_dbm:g} dBm")
        power_dbm.insert(0, reference_dbm)
        durations.insert(0, reference_dwell)
    return np.array(power_dbm, dtype=float), np.array(durations, dtype=float)


def level_bounds(durations):
    durations = np.asarray(durations, dtype=float)
    if durations.ndim != 1 or durations.size < 2:
        raise MeasureError(f"{durations.size} power levels; compression needs at least 2")
    if np.any(durations <= 0):
        raise MeasureError("every level must last a positive time")
    stops = np.cumsum(durations)
    return stops - durations, stops


def _check_levels(power_dbm, durations, window):
    power_dbm = np.asarray(power_dbm, dtype=float)
    starts, stops = level_bounds(durations)
    if power_dbm.shape != starts.shape:
        raise MeasureError(f"{power_dbm.size} powers for {starts.size} levels")
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasureError("power levels must rise")
    if not 0 < window <= np.min(stops - starts):
        raise MeasureError(f"window {window:.6g} s does not fit in the shortest level, {np.min(stops - starts):.6g} s")
    return power_dbm, starts, stops


# GAIN AT EACH LEVEL
def level_gains(time, out, freq, power_dbm, durations, window):
    power_dbm, _, stops = _check_levels(power_dbm, durations, window)
    wave = Waveform(time, out, "output")
    gain_db = np.array([through_gain_db(wave, freq, dbm, stop - window, stop) for dbm, stop in zip(power_dbm, stops)])
    return power_dbm, gain_db


def settling_db(time, out, freq, power_dbm, durations, window):
    # Gain in windows that end where the last third of a level begins, and then every
    # window on to its end. Their spread is how far the level was still moving.
    power_dbm, starts, stops = _check_levels(power_dbm, durations, window)
    wave = Waveform(time, out, "output")
    spread = np.empty(power_dbm.size)
    for level, (dbm, start, stop) in enumerate(zip(power_dbm, starts, stops)):
        third = start + 2 * (stop - start) / 3
        if third - window < start - 1e-9 * (stop - start):
            raise MeasureError(f"window {window:.6g} s does not fit ahead of the last third of the level at {dbm:g} dBm")
        count = math.ceil((stop - third) / window * (1 - 1e-9))
        ends = [stop - k * window for k in range(count)] + [third]
        gains = [through_gain_db(wave, freq, dbm, end - window, end) for end in ends]
        spread[level] = max(gains) - min(gains)
    return spread


def input_p1db(power_dbm, gain_db, drop_db=COMPRESSION_DB):
    target = gain_db[0] - drop_db
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasureError(
            f"gain falls only {gain_db[0] - gain_db.min():.3g} dB by {power_dbm[-1]:.6g} dBm;"
            f" no {drop_db:g} dB compression within the steps"
        )

    k = below[0]
    fraction = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
    return float(power_dbm[k - 1] + fraction * (power_dbm[k] - power_dbm[k - 1]))


# P-WELL FORWARD BIAS
def diode_threshold(voltage, current, target=FORWARD_CURRENT):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 2:
        raise MeasureError("diode sweep voltage and current differ in length or are too short")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("diode sweep voltage does not rise")
    above = np.flatnonzero(current >= target)
    if above.size == 0:
        raise MeasureError(f"the diode passes at most {current.max():.3g} A, never {target:.3g} A")
    k = above[0]
    if k == 0 or current[k - 1] <= 0:
        raise MeasureError(f"the diode already passes {current[k]:.3g} A at {voltage[k]:.6g} V, the sweep's first point above zero")

    # The current is exponential in the voltage, so interpolate its logarithm.
    low, high = math.log(current[k - 1]), math.log(current[k])
    fraction = (math.log(target) - low) / (high - low)
    return float(voltage[k - 1] + fraction * (voltage[k] - voltage[k - 1]))


def well_peaks(time, well, dnw, durations):
    time, well, dnw = (np.asarray(values, dtype=float) for values in (time, well, dnw))
    if not time.shape == well.shape == dnw.shape:
        raise MeasureError("p-well, VDNW and time differ in length")
    rise = well - dnw
    starts, stops = level_bounds(durations)
    if time[-1] < stops[-1] * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the last level ends at {stops[-1]:.6g} s")
    peaks = np.empty(starts.size)
    for level, (start, stop) in enumerate(zip(starts, stops)):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no time point between {start:.6g} s and {stop:.6g} s")
        peaks[level] = np.max(rise[inside])
    return peaks


def forward_bias_dbm(power_dbm, peaks, thresholds):
    # The lowest power at which any p-well passes its own threshold, with the crossing
    # interpolated between levels; None when no level reaches it.
    power_dbm = np.asarray(power_dbm, dtype=float)
    if set(peaks) != set(thresholds):
        raise MeasureError("p-well peaks and thresholds name different wells")
    if not peaks:
        raise MeasureError("no p-wells to judge")
    crossings = []
    for well, levels in peaks.items():
        levels = np.asarray(levels, dtype=float)
        if levels.shape != power_dbm.shape:
            raise MeasureError(f"p-well {well} has {levels.size} levels, not {power_dbm.size}")
        above = np.flatnonzero(levels > thresholds[well])
        if above.size == 0:
            continue
        k = above[0]
        if k == 0:
            crossings.append(float(power_dbm[0]))
            continue
        fraction = (thresholds[well] - levels[k - 1]) / (levels[k] - levels[k - 1])
        crossings.append(float(power_dbm[k - 1] + fraction * (power_dbm[k] - power_dbm[k - 1])))
    return min(crossings) if crossings else None


# FIGURES
def level_label(dbm):
    text = f"{dbm:g}".replace("-", "minus").replace(".", "p")
    return f"{text}dbm"


def _forward_figure(power_dbm, peaks, thresholds, figure, figures, notes, subject):
    power = forward_bias_dbm(power_dbm, peaks, thresholds)
    if power is None:
        power = float(power_dbm[-1])
        notes.append(
            f"{subject} its {FORWARD_CURRENT * 1e6:g} uA voltage by {power:g} dBm,"
            f" so {figure} is the top level, not a crossing"
        )
    figures[figure] = power


def compression_levels(time, out, freq, power_dbm, durations, window, wells=None, dnw=None, thresholds=None, watch=None):
    power_dbm, gain_db = level_gains(time, out, freq, power_dbm, durations, window)
    figures = {
        "p1db_dbm": input_p1db(power_dbm, gain_db),
        "gain_ss_db": float(gain_db[0]),
        "gain_settle_db": float(np.max(settling_db(time, out, freq, power_dbm, durations, window))),
    }
    notes = []
    if wells:
        peaks = {well: well_peaks(time, trace, dnw, durations) for well, trace in wells.items()}
        highest = np.max(np.array(list(peaks.values())), axis=0)
        for dbm, value in zip(power_dbm, highest):
            figures[f"well_peak_{level_label(dbm)}_v"] = float(value)
        figures["forward_threshold_v"] = float(min(thresholds.values()))
        _forward_figure(power_dbm, peaks, thresholds, "forward_bias_dbm", figures, notes, "no p-well reaches")

    # One p-well on its own, against its own threshold
    if watch is not None:
        if not wells or watch not in wells:
            raise MeasureError(f"the watched p-well {watch} is not among --wells ({', '.join(wells or []) or 'none'})")
        figures["watch_well_peak_v"] = float(np.max(peaks[watch]))
        for dbm, value in zip(power_dbm, peaks[watch]):
            figures[f"watch_well_peak_{level_label(dbm)}_v"] = float(value)
        _forward_figure(
            power_dbm, {watch: peaks[watch]}, {watch: thresholds[watch]}, "watch_forward_bias_dbm", figures, notes,
            f"p-well {watch} does not reach",
        )
    return figures, notes


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.compression", description="Input 1 dB compression from a stepped-power transient.")
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(rf_out)")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--start-dbm", type=float, required=True, help="available power of the first step")
    parser.add_argument("--step-db", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--dwell", type=float, required=True, help="seconds per step; the first level starts at time 0")
    parser.add_argument("--reference-dbm", type=float, help="a level ahead of the steps, with its own dwell")
    parser.add_argument("--reference-dwell", type=float)
    parser.add_argument("--window", type=float, required=True, help="seconds at the end of each level, whole periods")
    parser.add_argument("--wells", help="p-well names, with commas between them")
    parser.add_argument("--watch", help="one of the wells, whose own peaks and forward bias are printed as well")
    parser.add_argument("--well-node", default="v(xdut.{well})")
    parser.add_argument("--dnw", default="v(xdut.vdnw)")
    parser.add_argument("--diodes", help="raw file of the DC run of each p-well's junction diode")
    parser.add_argument("--diode-voltage", default="v(fwd)")
    parser.add_argument("--diode-current", default="i(id_{well})")
    arguments = parser.parse_args(argv)

    power_dbm, durations = stepped_levels(
        arguments.start_dbm, arguments.step_db, arguments.steps, arguments.dwell,
        arguments.reference_dbm, arguments.reference_dwell,
    )
    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    out = rawfile.vector(vectors, arguments.node, arguments.raw)

    watch = None if arguments.watch is None else arguments.watch.strip().lower()
    wells = dnw = thresholds = None
    if arguments.wells is not None:
        names = [name.strip().lower() for name in arguments.wells.split(",") if name.strip()]
        if not names or arguments.diodes is None:
            raise MeasureError("--wells needs at least one name and --diodes")
        wells = {name: rawfile.vector(vectors, arguments.well_node.format(well=name), arguments.raw) for name in names}
        dnw = rawfile.vector(vectors, arguments.dnw, arguments.raw)
        sweep = rawfile.read(arguments.diodes)
        voltage = rawfile.vector(sweep, arguments.diode_voltage, arguments.diodes)
        thresholds = {
            name: diode_threshold(voltage, rawfile.vector(sweep, arguments.diode_current.format(well=name), arguments.diodes))
            for name in names
        }

    figures, notes = compression_levels(
        time, out, arguments.freq, power_dbm, durations, arguments.window, wells, dnw, thresholds, watch
    )
    figures["points"] = int(time.size)
    emit(figures)
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    run("measure.compression", main)
