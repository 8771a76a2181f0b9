import math

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform

ON_LEVEL = 0.9
OFF_LEVEL = 0.1


# ENABLE EDGES
def enable_edges(time, en):
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    if time.shape != en.shape or time.size < 2:
        raise MeasureError("time and EN differ in length or hold under two points")
    low, high = en.min(), en.max()
    if high - low < 1e-3:
        raise MeasureError(f"EN has no edge: it stays within {low:.4g} V to {high:.4g} V")

    # Count an edge only when EN passes from below 30% to above 70% or back, so that
    # ripple near the threshold is not taken for extra edges.
    level = (en - low) / (high - low)
    state = np.where(level > 0.7, 1, np.where(level < 0.3, 0, -1))
    settled = np.flatnonzero(state >= 0)
    changes = np.flatnonzero(np.diff(state[settled]) != 0)

    edges = []
    for change in changes:
        first, last = settled[change], settled[change + 1]
        rising = state[last] == 1
        edges.append(("rise" if rising else "fall", _crossing_time(time, level, first, last)))

    kinds = [kind for kind, _ in edges]
    if kinds != ["rise", "fall"]:
        found = ", ".join(f"{kind} at {moment:.6g} s" for kind, moment in edges) or "none"
        raise MeasureError(f"EN must rise once and then fall once; edges found: {found}")
    return edges[0][1], edges[1][1]


def _crossing_time(time, level, first, last):
    segment = level[first : last + 1] - 0.5
    k = np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0]
    return _interpolate(time[first + k], time[first + k + 1], segment[k], segment[k + 1], 0.0)


def _interpolate(t0, t1, y0, y1, target):
    return t0 + (target - y0) / (y1 - y0) * (t1 - t0)


def _stretch_mean(centers, envelope, start, stop, what):
    inside = (centers >= start) & (centers <= stop)
    if not np.any(inside):
        raise MeasureError(f"no envelope samples in the {what} stretch {start:.6g} s to {stop:.6g} s")
    return float(envelope[inside].mean())


# FIGURES
def switching(time, en, out, freq, vemf, settled, periods=1):
    if settled <= 0 or vemf <= 0:
        raise MeasureError("settled time and source amplitude must be positive")
    rise, fall = enable_edges(time, en)
    centers, envelope = Waveform(time, out, "output").envelope(freq, periods)
    half = periods / freq / 2
    end = float(np.max(time))

    # Settled levels; each window lies wholly on one side of the EN edge.
    if fall - half - settled < rise:
        raise MeasureError(f"EN is high for {fall - rise:.6g} s, too short for a settled stretch of {settled:.6g} s")
    on = _stretch_mean(centers, envelope, fall - half - settled, fall - half, "on")
    if on <= 0:
        raise MeasureError("no output at all while EN is high")

    off = _stretch_mean(centers, envelope, end - settled, end, "final off")
    if rise - half - settled >= centers[0]:
        off = max(off, _stretch_mean(centers, envelope, rise - half - settled, rise - half, "initial off"))
    if off <= 0:
        raise MeasureError("no output at all while EN is low, so isolation has no value")

    # Turn on
    span = np.flatnonzero((centers >= rise) & (centers <= fall))
    low = span[envelope[span] < ON_LEVEL * on]
    if low.size == 0:
        raise MeasureError("output is already at 90% of its on value when EN rises")
    k = low[-1]
    if k == span[-1] or centers[k + 1] > fall - half - settled:
        raise MeasureError("output does not reach 90% of its on value before the on stretch is averaged")
    on_time = _interpolate(centers[k], centers[k + 1], envelope[k], envelope[k + 1], ON_LEVEL * on)

    # Turn off
    span = np.flatnonzero(centers >= fall)
    high = span[envelope[span] > OFF_LEVEL * on]
    if high.size == 0:
        raise MeasureError("output is already below 10% of its on value when EN falls")
    k = high[-1]
    if k == span[-1] or centers[k + 1] > end - settled:
        raise MeasureError("output does not fall to 10% of its on value before the final off stretch")
    off_time = _interpolate(centers[k], centers[k + 1], envelope[k], envelope[k + 1], OFF_LEVEL * on)

    return {
        "t_on_ns": float(on_time - rise) * 1e9,
        "t_off_ns": float(off_time - fall) * 1e9,
        "on_loss_db": -20 * math.log10(2 * on / vemf),
        "off_isolation_db": -20 * math.log10(2 * off / vemf),
    }


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.switching", description="Switching times and states from one transient.")
    parser.add_argument("raw")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--out", default="v(rf_out)")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--vemf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--settled", type=float, required=True, help="seconds averaged for each settled state")
    arguments = parser.parse_args(argv)

    vectors = rawfile.read(arguments.raw)
    time = rawfile.vector(vectors, "time", arguments.raw)
    en = rawfile.vector(vectors, arguments.en, arguments.raw)
    out = rawfile.vector(vectors, arguments.out, arguments.raw)
    emit(switching(time, en, out, arguments.freq, arguments.vemf, arguments.settled))


if __name__ == "__main__":
    run("measure.switching", main)
