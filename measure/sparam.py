import numpy as np
import skrf

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Z0

BAND_START = 10e6
BAND_STOP = 3e9
ISOLATION_POINT = 1e9
ENTRIES = {(0, 0): "s_1_1", (1, 0): "s_2_1", (0, 1): "s_1_2", (1, 1): "s_2_2"}


# NETWORK
def network_from_vectors(vectors, source="raw file"):
    freq = np.real(rawfile.vector(vectors, "frequency", source))
    if freq.size < 2:
        raise MeasureError(f"{source} has {freq.size} frequency points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"frequency in {source} is not positive and increasing")

    s = np.zeros((freq.size, 2, 2), dtype=complex)
    for (row, column), name in ENTRIES.items():
        s[:, row, column] = rawfile.vector(vectors, name, source)
    return skrf.Network(f=freq, s=s, z0=Z0, f_unit="Hz", name="sparam")


def network_from_raw(path, plot=None):
    return network_from_vectors(rawfile.read(path, plot), source=str(path))


def write_touchstone(network, path):
    text = network.write_touchstone(str(path), return_string=True, skrf_comment=False)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


# BAND FIGURES
def in_band(freq, values, start=BAND_START, stop=BAND_STOP):
    slack = 1e-6
    if freq[0] > start * (1 + slack) or freq[-1] < stop * (1 - slack):
        raise MeasureError(
            f"sweep runs {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz and does not cover {start:.6g} Hz to {stop:.6g} Hz"
        )

    inside = (freq >= start * (1 - slack)) & (freq <= stop * (1 + slack))
    edges = np.interp([start, stop], freq, values)
    return np.concatenate((edges, values[inside]))


def _db(network, row, column):
    with np.errstate(divide="ignore"):
        values = 20 * np.log10(np.abs(network.s[:, row, column]))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"|S{row + 1}{column + 1}| is zero or not a number somewhere in the sweep")
    return values


def on_figures(network, start=BAND_START, stop=BAND_STOP):
    freq = network.f
    return {
        "il_db": float(np.max(in_band(freq, -_db(network, 1, 0), start, stop))),
        "s11_db": float(np.max(in_band(freq, _db(network, 0, 0), start, stop))),
        "s22_db": float(np.max(in_band(freq, _db(network, 1, 1), start, stop))),
    }


def off_figures(network, start=BAND_START, stop=BAND_STOP, point=ISOLATION_POINT):
    freq = network.f
    isolation = -_db(network, 1, 0)
    return {
        "iso_db": float(np.min(in_band(freq, isolation, start, stop))),
        "s11_db": float(np.max(in_band(freq, _db(network, 0, 0), start, stop))),
        "iso_1g_db": float(np.interp(point, freq, isolation)),
    }


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.sparam", description="S-parameter figures from an ngspice sp raw file.")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, text in (("on", "insertion loss and match, switch on"), ("off", "isolation and match, switch off")):
        sub = modes.add_parser(mode, help=text)
        sub.add_argument("raw")
    sub = modes.add_parser("touchstone", help="write the sweep as a Touchstone file")
    sub.add_argument("raw")
    sub.add_argument("output")
    arguments = parser.parse_args(argv)

    network = network_from_raw(arguments.raw)
    if arguments.mode == "on":
        emit(on_figures(network))
    elif arguments.mode == "off":
        emit(off_figures(network))
    else:
        write_touchstone(network, arguments.output)
        print(f"wrote {arguments.output}")


if __name__ == "__main__":
    run("measure.sparam", main)
