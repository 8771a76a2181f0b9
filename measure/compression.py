import math

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform, emf_for_dbm

COMPRESSION_DB = 1.0


def through_gain_db(wave, freq, dbm, start, stop):
    amplitude = wave.amplitude(freq, start, stop)
    if amplitude <= 0:
        raise MeasureError(f"no output at {freq:.6g} Hz between {start:.6g} s and {stop:.6g} s")
    return 20 * math.log10(2 * amplitude / emf_for_dbm(dbm))


def gain_steps(time, out, freq, start_dbm, step_db, steps, dwell, window):
    if steps < 2:
        raise MeasureError(f"{steps} power steps; compression needs at least 2")
    if step_db <= 0 or dwell <= 0:
        raise MeasureError("power step and dwell must be positive")
    if not 0 < window <= dwell:
        raise MeasureError(f"window {window:.6g} s does not fit in a dwell of {dwell:.6g} s")

    wave = Waveform(time, out, "output")
    power_dbm = start_dbm + step_db * np.arange(steps)
    gain_db = np.empty(steps)
    for step, dbm in enumerate(power_dbm):
        stop = (step + 1) * dwell
        gain_db[step] = through_gain_db(wave, freq, dbm, stop - window, stop)
    return power_dbm, gain_db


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


def compression(time, out, freq, start_dbm, step_db, steps, dwell, window):
    power_dbm, gain_db = gain_steps(time, out, freq, start_dbm, step_db, steps, dwell, window)
    return {
        "p1db_dbm": input_p1db(power_dbm, gain_db),
        "gain_ss_db": float(gain_db[0]),
    }


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.compression", description="Input 1 dB compression from a stepped-power transient.")
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(rf_out)")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--start-dbm", type=float, required=True, help="available power of the first step")
    parser.add_argument("--step-db", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--dwell", type=float, required=True, help="seconds per step; step 0 starts at time 0")
    parser.add_argument("--window", type=float, required=True, help="seconds at the end of each dwell, whole periods")
    arguments = parser.parse_args(argv)

    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    out = rawfile.vector(vectors, arguments.node, arguments.raw)
    figures = compression(
        time, out, arguments.freq, arguments.start_dbm, arguments.step_db,
        arguments.steps, arguments.dwell, arguments.window,
    )
    figures["points"] = int(time.size)
    emit(figures)


if __name__ == "__main__":
    run("measure.compression", main)
