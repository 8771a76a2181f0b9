import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.switching import enable_edges, switching

ROOT = Path(__file__).parents[1]
FREQ = 1e9
VDD = 1.8
VEMF = 1.0
ON = 0.45
SETTLED = 20e-9

RISE = 100.5e-9
FALL = 250.5e-9
ON_DELAY, ON_RAMP = 5e-9, 10e-9
OFF_DELAY, OFF_RAMP = 2e-9, 4e-9


def uneven_time(stop, step=30e-12, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def enable(time, rise=RISE, fall=FALL):
    # 1 ns ramps, so the 50% points sit at rise and fall.
    return VDD * np.clip(np.minimum(time - rise + 0.5e-9, fall + 0.5e-9 - time) / 1e-9, 0, 1)


def raised_cosine(time, start, length):
    u = np.clip((time - start) / length, 0, 1)
    return 0.5 * (1 - np.cos(np.pi * u))


def switch_output(time, before=0.004, after=0.002, rise=RISE, fall=FALL):
    amplitude = (
        before
        + (ON - before) * raised_cosine(time, rise + ON_DELAY, ON_RAMP)
        - (ON - after) * raised_cosine(time, fall + OFF_DELAY, OFF_RAMP)
    )
    omega = 2 * np.pi * FREQ
    return 0.05 + amplitude * np.sin(omega * time + 1.0) + 0.2 * amplitude * np.cos(2 * omega * time)


def expected_on_ns(floor=0.004):
    share = (0.9 * ON - floor) / (ON - floor)
    return (ON_DELAY + ON_RAMP * math.acos(1 - 2 * share) / math.pi) * 1e9


def expected_off_ns(floor=0.002):
    share = (0.1 * ON - floor) / (ON - floor)
    return (OFF_DELAY + OFF_RAMP * math.acos(2 * share - 1) / math.pi) * 1e9


def isolation_db(amplitude):
    return -20 * math.log10(2 * amplitude / VEMF)


TIME = uneven_time(400e-9)


# EDGES
def test_edges_at_half_swing():
    rise, fall = enable_edges(TIME, 0.1 + enable(TIME))
    assert rise == pytest.approx(RISE, abs=1e-12)
    assert fall == pytest.approx(FALL, abs=1e-12)


def test_ripple_is_not_an_edge():
    en = enable(TIME) + 0.02 * np.sin(2 * np.pi * 3e8 * TIME)
    rise, fall = enable_edges(TIME, en)
    assert rise == pytest.approx(RISE, abs=0.05e-9)
    assert fall == pytest.approx(FALL, abs=0.05e-9)


def test_edges_must_be_one_rise_then_one_fall():
    with pytest.raises(MeasureError, match="no edge"):
        enable_edges(TIME, np.full(TIME.size, VDD))
    with pytest.raises(MeasureError, match="found: fall"):
        enable_edges(TIME, VDD - enable(TIME))
    with pytest.raises(MeasureError, match="found: rise"):
        enable_edges(TIME, np.where(TIME > RISE, VDD, 0.0))
    with pytest.raises(MeasureError, match="rise once and then fall once"):
        enable_edges(TIME, enable(TIME, 50e-9, 100e-9) + enable(TIME, 200e-9, 300e-9))


# FIGURES
def test_times_and_states():
    figures = switching(TIME, enable(TIME), switch_output(TIME), FREQ, VEMF, SETTLED)
    # The one-period window shifts a crossing by at most a period / (4 pi), 0.08 ns.
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(), abs=0.1)
    assert figures["on_loss_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-3)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.004), abs=0.01)


@pytest.mark.parametrize("before, after", [(0.004, 0.001), (0.001, 0.004)])
def test_isolation_takes_the_leakier_off_stretch(before, after):
    figures = switching(TIME, enable(TIME), switch_output(TIME, before, after), FREQ, VEMF, SETTLED)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.004), abs=0.01)
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(before), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(after), abs=0.1)


def test_short_lead_in_is_not_an_off_stretch():
    rise, fall = 10.5e-9, 200.5e-9
    out = switch_output(TIME, before=0.1, after=0.002, rise=rise, fall=fall)
    figures = switching(TIME, enable(TIME, rise, fall), out, FREQ, VEMF, SETTLED)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.002), abs=0.01)


# REFUSALS
def test_output_that_never_turns_off():
    out = 0.45 * np.sin(2 * np.pi * FREQ * TIME) * (TIME > 105e-9)
    with pytest.raises(MeasureError, match="does not fall to 10%"):
        switching(TIME, enable(TIME), out, FREQ, VEMF, SETTLED)


def test_output_already_on_before_enable():
    out = 0.45 * np.sin(2 * np.pi * FREQ * TIME) * (TIME < 260e-9)
    with pytest.raises(MeasureError, match="already at 90%"):
        switching(TIME, enable(TIME), out, FREQ, VEMF, SETTLED)


def test_on_time_shorter_than_settled_stretch():
    with pytest.raises(MeasureError, match="too short"):
        switching(TIME, enable(TIME), switch_output(TIME), FREQ, VEMF, 160e-9)


# COMMAND LINE
def run(raw, *options):
    return subprocess.run(
        [sys.executable, "-m", "measure.switching", str(raw), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_cli(tmp_path):
    raw = tmp_path / "switching.raw"
    rawfile.write(raw, {"time": TIME, "v(en)": enable(TIME), "v(rf_out)": switch_output(TIME)})
    options = ["--en", "v(en)", "--out", "v(rf_out)", "--freq", "1e9", "--vemf", str(VEMF), "--settled", str(SETTLED)]
    result = run(raw, *options)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["t_on_ns", "t_off_ns", "on_loss_db", "off_isolation_db"]
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(), abs=0.1)

    flat = tmp_path / "flat.raw"
    rawfile.write(flat, {"time": TIME, "v(en)": np.zeros_like(TIME), "v(rf_out)": switch_output(TIME)})
    result = run(flat, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "EN has no edge" in result.stderr
