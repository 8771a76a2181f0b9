import math

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.waveform import Waveform, available_dbm, delivered_dbm, emf_for_dbm
from tests.casefiles import ngspice_case

FREQ = 1e9


def uneven_time(stop, step=40e-12, seed=1):
    # Steps between 0.3 and 1.7 times the nominal, like a variable-step transient.
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# POWER
def test_power_conversions():
    assert emf_for_dbm(0) == pytest.approx(math.sqrt(0.4))
    assert available_dbm(emf_for_dbm(7.3)) == pytest.approx(7.3)
    assert delivered_dbm(math.sqrt(0.1)) == pytest.approx(0.0)
    # A matched through delivers the available power.
    assert delivered_dbm(emf_for_dbm(3) / 2) == pytest.approx(3)


# TONES
def test_amplitude_on_uneven_steps_ignores_dc_and_harmonics():
    time = uneven_time(10e-9)
    omega = 2 * np.pi * FREQ
    values = 0.3 + 0.7 * np.sin(omega * time + 0.4) + 0.2 * np.cos(2 * omega * time) + 0.1 * np.sin(3 * omega * time)
    wave = Waveform(time, values)
    assert wave.amplitude(FREQ, 4e-9, 10e-9) == pytest.approx(0.7, rel=1e-4)
    assert wave.amplitudes([2 * FREQ, 3 * FREQ], 4e-9, 10e-9) == pytest.approx([0.2, 0.1], rel=5e-3)


def test_phasor_keeps_phase():
    time = uneven_time(5e-9)
    wave = Waveform(time, np.cos(2 * np.pi * FREQ * time - 0.5))
    phasor = wave.phasors(FREQ, 1e-9, 5e-9)[0]
    assert abs(phasor) == pytest.approx(1, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=1e-3)


def test_rc_lowpass_from_ngspice():
    vectors = rawfile.read(ngspice_case("rc_lowpass"), "transient analysis")
    wave = Waveform(vectors["time"], vectors["v(out)"])
    # Trapezoidal steps of 25 ps move the pole by about 0.2%, so allow 0.1% here.
    assert wave.amplitude(FREQ, 1e-9, 2e-9) == pytest.approx(1 / math.sqrt(1.25), rel=1e-3)


def test_repeated_time_point_is_dropped():
    time = uneven_time(4e-9)
    time = np.insert(time, 20, time[20])
    wave = Waveform(time, np.sin(2 * np.pi * FREQ * time))
    assert wave.amplitude(FREQ, 1e-9, 4e-9) == pytest.approx(1, rel=1e-4)


def test_window_must_hold_whole_periods():
    time = uneven_time(5e-9)
    wave = Waveform(time, np.sin(2 * np.pi * FREQ * time))
    with pytest.raises(MeasureError, match="not a whole number"):
        wave.amplitude(FREQ, 1e-9, 2.5e-9)


def test_window_must_lie_in_the_run():
    time = uneven_time(5e-9)
    wave = Waveform(time, np.sin(2 * np.pi * FREQ * time))
    with pytest.raises(MeasureError, match="does not cover"):
        wave.amplitude(FREQ, 3e-9, 6e-9)


def test_bad_input_refused():
    with pytest.raises(MeasureError, match="NaN"):
        Waveform([0, 1, 2, 3], [0, np.nan, 0, 0])
    with pytest.raises(MeasureError, match="backwards"):
        Waveform([0, 2, 1, 3], [0, 0, 0, 0])
    with pytest.raises(MeasureError, match="differ in length"):
        Waveform([0, 1, 2, 3], [0, 0, 0])


# ENVELOPE
def test_envelope_follows_a_slow_ramp():
    time = uneven_time(40e-9)
    amplitude = np.interp(time, [0, 10e-9, 30e-9, 40e-9], [0.1, 0.1, 0.5, 0.5])
    centers, envelope = Waveform(time, amplitude * np.sin(2 * np.pi * FREQ * time)).envelope(FREQ)

    assert centers[0] == pytest.approx(0.5e-9, abs=0.02e-9)
    assert centers[-1] == pytest.approx(39.5e-9, abs=0.02e-9)
    expected = np.interp(centers, [0, 10e-9, 30e-9, 40e-9], [0.1, 0.1, 0.5, 0.5])
    away_from_corners = (np.abs(centers - 10e-9) > 0.5e-9) & (np.abs(centers - 30e-9) > 0.5e-9)
    # A one-period window lets a ramping tone leak through its negative-frequency image,
    # by up to slope * period / (4 pi), here 1.6 mV.
    assert np.max(np.abs(envelope - expected)[away_from_corners]) < 2e-3
    steady = (centers < 9.5e-9) | (centers > 30.5e-9)
    assert np.max(np.abs(envelope - expected)[steady]) < 1e-4
