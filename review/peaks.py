import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.compression import through_gain_db
from measure.waveform import Waveform

GROUND = "0"
CORE = "xdut.xcore."


# RF DEVICES
# Gate, drain, source and p-well of each device as the lowfreq bench names them, with
# the gate taken after its gate resistor and VSS and VSST on the bench ground. P-wells
# are the top-level nets between mt_core and mt_pwell.
def _shunt(name, instance, line, section):
    prefix = f"{CORE}{instance}."
    devices = {}
    for arm in "ab":
        middle = f"{prefix}mid{arm}"
        devices[f"{name}_{arm}1"] = (f"{prefix}g{arm}1", line, middle, f"xdut.pw{section}{arm}1")
        devices[f"{name}_{arm}2"] = (f"{prefix}g{arm}2", middle, GROUND, f"xdut.pw{section}{arm}2")
    return devices


DEVICES = {
    "term_m1": ("xdut.xcore.xterm.g1", "xdut.xcore.xterm.t", "xdut.xcore.xterm.mid", "xdut.pwt1"),
    "term_m2": ("xdut.xcore.xterm.g2", "xdut.xcore.xterm.mid", GROUND, "xdut.pwt2"),
    "series_m1": ("xdut.xcore.xseries.g1", "rf_in", "xdut.rfa", "xdut.pws"),
    **_shunt("shunt1", "xshunt1", "xdut.rfa", 1),
    **_shunt("shunt2", "xshunt2", "xdut.rfb", 2),
}


# PROBES
# The extracted core is flat, so xdut.xcore.xterm.g1 of the schematic is xdut.xcore.xterm_g1
# there. signoff renames probes only through a cell that the deck instantiates itself, not
# through XCORE inside mikro_throw, so the deck saves both spellings and exactly one must exist.
def extracted_name(name):
    if not name.startswith(CORE):
        return name
    return CORE + name[len(CORE):].replace(".", "_")


def probe(vectors, name, source="raw file"):
    spellings = list(dict.fromkeys([name, extracted_name(name)]))
    found = [spelling for spelling in spellings if spelling in vectors or f"v({spelling})" in vectors]
    if not found:
        raise MeasureError(f"no vector {' or '.join(repr(each) for each in spellings)} in {source}")
    if len(found) > 1:
        raise MeasureError(f"both {' and '.join(repr(each) for each in found)} in {source}")
    return rawfile.vector(vectors, found[0], source)


# PEAKS OVER A WINDOW
def gate_channel_peak(gate, drain, source):
    gate, drain, source = _same_length(gate, drain, source)
    return float(np.max(np.maximum(np.abs(gate - drain), np.abs(gate - source))))


def forward_bias_peak(well, drain, source):
    well, drain, source = _same_length(well, drain, source)
    return float(np.max(np.maximum(well - drain, well - source)))


def worst(values):
    if not values:
        raise MeasureError("no values to pick the worst from")
    name = max(values, key=values.get)
    return name, values[name]


def _same_length(*signals):
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if any(signal.shape != signals[0].shape for signal in signals) or signals[0].size == 0:
        raise MeasureError("terminal voltages differ in length or are empty")
    return signals


# MEASURED WINDOW
def measured_window(time, freq, periods, settled):
    if freq <= 0 or periods < 2 or periods % 2:
        raise MeasureError(f"need a positive frequency and an even number of periods, not {freq:g} Hz and {periods}")
    stop = float(time[-1])
    start = stop - periods / freq
    if start < settled:
        raise MeasureError(
            f"the run ends at {stop:.6g} s, so {periods} periods of {freq:.6g} Hz start at {start:.6g} s,"
            f" before the {settled:.6g} s of settling"
        )
    return start, stop


def device_peaks(time, node, start, stop):
    inside = (time >= start - 1e-6 * (stop - start)) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"under 4 time points between {start:.6g} s and {stop:.6g} s")
    gate_channel, forward_bias = {}, {}
    for device, (gate, drain, source, well) in DEVICES.items():
        gate, drain, source, well = (node(name)[inside] for name in (gate, drain, source, well))
        gate_channel[device] = gate_channel_peak(gate, drain, source)
        forward_bias[device] = forward_bias_peak(well, drain, source)
    return gate_channel, forward_bias


def gain_db(time, out, freq, pin_dbm, start, stop):
    return through_gain_db(Waveform(time, out, "output"), freq, pin_dbm, start, stop)


# FIGURES
def lowfreq(vectors, freq, pin_dbm, periods, settled, source="raw file"):
    time = rawfile.vector(vectors, "time", source)

    def node(name):
        if name == GROUND:
            return np.zeros_like(time)
        return probe(vectors, name, source)

    start, stop = measured_window(time, freq, periods, settled)
    gate_channel, forward_bias = device_peaks(time, node, start, stop)

    # A p-well still charging makes the two halves of the window disagree.
    middle = (start + stop) / 2
    halves = [device_peaks(time, node, start, middle), device_peaks(time, node, middle, stop)]
    drift = max(
        abs(halves[0][kind][device] - halves[1][kind][device]) for kind in range(2) for device in DEVICES
    )

    figures = {}
    for device in DEVICES:
        figures[f"gate_channel_{device}_v"] = gate_channel[device]
        figures[f"forward_bias_{device}_v"] = forward_bias[device]
    figures["gain_db"] = gain_db(time, node("rf_out"), freq, pin_dbm, start, stop)
    figures["settle_drift_v"] = drift
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="review.peaks", description="Device stress and gain from one large-signal transient.")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True, help="available source power")
    parser.add_argument("--periods", type=int, required=True, help="whole periods measured at the end of the run")
    parser.add_argument("--settled", type=float, required=True, help="seconds the window must not start before")
    arguments = parser.parse_args(argv)

    vectors = rawfile.read(arguments.raw)
    emit(lowfreq(vectors, arguments.freq, arguments.pin_dbm, arguments.periods, arguments.settled, arguments.raw))


if __name__ == "__main__":
    run("review.peaks", main)
