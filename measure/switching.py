import math
import sys

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.waveform import Waveform

ON_LEVEL = 0.9
OFF_LEVEL = 0.1
GATE_LEVEL = 0.3

# SPDT control edges in the order the bench applies them, and the five states they bound
SPDT_EDGES = [("EN", "rise"), ("SEL", "rise"), ("SEL", "fall"), ("EN", "fall")]
SPDT_STATES = [
    "both throws are off", "throw 1 is on", "throw 2 is on", "throw 1 is on again", "both throws are off again",
]


# CONTROL EDGES
def edges(time, signal, name="EN"):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"time and {name} differ in length or hold under two points")
    low, high = signal.min(), signal.max()
    if high - low < 1e-3:
        raise MeasureError(f"{name} has no edge: it stays within {low:.4g} V to {high:.4g} V")

    # Count an edge only when the signal passes from below 30% to above 70% or back, so that
    # ripple near the threshold is not taken for extra edges.
    level = (signal - low) / (high - low)
    state = np.where(level > 0.7, 1, np.where(level < 0.3, 0, -1))
    settled = np.flatnonzero(state >= 0)
    changes = np.flatnonzero(np.diff(state[settled]) != 0)

    found = []
    for change in changes:
        first, last = settled[change], settled[change + 1]
        rising = state[last] == 1
        found.append(("rise" if rising else "fall", _crossing_time(time, level, first, last)))
    return found


def enable_edges(time, en):
    found = edges(time, en, "EN")
    kinds = [kind for kind, _ in found]
    if kinds != ["rise", "fall"]:
        shown = ", ".join(f"{kind} at {moment:.6g} s" for kind, moment in found) or "none"
        raise MeasureError(f"EN must rise once and then fall once; edges found: {shown}")
    return found[0][1], found[1][1]


def control_sequence(time, controls, expected):
    found = sorted((moment, name, kind) for name, signal in controls.items() for kind, moment in edges(time, signal, name))
    if [(name, kind) for _, name, kind in found] != expected:
        wanted = ", ".join(f"{name} {kind}" for name, kind in expected)
        shown = ", ".join(f"{name} {kind} at {moment:.6g} s" for moment, name, kind in found)
        raise MeasureError(f"control edges must come as {wanted}; found {shown}")
    return [moment for moment, _, _ in found]


# CROSSINGS
def crossings(time, values, level):
    above = np.asarray(values) >= level
    steps = np.flatnonzero(above[:-1] != above[1:])
    return [
        ("rise" if above[k + 1] else "fall", _interpolate(time[k], time[k + 1], values[k], values[k + 1], level))
        for k in steps
    ]


def _crossing_time(time, level, first, last):
    return crossings(time[first : last + 1], level[first : last + 1], 0.5)[0][1]


def _interpolate(t0, t1, y0, y1, target):
    return t0 + (target - y0) / (y1 - y0) * (t1 - t0)


# SETTLED STATES
def _stretch_mean(centers, envelope, start, stop, what):
    inside = (centers >= start) & (centers <= stop)
    if not np.any(inside):
        raise MeasureError(f"no envelope samples in the {what} stretch {start:.6g} s to {stop:.6g} s")
    return float(envelope[inside].mean())


def settled_levels(centers, envelope, moments, end, half, settled, labels):
    # Each state's stretch ends half an envelope window ahead of the next edge, so that no window
    # straddles it; the last state's ends with the run. The lead-in before the first edge is often
    # shorter than a stretch, and it is then left out (None) instead of failing.
    bounds = [centers[0], *moments, end]
    levels = []
    for state, label in enumerate(labels):
        begin, until = bounds[state], bounds[state + 1]
        stop = until if state == len(moments) else until - half
        start = stop - settled
        if start < begin:
            if state == 0:
                levels.append(None)
                continue
            raise MeasureError(f"{label} for {until - begin:.6g} s, too short for a settled stretch of {settled:.6g} s")
        levels.append(_stretch_mean(centers, envelope, start, stop, f"'{label}'"))
    return levels


def settling_time(centers, envelope, edge, until, deadline, share, level, rising, name, reference, after, before):
    # The last envelope sample short of share * level between the edge and the next one; the
    # crossing must come before the settled stretch that follows begins.
    span = np.flatnonzero((centers >= edge) & (centers <= until))
    target = share * level
    short = span[envelope[span] < target] if rising else span[envelope[span] > target]
    if short.size == 0:
        where = "at" if rising else "below"
        raise MeasureError(f"{name} is already {where} {share:.0%} of its {reference} when {after}")
    k = short[-1]
    if k == span[-1] or centers[k + 1] > deadline:
        verb = "reach" if rising else "fall to"
        raise MeasureError(f"{name} does not {verb} {share:.0%} of its {reference} before {before}")
    return _interpolate(centers[k], centers[k + 1], envelope[k], envelope[k + 1], target)


def _loss_db(level, vemf):
    return -20 * math.log10(2 * level / vemf)


# SINGLE THROW
def switching(time, en, out, freq, vemf, settled, periods=1):
    if settled <= 0 or vemf <= 0:
        raise MeasureError("settled time and source amplitude must be positive")
    rise, fall = enable_edges(time, en)
    centers, envelope = Waveform(time, out, "output").envelope(freq, periods)
    half = periods / freq / 2
    end = float(np.max(time))

    initial, on, final = settled_levels(
        centers, envelope, [rise, fall], end, half, settled, ["EN is low", "EN is high", "EN is low again"]
    )
    if on <= 0:
        raise MeasureError("no output at all while EN is high")
    off = final if initial is None else max(final, initial)
    if off <= 0:
        raise MeasureError("no output at all while EN is low, so isolation has no value")

    on_time = settling_time(
        centers, envelope, rise, fall, fall - half - settled, ON_LEVEL, on, True,
        "output", "on value", "EN rises", "the on stretch is averaged",
    )
    off_time = settling_time(
        centers, envelope, fall, end, end - settled, OFF_LEVEL, on, False,
        "output", "on value", "EN falls", "the final off stretch",
    )

    return {
        "t_on_ns": float(on_time - rise) * 1e9,
        "t_off_ns": float(off_time - fall) * 1e9,
        "on_loss_db": _loss_db(on, vemf),
        "off_isolation_db": _loss_db(off, vemf),
    }


# SPDT
# figure, control edge, output, state whose settled level is the reference, closing
SPDT_TRANSITIONS = [
    ("t_en_on_ns", 0, 1, 2, True),
    ("t_en_off_ns", 3, 1, 4, False),
    ("t_sel_rise_on_ns", 1, 2, 3, True),
    ("t_sel_rise_off_ns", 1, 1, 2, False),
    ("t_sel_fall_on_ns", 2, 1, 4, True),
    ("t_sel_fall_off_ns", 2, 2, 3, False),
]
SPDT_ON_STATES = {1: (2, 4), 2: (3,)}
SPDT_OFF_STATES = {1: (1, 3, 5), 2: (1, 2, 4, 5)}


def break_before_make(time, opening, closing, edge, until, level, names):
    # The closing gate's first rise through the level after the edge, less the opening gate's
    # last fall through it, both before the next edge. An overlap gives a negative figure.
    inside = [
        [moment for kind, moment in crossings(time, gate, level) if kind == wanted and edge <= moment <= until]
        for gate, wanted in ((opening, "fall"), (closing, "rise"))
    ]
    for moments, name, verb in zip(inside, names, ("fall", "rise")):
        if not moments:
            raise MeasureError(f"{name} does not {verb} through {level:g} V between {edge:.6g} s and {until:.6g} s")
    return inside[1][0] - inside[0][-1]


def spdt_switching(time, en, sel, outputs, gates, freq, vemf, settled, gate_level=GATE_LEVEL, periods=1):
    if settled <= 0 or vemf <= 0:
        raise MeasureError("settled time and source amplitude must be positive")
    time = np.asarray(time, dtype=float)
    moments = control_sequence(time, {"EN": en, "SEL": sel}, SPDT_EDGES)
    half = periods / freq / 2
    end = float(np.max(time))

    # Envelopes and settled levels, with states counted from 1
    envelopes, levels = {}, {}
    for throw, out in enumerate(outputs, 1):
        envelopes[throw] = Waveform(time, out, f"RF_OUT{throw}").envelope(freq, periods)
        states = settled_levels(*envelopes[throw], moments, end, half, settled, SPDT_STATES)
        levels[throw] = dict(enumerate(states, 1))
    for throw, states in SPDT_ON_STATES.items():
        for state in states:
            if levels[throw][state] <= 0:
                raise MeasureError(f"no output at all at RF_OUT{throw} while {SPDT_STATES[state - 1]}")

    # Settling after each edge
    figures = {}
    bounds = [*moments, end]
    labels = [f"{name} {kind}s" for name, kind in SPDT_EDGES]
    for figure, index, throw, state, closing in SPDT_TRANSITIONS:
        edge, until = bounds[index], bounds[index + 1]
        deadline = until - settled if index == len(moments) - 1 else until - half - settled
        moment = settling_time(
            *envelopes[throw], edge, until, deadline, ON_LEVEL if closing else OFF_LEVEL, levels[throw][state], closing,
            name=f"RF_OUT{throw}", reference=f"settled value in state {state}", after=labels[index],
            before=f"the settled stretch in state {index + 2}",
        )
        figures[figure] = float(moment - edge) * 1e9
    figures["t_sel_on_ns"] = max(figures["t_sel_rise_on_ns"], figures["t_sel_fall_on_ns"])
    figures["t_sel_off_ns"] = max(figures["t_sel_rise_off_ns"], figures["t_sel_fall_off_ns"])

    # Break before make at each SEL edge
    names = ["throw 1 series gate", "throw 2 series gate"]
    gate1, gate2 = (np.asarray(gate, dtype=float) for gate in gates)
    for gate, name in zip((gate1, gate2), names):
        if gate.shape != time.shape:
            raise MeasureError(f"time and the {name} differ in length")
    figures["bbm_sel_rise_ns"] = 1e9 * break_before_make(
        time, gate1, gate2, moments[1], moments[2], gate_level, names
    )
    figures["bbm_sel_fall_ns"] = 1e9 * break_before_make(
        time, gate2, gate1, moments[2], moments[3], gate_level, names[::-1]
    )
    figures["break_before_make_ns"] = min(figures["bbm_sel_rise_ns"], figures["bbm_sel_fall_ns"])

    # States
    on = [levels[throw][state] for throw, states in SPDT_ON_STATES.items() for state in states]
    off = [levels[throw][state] for throw, states in SPDT_OFF_STATES.items() for state in states]
    off = [level for level in off if level is not None]
    if min(off) <= 0:
        raise MeasureError("no output at all at an output that is off, so isolation has no value")
    figures["on_loss_db"] = max(_loss_db(level, vemf) for level in on)
    figures["off_isolation_db"] = min(_loss_db(level, vemf) for level in off)
    return figures


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["spdt"]:
        spdt_main(argv[1:])
        return

    parser = Parser(
        prog="measure.switching",
        description="Switching times and states from one transient. For the SPDT, run 'measure.switching spdt --help'.",
    )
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


def spdt_main(argv):
    parser = Parser(
        prog="measure.switching spdt",
        description="SPDT switching times, break before make and states from one transient through EN and SEL edges.",
    )
    parser.add_argument("raw")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--sel", default="v(sel)")
    parser.add_argument("--out1", default="v(rf_out1)")
    parser.add_argument("--out2", default="v(rf_out2)")
    parser.add_argument("--gate1", default="v(xdut.xcore.xseries_1.g1)", help="series gate of throw 1")
    parser.add_argument("--gate2", default="v(xdut.xcore.xseries_2.g1)", help="series gate of throw 2")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--vemf", type=float, required=True, help="source EMF amplitude, V")
    parser.add_argument("--settled", type=float, required=True, help="seconds averaged for each settled state")
    parser.add_argument("--gate-level", type=float, default=GATE_LEVEL, help="series gate threshold, V")
    arguments = parser.parse_args(argv)

    raw = arguments.raw
    vectors = rawfile.read(raw)
    time, en, sel, out1, out2, gate1, gate2 = (
        rawfile.vector(vectors, name, raw)
        for name in ("time", arguments.en, arguments.sel, arguments.out1, arguments.out2, arguments.gate1, arguments.gate2)
    )
    emit(spdt_switching(
        time, en, sel, (out1, out2), (gate1, gate2), arguments.freq, arguments.vemf, arguments.settled, arguments.gate_level,
    ))


if __name__ == "__main__":
    run("measure.switching", main)
