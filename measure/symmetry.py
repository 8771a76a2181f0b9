import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform


def third_harmonics(time, currents, freq):
    # (fundamental, third harmonic) in A of each current, over its last period
    levels = []
    for name, values in currents.items():
        wave = Waveform(time, values, name)
        levels.append(wave.amplitudes([freq, 3 * freq], wave.stop - 1 / freq, wave.stop))
    levels = np.array(levels)
    if np.any(levels <= 0):
        raise MeasureError("a fundamental or third harmonic is exactly zero")
    return levels


def slope(amplitudes, harmonics):
    if len(amplitudes) < 2 or len(set(amplitudes)) != len(amplitudes):
        raise MeasureError("the slope needs at least two different amplitudes")
    return float(np.polyfit(20 * np.log10(amplitudes), 20 * np.log10(harmonics), 1)[0])


def millivolts(text):
    try:
        values = [int(each) for each in text.split(",")]
    except ValueError:
        raise MeasureError(f"not a list of whole millivolts: {text}") from None
    if any(value <= 0 for value in values):
        raise MeasureError(f"amplitudes must be positive: {text}")
    return values


def main(argv=None):
    parser = Parser(prog="measure.symmetry", description="Third harmonic of drain currents driven about vds = 0.")
    parser.add_argument("raw")
    parser.add_argument("--mv", required=True, help="amplitudes in mV, comma separated; source VD<mV> drives each")
    parser.add_argument("--freq", type=float, required=True)
    arguments = parser.parse_args(argv)

    amplitudes = millivolts(arguments.mv)
    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    currents = {f"i(vd{mv})": rawfile.vector(vectors, f"i(vd{mv})", arguments.raw) for mv in amplitudes}
    levels = third_harmonics(time, currents, arguments.freq)

    figures = {f"h3_{mv}mv_dbc": float(20 * np.log10(third / first)) for mv, (first, third) in zip(amplitudes, levels)}
    figures["h3_slope"] = slope(amplitudes, levels[:, 1])
    emit(figures)


if __name__ == "__main__":
    run("measure.symmetry", main)
