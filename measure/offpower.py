import numpy as np

from measure import rawfile
from measure.compression import level_bounds, level_gains, level_label, settling_db
from measure.report import MeasureError, Parser, emit, run
from measure.twotone import SOURCE_TOLERANCE_DB
from measure.waveform import Waveform, available_dbm, delivered_dbm

UNITS = {"isolation": "db", "fund": "dbm", "h2": "dbm", "h3": "dbm"}


def figure_name(kind, dbm):
    return f"{kind}_{level_label(dbm)}_{UNITS[kind]}"


# SOURCE
def check_source(time, emf, freq, power_dbm, durations, window):
    _, stops = level_bounds(durations)
    wave = Waveform(time, emf, "source")
    for dbm, stop in zip(power_dbm, stops):
        amplitude = wave.amplitude(freq, stop - window, stop)
        if amplitude <= 0:
            raise MeasureError(f"the source holds no tone at the level of {dbm:g} dBm")
        found = available_dbm(amplitude)
        if abs(found - dbm) > SOURCE_TOLERANCE_DB:
            raise MeasureError(f"the source gives {found:.4g} dBm at the level stated as {dbm:g} dBm")


# OUTPUT AT EACH LEVEL
def level_figures(time, out, freq, power_dbm, durations, window):
    # Isolation is the available input power less the fundamental delivered into the load,
    # which is the through gain with its sign turned.
    power_dbm, gain_db = level_gains(time, out, freq, power_dbm, durations, window)
    _, stops = level_bounds(durations)
    wave = Waveform(time, out, "output")
    figures = {}
    for dbm, gain, stop in zip(power_dbm, gain_db, stops):
        second, third = delivered_dbm(wave.amplitudes([2 * freq, 3 * freq], stop - window, stop))
        figures[figure_name("isolation", dbm)] = float(-gain)
        figures[figure_name("fund", dbm)] = float(dbm + gain)
        figures[figure_name("h2", dbm)] = float(second)
        figures[figure_name("h3", dbm)] = float(third)
    figures["isolation_settle_db"] = float(np.max(settling_db(time, out, freq, power_dbm, durations, window)))
    return figures


# COMMAND LINE
def power_list(text):
    try:
        return [float(each) for each in text.split(",")]
    except ValueError:
        raise MeasureError(f"not a list of powers: {text}") from None


def main(argv=None):
    parser = Parser(prog="measure.offpower", description="Off-state isolation and output harmonics from a stepped-power transient.")
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(rf_out)")
    parser.add_argument("--source", default="v(src)", help="source EMF node")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--powers", required=True, help="available power of each level in dBm, with commas between them")
    parser.add_argument("--dwell", type=float, required=True, help="seconds per level; the first level starts at time 0")
    parser.add_argument("--window", type=float, required=True, help="seconds at the end of each level, whole periods")
    arguments = parser.parse_args(argv)

    power_dbm = power_list(arguments.powers)
    durations = [arguments.dwell] * len(power_dbm)
    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    out = rawfile.vector(vectors, arguments.node, arguments.raw)
    emf = rawfile.vector(vectors, arguments.source, arguments.raw)

    check_source(time, emf, arguments.freq, power_dbm, durations, arguments.window)
    figures = level_figures(time, out, arguments.freq, power_dbm, durations, arguments.window)
    figures["points"] = int(time.size)
    emit(figures)


if __name__ == "__main__":
    run("measure.offpower", main)
