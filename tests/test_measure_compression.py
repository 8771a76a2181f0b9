import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from measure import rawfile
from measure.compression import compression, gain_steps, input_p1db
from measure.report import MeasureError
from measure.waveform import available_dbm, emf_for_dbm

ROOT = Path(__file__).parents[1]
FREQ = 1e9
START_DBM = -10.0
STEP_DB = 0.5
STEPS = 40
DWELL = 5e-9
WINDOW = 3e-9


def uneven_time(stop, step=30e-12, seed=2):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def stepped_through(shape, steps=STEPS):
    # What a matched through would put on the output, bent by shape.
    time = uneven_time(steps * DWELL)
    step = np.minimum((time / DWELL).astype(int), steps - 1)
    amplitude = np.array([emf_for_dbm(START_DBM + STEP_DB * k) / 2 for k in range(steps)])[step]
    return time, shape(amplitude * np.sin(2 * np.pi * FREQ * time + 0.2))


# CUBIC
def test_cubic_compression_matches_closed_form():
    gain, cubic = 0.8, 0.45
    time, out = stepped_through(lambda x: gain * (x - cubic * x**3))

    # Fundamental gain of x - c x^3 at amplitude A is 1 - 3 c A^2 / 4.
    small = emf_for_dbm(START_DBM) / 2
    small_gain = 1 - 0.75 * cubic * small**2
    target = small_gain * 10 ** (-1 / 20)
    compressed = math.sqrt((1 - target) / (0.75 * cubic))

    figures = compression(time, out, FREQ, START_DBM, STEP_DB, STEPS, DWELL, WINDOW)
    assert figures["p1db_dbm"] == pytest.approx(available_dbm(2 * compressed), abs=0.02)
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(gain * small_gain), abs=0.002)


# TANH
def tanh_gain(drive):
    fundamental = quad(lambda theta: math.tanh(drive * math.sin(theta)) * math.sin(theta), 0, 2 * math.pi)[0] / math.pi
    return fundamental / drive


def test_tanh_compression_matches_quadrature():
    limit = 0.6
    time, out = stepped_through(lambda x: limit * np.tanh(x / limit))

    small = emf_for_dbm(START_DBM) / 2 / limit
    target = tanh_gain(small) * 10 ** (-1 / 20)
    compressed = limit * brentq(lambda drive: tanh_gain(drive) - target, small, 10)

    figures = compression(time, out, FREQ, START_DBM, STEP_DB, STEPS, DWELL, WINDOW)
    assert figures["p1db_dbm"] == pytest.approx(available_dbm(2 * compressed), abs=0.02)
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(tanh_gain(small)), abs=0.002)


# INTERPOLATION
def test_p1db_interpolates_between_steps():
    power = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert input_p1db(power, np.array([-0.5, -0.5, -0.9, -1.7, -3.0])) == pytest.approx(2.75)
    assert input_p1db(power, np.array([-0.5, -0.3, -1.0, -1.9, -1.4])) == pytest.approx(2 + 5 / 9)


def test_first_crossing_counts():
    power = np.array([0.0, 1.0, 2.0, 3.0])
    assert input_p1db(power, np.array([0.0, -1.5, -0.2, -3.0])) == pytest.approx(2 / 3)


# REFUSALS
def test_no_compression_within_the_steps():
    time, out = stepped_through(lambda x: 0.9 * x)
    with pytest.raises(MeasureError, match="no 1 dB compression"):
        compression(time, out, FREQ, START_DBM, STEP_DB, STEPS, DWELL, WINDOW)


def test_run_shorter_than_the_steps():
    time, out = stepped_through(lambda x: x, steps=10)
    with pytest.raises(MeasureError, match="does not cover"):
        gain_steps(time, out, FREQ, START_DBM, STEP_DB, 12, DWELL, WINDOW)


def test_window_of_part_periods():
    time, out = stepped_through(lambda x: x, steps=10)
    with pytest.raises(MeasureError, match="not a whole number"):
        gain_steps(time, out, FREQ, START_DBM, STEP_DB, 10, DWELL, 2.5e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        gain_steps(time, out, FREQ, START_DBM, STEP_DB, 10, DWELL, 6e-9)


# COMMAND LINE
def run(raw, *options):
    return subprocess.run(
        [sys.executable, "-m", "measure.compression", str(raw), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


OPTIONS = [
    "--node", "v(rf_out)", "--freq", "1e9", "--start-dbm", str(START_DBM), "--step-db", str(STEP_DB),
    "--steps", str(STEPS), "--dwell", str(DWELL), "--window", str(WINDOW),
]


def test_cli(tmp_path):
    time, out = stepped_through(lambda x: 0.6 * np.tanh(x / 0.6))
    raw = tmp_path / "compression.raw"
    rawfile.write(raw, {"time": time, "v(rf_out)": out, "v(rf_in)": np.zeros_like(time)})
    result = run(raw, *OPTIONS)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["p1db_dbm", "gain_ss_db", "points"]
    figures = {name: value for name, value in (line.split(" = ") for line in lines)}
    assert figures["points"] == str(time.size)
    direct = compression(time, out, FREQ, START_DBM, STEP_DB, STEPS, DWELL, WINDOW)
    assert float(figures["p1db_dbm"]) == pytest.approx(direct["p1db_dbm"], abs=1e-4)


def test_cli_failures(tmp_path):
    time, out = stepped_through(lambda x: x)
    raw = tmp_path / "compression.raw"
    rawfile.write(raw, {"time": time, "v(rf_out)": out})
    result = run(raw, *OPTIONS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "no 1 dB compression" in result.stderr

    result = run(raw, "--start-dbm", "0")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
