import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform, available_dbm, delivered_dbm


def tone_powers(time, out, f1, f2, window):
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones {f1:.6g} Hz and {f2:.6g} Hz are not a close pair with f1 below f2")
    spacing = f2 - f1
    cycles = window * spacing
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window {window:.6g} s is not a whole number of {spacing:.6g} Hz periods")

    wave = Waveform(time, out, "output")
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = wave.amplitudes(freqs, wave.stop - window, wave.stop)
    if np.any(amplitudes <= 0):
        raise MeasureError("a tone or third-order product is exactly zero")
    return dict(zip(("f1", "f2", "im3_low", "im3_high"), delivered_dbm(amplitudes)))


def iip3(time, out, f1, f2, pin_dbm, window):
    powers = tone_powers(time, out, f1, f2, window)
    low_side = pin_dbm + (powers["f1"] - powers["im3_low"]) / 2
    high_side = pin_dbm + (powers["f2"] - powers["im3_high"]) / 2
    return {"iip3_dbm": float(min(low_side, high_side))}


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.twotone", description="Input IP3 from a two-tone transient.")
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(rf_out)")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, help="available power per tone")
    parser.add_argument("--vemf", type=float, help="source EMF amplitude per tone, V")
    parser.add_argument("--window", type=float, required=True, help="seconds at the end of the run")
    arguments = parser.parse_args(argv)

    pin_dbm = arguments.pin_dbm
    if arguments.vemf is not None:
        if arguments.vemf <= 0:
            raise MeasureError("--vemf must be positive")
        from_emf = available_dbm(arguments.vemf)
        if pin_dbm is None:
            pin_dbm = from_emf
        elif abs(pin_dbm - from_emf) > 0.05:
            raise MeasureError(f"--pin-dbm {pin_dbm:g} disagrees with --vemf {arguments.vemf:g} V ({from_emf:.4g} dBm)")
    if pin_dbm is None:
        raise MeasureError("give --pin-dbm or --vemf")

    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    out = rawfile.vector(vectors, arguments.node, arguments.raw)
    emit(iip3(time, out, arguments.f1, arguments.f2, pin_dbm, arguments.window))


if __name__ == "__main__":
    run("measure.twotone", main)
