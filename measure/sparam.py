import re
from pathlib import Path

import numpy as np
import skrf

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Z0

BAND_START = 10e6
BAND_STOP = 3e9
ISOLATION_POINT = 1e9
ENTRY = re.compile(r"s_(\d+)_(\d+)")
TOUCHSTONE_SUFFIX = re.compile(r"\.s(\d+)p", re.IGNORECASE)

# SPDT states: the raw file of each in the sparam run folder, and the on throw's output port
SPDT_RAWS = {"on1": "throw1.raw", "on2": "throw2.raw", "open": "open.raw"}
SPDT_OUTPUTS = {"on1": 1, "on2": 2}


# NETWORK
def network_from_vectors(vectors, source="raw file"):
    freq = np.real(rawfile.vector(vectors, "frequency", source))
    if freq.size < 2:
        raise MeasureError(f"{source} has {freq.size} frequency points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"frequency in {source} is not positive and increasing")

    # The highest port named by any S vector sets the port count; every entry up to it must be there.
    indices = [int(index) for name in vectors if (match := ENTRY.fullmatch(name)) for index in match.groups()]
    ports = max(indices, default=0)
    if ports < 2:
        raise MeasureError(f"{source} holds no S vectors of two or more ports")

    s = np.zeros((freq.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = rawfile.vector(vectors, f"s_{row + 1}_{column + 1}", source)
    return skrf.Network(f=freq, s=s, z0=Z0, f_unit="Hz", name="sparam")


def network_from_raw(path, plot=None):
    return network_from_vectors(rawfile.read(path, plot), source=str(path))


def write_touchstone(network, path, comments=()):
    # As skrf does, a path without a suffix gets .s<ports>p; a suffix for another port count is refused.
    path = Path(path)
    ports = network.nports
    match = TOUCHSTONE_SUFFIX.fullmatch(path.suffix)
    if not path.suffix:
        path = path.with_name(f"{path.name}.s{ports}p")
    elif match and int(match.group(1)) != ports:
        raise MeasureError(f"a {ports}-port sweep goes to a .s{ports}p file, not {path.name}")

    text = network.write_touchstone(str(path), return_string=True, skrf_comment=False)
    with open(path, "w", encoding="ascii") as handle:
        handle.writelines(f"! {comment}\n" for comment in comments)
        handle.write(text)
    return path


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


def on_figures(network, start=BAND_START, stop=BAND_STOP, output=1, other=None):
    # Ports count from 0 at the input. With the other throw's output given, its isolation from
    # the input and from the on output are added.
    freq = network.f
    figures = {
        "il_db": float(np.max(in_band(freq, -_db(network, output, 0), start, stop))),
        "s11_db": float(np.max(in_band(freq, _db(network, 0, 0), start, stop))),
        "s22_db": float(np.max(in_band(freq, _db(network, output, output), start, stop))),
    }
    if other is not None:
        between = -np.maximum(_db(network, other, output), _db(network, output, other))
        figures["iso_db"] = float(np.min(in_band(freq, -_db(network, other, 0), start, stop)))
        figures["t2t_db"] = float(np.min(in_band(freq, between, start, stop)))
    return figures


def off_figures(network, start=BAND_START, stop=BAND_STOP, point=ISOLATION_POINT, outputs=(1,)):
    freq = network.f
    isolation = -np.array([_db(network, output, 0) for output in outputs])
    return {
        "iso_db": float(min(np.min(in_band(freq, each, start, stop)) for each in isolation)),
        "s11_db": float(np.max(in_band(freq, _db(network, 0, 0), start, stop))),
        "iso_1g_db": float(min(np.interp(point, freq, each) for each in isolation)),
    }


# SPDT STATES
def throw_figures(network, state):
    if network.nports != 3:
        raise MeasureError(f"the SPDT state {state} needs a 3-port sweep, not {network.nports} ports")
    if state == "open":
        return off_figures(network, outputs=(1, 2))
    output = SPDT_OUTPUTS[state]
    return on_figures(network, output=output, other=3 - output)


def spdt_figures(folder):
    figures = {}
    for state, name in SPDT_RAWS.items():
        network = network_from_raw(Path(folder) / name)
        figures.update({f"{state}_{figure}": value for figure, value in throw_figures(network, state).items()})
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.sparam", description="S-parameter figures from an ngspice sp raw file.")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, text in (("on", "insertion loss and match, switch on"), ("off", "isolation and match, switch off")):
        sub = modes.add_parser(mode, help=text)
        sub.add_argument("raw")
    sub = modes.add_parser("spdt", help="figures of the SPDT in its three states, from one run folder")
    sub.add_argument("folder", help=f"folder holding {', '.join(SPDT_RAWS.values())}")
    sub = modes.add_parser("throw", help="figures of the SPDT in one state")
    sub.add_argument("state", choices=list(SPDT_RAWS))
    sub.add_argument("raw")
    sub = modes.add_parser("touchstone", help="write the sweep as a Touchstone file")
    sub.add_argument("raw")
    sub.add_argument("output", help="given no suffix, .s2p or .s3p is added by the port count")
    sub.add_argument("--comment", action="append", default=[], help="a comment line for the file's head")
    arguments = parser.parse_args(argv)

    if arguments.mode == "spdt":
        emit(spdt_figures(arguments.folder))
        return

    network = network_from_raw(arguments.raw)
    if arguments.mode == "on":
        emit(on_figures(network))
    elif arguments.mode == "off":
        emit(off_figures(network))
    elif arguments.mode == "throw":
        emit(throw_figures(network, arguments.state))
    else:
        print(f"wrote {write_touchstone(network, arguments.output, arguments.comment)}")


if __name__ == "__main__":
    run("measure.sparam", main)
