import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.compression import through_gain_db
from measure.waveform import Waveform

GROUND = "0"
CORE = "xdut.xcore."


# RF DEVICES
# Gate, drain, source and p-well of each device as the lowfreq benches name them, with
# the gate taken after its gate resistor and VSS, VSS1, VSS2 and VSST on the bench ground.
# P-wells are the top-level nets between the core and its p-well stand-ins. The SPDT's
# throw k carries the suffix _k on its leaf instances and p-wells.
def _shunt(name, instance, line, section, suffix=""):
    prefix = f"{CORE}{instance}."
    devices = {}
    for arm in "ab":
        middle = f"{prefix}mid{arm}"
        devices[f"{name}_{arm}1"] = (f"{prefix}g{arm}1", line, middle, f"xdut.pw{section}{arm}1{suffix}")
        devices[f"{name}_{arm}2"] = (f"{prefix}g{arm}2", middle, GROUND, f"xdut.pw{section}{arm}2{suffix}")
    return devices


TERMINATION = {
    "term_m1": ("xdut.xcore.xterm.g1", "xdut.xcore.xterm.t", "xdut.xcore.xterm.mid", "xdut.pwt1"),
    "term_m2": ("xdut.xcore.xterm.g2", "xdut.xcore.xterm.mid", GROUND, "xdut.pwt2"),
}

DEVICES = {
    **TERMINATION,
    "series_m1": ("xdut.xcore.xseries.g1", "rf_in", "xdut.rfa", "xdut.pws"),
    **_shunt("shunt1", "xshunt1", "xdut.rfa", 1),
    **_shunt("shunt2", "xshunt2", "xdut.rfb", 2),
}


def _throw(number):
    suffix = f"_{number}"
    line_a, line_b = f"xdut.rfa{number}", f"xdut.rfb{number}"
    return {
        f"throw{number}_series_m1": (f"{CORE}xseries{suffix}.g1", "rf_in", line_a, f"xdut.pws{suffix}"),
        **_shunt(f"throw{number}_shunt1", f"xshunt1{suffix}", line_a, 1, suffix),
        **_shunt(f"throw{number}_shunt2", f"xshunt2{suffix}", line_b, 2, suffix),
    }


SPDT_DEVICES = {**TERMINATION, **_throw(1), **_throw(2)}

# Throw 2's series device, off while throw 1 passes the signal. nfet_01v8 is a subcircuit
# of the kit around one BSIM4 instance, which holds the drain current. ngspice writes the
# saved @m...[id] to the raw file as i(@m...[id]).
OFF_SERIES = "throw2_series_m1"
OFF_SERIES_CURRENT = "i(@m.xdut.xcore.xseries_2.xm1.msky130_fd_pr__nfet_01v8[id])"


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


def window_mask(time, start, stop):
    inside = (time >= start - 1e-6 * (stop - start)) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"under 4 time points between {start:.6g} s and {stop:.6g} s")
    return inside


def device_peaks(time, node, start, stop, devices=DEVICES):
    inside = window_mask(time, start, stop)
    gate_channel, forward_bias = {}, {}
    for device, (gate, drain, source, well) in devices.items():
        gate, drain, source, well = (node(name)[inside] for name in (gate, drain, source, well))
        gate_channel[device] = gate_channel_peak(gate, drain, source)
        forward_bias[device] = forward_bias_peak(well, drain, source)
    return gate_channel, forward_bias


def gain_db(time, out, freq, pin_dbm, start, stop):
    return through_gain_db(Waveform(time, out, "output"), freq, pin_dbm, start, stop)


# FIGURES
def _nodes(vectors, time, source):
    def node(name):
        if name == GROUND:
            return np.zeros_like(time)
        return probe(vectors, name, source)
    return node


def stress_figures(time, node, start, stop, devices):
    gate_channel, forward_bias = device_peaks(time, node, start, stop, devices)

    # A p-well still charging makes the two halves of the window disagree.
    middle = (start + stop) / 2
    halves = [device_peaks(time, node, start, middle, devices), device_peaks(time, node, middle, stop, devices)]
    drift = max(
        abs(halves[0][kind][device] - halves[1][kind][device]) for kind in range(2) for device in devices
    )

    figures = {}
    for device in devices:
        figures[f"gate_channel_{device}_v"] = gate_channel[device]
        figures[f"forward_bias_{device}_v"] = forward_bias[device]
    return figures, drift


def lowfreq(vectors, freq, pin_dbm, periods, settled, source="raw file"):
    time = rawfile.vector(vectors, "time", source)
    node = _nodes(vectors, time, source)
    start, stop = measured_window(time, freq, periods, settled)

    figures, drift = stress_figures(time, node, start, stop, DEVICES)
    figures["gain_db"] = gain_db(time, node("rf_out"), freq, pin_dbm, start, stop)
    figures["settle_drift_v"] = drift
    return figures


def spdt_lowfreq(vectors, freq, pin_dbm, periods, settled, enable, source="raw file"):
    # Throw 1 on, or both throws off
    time = rawfile.vector(vectors, "time", source)
    node = _nodes(vectors, time, source)
    start, stop = measured_window(time, freq, periods, settled)

    figures, drift = stress_figures(time, node, start, stop, SPDT_DEVICES)
    if enable:
        figures["gain_db"] = gain_db(time, node("rf_out1"), freq, pin_dbm, start, stop)
    else:
        figures["isolation_out1_db"] = -gain_db(time, node("rf_out1"), freq, pin_dbm, start, stop)
    figures["isolation_out2_db"] = -gain_db(time, node("rf_out2"), freq, pin_dbm, start, stop)
    figures["settle_drift_v"] = drift

    current = rawfile.vector(vectors, OFF_SERIES_CURRENT, source)
    figures[f"{OFF_SERIES}_id_peak_ma"] = float(np.max(np.abs(current[window_mask(time, start, stop)]))) * 1e3
    figures["points"] = int(time.size)
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="review.peaks", description="Device stress and gain from one large-signal transient.")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True, help="available source power")
    parser.add_argument("--periods", type=int, required=True, help="whole periods measured at the end of the run")
    parser.add_argument("--settled", type=float, required=True, help="seconds the window must not start before")
    parser.add_argument("--switch", choices=["single", "spdt"], default="single")
    # signoff passes a parameter as a float, so EN arrives as 1.0 or 0.0
    parser.add_argument("--enable", type=float, help="EN of the SPDT run, 1 or 0; SEL is low")
    arguments = parser.parse_args(argv)
    if arguments.switch == "spdt" and arguments.enable not in (0, 1):
        parser.error(f"--switch spdt needs --enable 1 or 0, not {arguments.enable}")

    vectors = rawfile.read(arguments.raw)
    timing = (arguments.freq, arguments.pin_dbm, arguments.periods, arguments.settled)
    if arguments.switch == "spdt":
        emit(spdt_lowfreq(vectors, *timing, bool(arguments.enable), arguments.raw))
    else:
        emit(lowfreq(vectors, *timing, arguments.raw))


if __name__ == "__main__":
    run("review.peaks", main)
