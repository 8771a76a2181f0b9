import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.twotone import iip3, tone_powers
from measure.waveform import emf_for_dbm

ROOT = Path(__file__).parents[1]
F1 = 1e9
F2 = 1.01e9
PIN_DBM = -10.0
WINDOW = 100e-9


def uneven_time(stop, step=30e-12, seed=4):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


TIME = uneven_time(130e-9)
AMPLITUDE = emf_for_dbm(PIN_DBM) / 2


def two_tones(gain=0.7, cubic=-0.42, extra_low=0.0, extra_high=0.0):
    x = AMPLITUDE * (np.cos(2 * np.pi * F1 * TIME) + np.cos(2 * np.pi * F2 * TIME))
    out = gain * (x + cubic * x**3)
    out += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * TIME)
    out += extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * TIME)
    return out


def expected_iip3(cubic=-0.42, im3_scale=1.0):
    # x + c x^3 with two tones of amplitude A: fundamentals A + 9 c A^3 / 4, products 3 c A^3 / 4.
    fundamental = AMPLITUDE + 2.25 * cubic * AMPLITUDE**3
    product = 0.75 * abs(cubic) * AMPLITUDE**3 * im3_scale
    return PIN_DBM + 10 * math.log10(fundamental / product)


def test_cubic_two_tone_matches_closed_form():
    figures = iip3(TIME, two_tones(), F1, F2, PIN_DBM, WINDOW)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(), abs=0.02)
    # The small-signal limit, for scale: sqrt(4 / 3 / 0.42) V EMF amplitude over 2.
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(4 / 3 / 0.42 * 4 / 400 / 1e-3), abs=0.1)


def test_gain_does_not_move_the_input_point():
    low_gain = iip3(TIME, two_tones(gain=0.2), F1, F2, PIN_DBM, WINDOW)["iip3_dbm"]
    assert low_gain == pytest.approx(expected_iip3(), abs=0.02)


def test_expanding_cubic():
    figures = iip3(TIME, two_tones(cubic=0.42), F1, F2, PIN_DBM, WINDOW)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(cubic=0.42), abs=0.02)


@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_product_sets_the_figure(side):
    # Add half again to one product, in phase with it: gain 0.7 times 3 c A^3 / 4.
    boost = 0.5 * 0.7 * 0.75 * -0.42 * AMPLITUDE**3
    out = two_tones(extra_low=boost) if side == "low" else two_tones(extra_high=boost)
    figures = iip3(TIME, out, F1, F2, PIN_DBM, WINDOW)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(im3_scale=1.5), abs=0.02)

    powers = tone_powers(TIME, out, F1, F2, WINDOW)
    louder, quieter = ("im3_low", "im3_high") if side == "low" else ("im3_high", "im3_low")
    assert powers[louder] - powers[quieter] == pytest.approx(20 * math.log10(1.5), abs=0.02)


def test_powers_are_into_50_ohm():
    powers = tone_powers(TIME, two_tones(gain=1.0, cubic=0.0), F1, F2, WINDOW)
    # A matched through delivers the available power.
    assert powers["f1"] == pytest.approx(PIN_DBM, abs=1e-3)
    assert powers["f2"] == pytest.approx(PIN_DBM, abs=1e-3)


# REFUSALS
def test_window_not_whole_spacing_periods():
    with pytest.raises(MeasureError, match="whole number"):
        iip3(TIME, two_tones(), F1, F2, PIN_DBM, 75e-9)


def test_tone_not_whole_in_window():
    with pytest.raises(MeasureError, match="not a whole number"):
        iip3(TIME, two_tones(), 1.005e9, 1.015e9, PIN_DBM, WINDOW)


def test_tones_out_of_order():
    with pytest.raises(MeasureError, match="not a close pair"):
        iip3(TIME, two_tones(), F2, F1, PIN_DBM, WINDOW)


def test_silent_output():
    with pytest.raises(MeasureError):
        iip3(TIME, np.zeros_like(TIME), F1, F2, PIN_DBM, WINDOW)


# COMMAND LINE
def test_cli(tmp_path):
    raw = tmp_path / "twotone.raw"
    rawfile.write(raw, {"time": TIME, "v(rf_out)": two_tones()})
    options = ["--node", "v(rf_out)", "--f1", str(F1), "--f2", str(F2), "--window", str(WINDOW)]
    vemf = f"{emf_for_dbm(PIN_DBM):.9g}"

    result = subprocess.run(
        [sys.executable, "-m", "measure.twotone", str(raw), *options, "--pin-dbm", str(PIN_DBM), "--vemf", vemf],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "iip3_dbm"
    assert float(value) == pytest.approx(expected_iip3(), abs=0.02)

    result = subprocess.run(
        [sys.executable, "-m", "measure.twotone", str(raw), *options, "--pin-dbm", "0", "--vemf", vemf],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "disagrees" in result.stderr
