import math
from fractions import Fraction

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform, available_dbm, delivered_dbm

IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
SOURCE_TOLERANCE_DB = 0.05
SAME_POWER_DB = 1e-6


# ONE RUN
def common_period(f1, f2):
    # The tone set repeats every 1/gcd(f1, f2): 200 ns for 995 and 1005 MHz, twice 1/(f2 - f1).
    low = Fraction(f1).limit_denominator(10**6)
    high = Fraction(f2).limit_denominator(10**6)
    divisor = Fraction(
        math.gcd(low.numerator * high.denominator, high.numerator * low.denominator),
        low.denominator * high.denominator,
    )
    return float(1 / divisor)


def check_window(f1, f2, window):
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones {f1:.6g} Hz and {f2:.6g} Hz are not a close pair with f1 below f2")
    for freq in (f1, f2):
        cycles = window * freq
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
            raise MeasureError(
                f"window {window:.6g} s is not a whole number of {common_period(f1, f2):.6g} s,"
                f" the period over which {f1:.6g} Hz and {f2:.6g} Hz repeat together"
            )


def tone_powers(time, out, f1, f2, window):
    check_window(f1, f2, window)
    wave = Waveform(time, out, "output")
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = wave.amplitudes(freqs, wave.stop - window, wave.stop)
    if np.any(amplitudes <= 0):
        raise MeasureError("a tone or third-order product is exactly zero")
    return dict(zip(("f1", "f2", "im3_low", "im3_high"), delivered_dbm(amplitudes)))


def worse_product(powers):
    # The product that stands higher against the tone beside it, as (tone, product) in dBm.
    if powers["f1"] - powers["im3_low"] <= powers["f2"] - powers["im3_high"]:
        return float(powers["f1"]), float(powers["im3_low"])
    return float(powers["f2"]), float(powers["im3_high"])


def source_dbm(time, emf, f1, f2, window):
    check_window(f1, f2, window)
    wave = Waveform(time, emf, "source")
    amplitudes = wave.amplitudes([f1, f2], wave.stop - window, wave.stop)
    if np.any(amplitudes <= 0):
        raise MeasureError("the source holds no tone")
    return [available_dbm(amplitude) for amplitude in amplitudes]


# SEVERAL POWERS
def _runs(pin_dbm, *outputs):
    arrays = [np.asarray(values, dtype=float) for values in (pin_dbm, *outputs)]
    if any(values.ndim != 1 for values in arrays):
        raise MeasureError("powers must be flat lists")
    if len({values.size for values in arrays}) != 1:
        sizes = ", ".join(str(values.size) for values in arrays)
        raise MeasureError(f"input and output powers differ in length ({sizes})")
    if arrays[0].size == 0:
        raise MeasureError("no powers")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("a power is NaN or infinite")
    ordered = np.sort(arrays[0])
    repeats = ordered[1:][np.diff(ordered) < SAME_POWER_DB]
    if repeats.size:
        raise MeasureError(f"input power {repeats[0]:g} dBm appears more than once")
    return arrays


def accepted(pin_dbm, im3_dbm, slope=IM3_SLOPE, tolerance=SLOPE_TOLERANCE):
    # Mask, in the order given, of the lowest run of neighbouring powers between which the
    # third-order product rises at slope +- tolerance dB/dB.
    pin, im3 = _runs(pin_dbm, im3_dbm)
    if pin.size < 2:
        raise MeasureError(f"one input power, {pin[0]:g} dBm; the third-order slope needs at least two")
    order = np.argsort(pin)
    steps = np.diff(im3[order]) / np.diff(pin[order])
    inside = np.abs(steps - slope) <= tolerance
    if not np.any(inside):
        shown = ", ".join(f"{step:.3g}" for step in steps)
        raise MeasureError(
            f"the third-order products rise at {shown} dB/dB between neighbouring powers,"
            f" and fewer than two points lie on a slope of {slope:g} +- {tolerance:g} dB/dB"
        )
    first = int(np.argmax(inside))
    last = first
    while last + 1 < steps.size and inside[last + 1]:
        last += 1
    mask = np.zeros(pin.size, dtype=bool)
    mask[order[first : last + 2]] = True
    return mask


def intercept(pin_dbm, fundamental_dbm, im3_dbm, slope=IM3_SLOPE, tolerance=SLOPE_TOLERANCE):
    pin, fundamental, im3 = _runs(pin_dbm, fundamental_dbm, im3_dbm)
    mask = accepted(pin, im3, slope, tolerance)
    pin, fundamental, im3 = pin[mask], fundamental[mask], im3[mask]
    return {
        "iip3_dbm": float(np.mean(pin + (fundamental - im3) / 2)),
        "im3_slope": float(np.polyfit(pin, im3, 1)[0]),
        "im3_points": int(mask.sum()),
    }


# COMMAND LINE
def read_run(path, arguments, pin_dbm):
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time", path)
    out = rawfile.vector(vectors, arguments.node, path)
    if arguments.source:
        emf = rawfile.vector(vectors, arguments.source, path)
        found_dbm = source_dbm(time, emf, arguments.f1, arguments.f2, arguments.window)
        for freq, found in zip((arguments.f1, arguments.f2), found_dbm):
            if abs(found - pin_dbm) > SOURCE_TOLERANCE_DB:
                raise MeasureError(
                    f"{path}: the source gives {found:.4g} dBm at {freq:.6g} Hz, not the {pin_dbm:g} dBm stated"
                )
    return tone_powers(time, out, arguments.f1, arguments.f2, arguments.window)


def main(argv=None):
    parser = Parser(
        prog="measure.twotone",
        description="Input IP3 from two-tone transients at several powers, one raw file each.",
    )
    parser.add_argument("raw", nargs="+", help="one raw file for each input power")
    parser.add_argument("--pin-dbm", type=float, nargs="+", required=True, help="available power per tone, one for each raw file")
    parser.add_argument("--node", default="v(rf_out)")
    parser.add_argument("--source", help="source EMF node, to check each run's power against --pin-dbm")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--window", type=float, required=True, help="seconds at the end of each run")
    parser.add_argument("--powers", action="store_true", help="print the tone and product powers of one run, no intercept")
    arguments = parser.parse_args(argv)

    if len(arguments.raw) != len(arguments.pin_dbm):
        raise MeasureError(f"{len(arguments.raw)} raw files for {len(arguments.pin_dbm)} powers")
    if arguments.powers and len(arguments.raw) != 1:
        raise MeasureError("--powers reads one raw file")
    runs = [read_run(path, arguments, pin) for path, pin in zip(arguments.raw, arguments.pin_dbm)]

    if arguments.powers:
        fundamental, im3 = worse_product(runs[0])
        emit({
            "pin_dbm": arguments.pin_dbm[0],
            "fund_dbm": fundamental,
            "im3_dbm": im3,
            **{f"{name}_dbm": float(value) for name, value in runs[0].items()},
        })
        return

    pairs = [worse_product(powers) for powers in runs]
    emit(intercept(arguments.pin_dbm, [pair[0] for pair in pairs], [pair[1] for pair in pairs]))


if __name__ == "__main__":
    run("measure.twotone", main)
