import numpy as np
import pytest

from measure.report import MeasureError
from model import fit

UT = fit.thermal_voltage(27)
DEVICE = {"vto": 0.62, "n": 1.3, "dibl": 0.12, "beta": 0.2, "theta": 0.6, "sat": 1.8}


def device(**changes):
    values = dict(DEVICE, **changes)
    return [values[name] for name in fit.DEVICE]


def sweep(rd=None, rt=None, **changes):
    drains = np.arange(0.05, 0.56, 0.1)
    gates = np.linspace(0, 1.8, 19)
    drive = np.tile(drains, gates.size * 2)
    gate = np.tile(np.repeat(gates, drains.size), 2)
    body = np.repeat([0.0, -0.5], gates.size * drains.size)
    current = fit.path_current(drive, gate, body, device(**changes), UT, rd, rt)
    return drive, gate, body, current


# CHANNEL
def test_channel_turns_sign_when_drain_and_source_swap():
    forward = fit.channel(1.8, 0.2, -0.1, *device(), UT)
    reverse = fit.channel(1.8, -0.1, 0.2, *device(), UT)
    assert forward > 0
    assert reverse == pytest.approx(-forward, rel=1e-12)


def test_channel_fit_recovers_the_device():
    values = fit.fit_channel(*sweep(), UT)
    for name in fit.DEVICE:
        assert values[name] == pytest.approx(DEVICE[name], rel=0.02), name
    assert values["residual"] < 0.01


def test_channel_fit_follows_a_doubled_current():
    drive, gate, body, current = sweep()
    values = fit.fit_channel(drive, gate, body, 2 * current, UT)
    assert values["beta"] == pytest.approx(2 * DEVICE["beta"], rel=0.02)


def test_stack_fit_recovers_the_drain_source_resistors():
    values = fit.fit_channel(*sweep(rd=99e3), UT, stacked=True)
    assert values["rd"] == pytest.approx(99e3, rel=0.02)
    assert values["beta"] == pytest.approx(DEVICE["beta"], rel=0.03)


def test_termination_fit_separates_resistor_and_stack():
    values = fit.fit_channel(*sweep(rd=99e3, rt=30.0), UT, stacked=True, resistor=True)
    assert values["rt"] == pytest.approx(30.0, rel=0.03)
    assert values["residual"] < 0.01


def test_shared_threshold_is_kept():
    shared = {"vto": 0.7, "n": 1.25, "dibl": 0.1}
    values = fit.fit_channel(*sweep(), UT, shared=shared)
    for name, value in shared.items():
        assert values[name] == value


def test_channel_fit_refuses_bad_sweeps():
    drive, gate, body, current = sweep()
    with pytest.raises(MeasureError):
        fit.fit_channel(drive, gate, body, np.where(gate > 1, np.nan, current), UT)
    with pytest.raises(MeasureError):
        fit.fit_channel(drive[:-1], gate, body, current, UT)
    with pytest.raises(MeasureError):
        fit.fit_channel([], [], [], [], UT)
    with pytest.raises(MeasureError):
        fit.fit_channel(drive, gate, body, np.zeros_like(current), UT)


# JUNCTIONS
LEVELS = np.round(np.arange(-0.3, 1.51, 0.15), 3)


def junction_data(cj=50e-15, vbi=0.9, m=0.7, fixed=20e-15):
    return 2 * fit.junction_capacitance(-LEVELS, cj, vbi, m) + fixed


def test_junction_fit_recovers_the_junction():
    data = {"PWS": junction_data(), "PWT1": junction_data(cj=70e-15, fixed=30e-15)}
    result = fit.fit_junctions(LEVELS, data, {"series": ["PWS"], "term": ["PWT1"]})
    assert result["vbi"] == pytest.approx(0.9, rel=0.02)
    assert result["m"] == pytest.approx(0.7, rel=0.02)
    assert result["cj"]["series"] == pytest.approx(50e-15, rel=0.02)
    assert result["cj"]["term"] == pytest.approx(70e-15, rel=0.02)
    assert result["fixed"]["PWT1"] == pytest.approx(30e-15, rel=0.05)


def test_junction_fit_sees_a_doubled_junction():
    data = {"PWS": junction_data(cj=100e-15)}
    result = fit.fit_junctions(LEVELS, data, {"series": ["PWS"]})
    assert result["cj"]["series"] == pytest.approx(100e-15, rel=0.02)


def test_junction_fit_refuses_missing_wells_and_bad_values():
    with pytest.raises(MeasureError):
        fit.fit_junctions(LEVELS, {"PWS": junction_data()}, {"series": ["PWS", "PWT1"]})
    with pytest.raises(MeasureError):
        fit.fit_junctions(LEVELS, {"PWS": junction_data()[:-1]}, {"series": ["PWS"]})
    broken = junction_data()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        fit.fit_junctions(LEVELS, {"PWS": broken}, {"series": ["PWS"]})


# GATE
def test_gate_charge_fit_recovers_overlap_and_channel():
    levels = np.linspace(0, 1.8, 19)
    data = fit.gate_capacitance(levels, 36e-15, 120e-15, 0.57, 0.14)
    result = fit.fit_gate_charge(levels, data)
    assert result["cov"] == pytest.approx(36e-15, rel=0.01)
    assert result["cch"] == pytest.approx(120e-15, rel=0.01)
    assert result["vtc"] == pytest.approx(0.57, abs=0.01)


def test_gate_pole_fit_recovers_the_resistor():
    frequency = np.logspace(6, np.log10(3e9), 36)
    admittance = fit.gate_admittance(frequency, 10e-15, 196e-15, 7.3e-9)
    result = fit.fit_gate_pole(frequency, admittance)
    assert result["tau"] / result["gate"] == pytest.approx(7.3e-9 / 196e-15, rel=0.01)
    assert result["bus"] == pytest.approx(10e-15, rel=0.02)

    doubled = fit.fit_gate_pole(frequency, fit.gate_admittance(frequency, 10e-15, 196e-15, 14.6e-9))
    assert doubled["tau"] == pytest.approx(2 * result["tau"], rel=0.01)


def test_gate_pole_fit_refuses_a_sweep_without_resistance():
    frequency = np.logspace(6, 9, 10)
    with pytest.raises(MeasureError):
        fit.fit_gate_pole(frequency, 1j * 2 * np.pi * frequency * 100e-15)
    with pytest.raises(MeasureError):
        fit.fit_gate_pole(frequency, np.full(frequency.size, np.nan + 0j))
