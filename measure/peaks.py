import re
from pathlib import Path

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

# Throw 2's series device, off while throw 1 passes the signal. The extracted core holds it as
# fingers on the same four nets, each a kit subcircuit around one BSIM4 instance. ngspice gives
# such an instance's [id] with the higher of its two ends as the drain, so it never goes negative
# and does not depend on which way the extraction turned the finger, and the fingers' sum is the
# device's current. A saved @m...[id] is written to the raw file as i(@m...[id]).
OFF_SERIES = "throw2_series_m1"
OFF_SERIES_GATE = "xseries_2_g1"
FINGER_CURRENT = "i(@m.xdut.xcore.{}.msky130_fd_pr__nfet_01v8[id])"
FINGER_VECTOR = re.compile(r"^i\(@m\.xdut\.xcore\.(\w+)\.msky130_fd_pr__nfet_01v8\[id\]\)$")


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


# FINGERS OF THE OFF SERIES DEVICE
def series_fingers(netlist, source="netlist"):
    # instances of mt_core_spdt that are fingers of the off series device
    fingers, inside = [], False
    for line in netlist.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mt_core_spdt"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words[5:6] == ["sky130_fd_pr__nfet_01v8"] and words[2] == OFF_SERIES_GATE:
            if {words[1], words[3]} != {"rfi", "rfa2"}:
                raise MeasureError(f"{words[0]} on gate {OFF_SERIES_GATE} in {source} is not between RFI and RFA2")
            fingers.append(words[0])
    if not fingers:
        raise MeasureError(f"no finger of throw 2's series device in {source}")
    return fingers


def off_series_current(vectors, fingers, source="raw file"):
    saved = {match[1] for name in vectors if (match := FINGER_VECTOR.match(name))}
    if saved != set(fingers):
        unsaved, strays = sorted(set(fingers) - saved), sorted(saved - set(fingers))
        raise MeasureError(f"the saved finger currents are not the netlist's fingers: {len(unsaved)} not saved"
                           f" ({', '.join(unsaved[:4])}), {len(strays)} saved for no finger ({', '.join(strays[:4])})")
    return sum(rawfile.vector(vectors, FINGER_CURRENT.format(finger), source) for finger in fingers)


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
    figures["points"] = int(time.size)
    return figures


def spdt_lowfreq(vectors, freq, pin_dbm, periods, settled, enable, fingers, source="raw file"):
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

    current = off_series_current(vectors, fingers, source)
    figures[f"{OFF_SERIES}_id_peak_ma"] = float(np.max(np.abs(current[window_mask(time, start, stop)]))) * 1e3
    figures[f"{OFF_SERIES}_fingers"] = len(fingers)
    figures["points"] = int(time.size)
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.peaks", description="Device stress and gain from one large-signal transient.")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True, help="available source power")
    parser.add_argument("--periods", type=int, required=True, help="whole periods measured at the end of the run")
    parser.add_argument("--settled", type=float, required=True, help="seconds the window must not start before")
    parser.add_argument("--switch", choices=["single", "spdt"], default="single")
    # signoff passes a parameter as a float, so EN arrives as 1.0 or 0.0
    parser.add_argument("--enable", type=float, help="EN of the SPDT run, 1 or 0; SEL is low")
    parser.add_argument("--netlist", help="the SPDT run's netlist, which names the off series device's fingers")
    arguments = parser.parse_args(argv)
    if arguments.switch == "spdt" and (arguments.enable not in (0, 1) or not arguments.netlist):
        parser.error(f"--switch spdt needs --enable 1 or 0 and --netlist, not {arguments.enable} and {arguments.netlist}")

    vectors = rawfile.read(arguments.raw)
    timing = (arguments.freq, arguments.pin_dbm, arguments.periods, arguments.settled)
    if arguments.switch == "spdt":
        try:
            netlist = Path(arguments.netlist).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the netlist: {error}") from None
        fingers = series_fingers(netlist, arguments.netlist)
        emit(spdt_lowfreq(vectors, *timing, bool(arguments.enable), fingers, arguments.raw))
    else:
        emit(lowfreq(vectors, *timing, arguments.raw))


if __name__ == "__main__":
    run("measure.peaks", main)
