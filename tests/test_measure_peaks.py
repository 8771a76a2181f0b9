import re

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.waveform import emf_for_dbm
from measure.peaks import (
    DEVICES,
    GROUND,
    extracted_name,
    forward_bias_peak,
    gain_db,
    gate_channel_peak,
    lowfreq,
    measured_window,
    probe,
    worst,
)
from tests.casefiles import ROOT, run_module

FREQ = 10e6
PERIODS = 4
SETTLED = 300e-9


def quiet_run(stop=1e-6, points_per_period=200, spelling=str):
    time = np.linspace(0, stop, round(stop * FREQ * points_per_period) + 1)
    vectors = {"time": time}
    for terminals in DEVICES.values():
        for node in terminals:
            if node != GROUND:
                vectors[f"v({spelling(node)})"] = np.zeros_like(time)
    vectors["v(rf_out)"] = 0.1 * np.sin(2 * np.pi * FREQ * time)
    return vectors


# PROBES
@pytest.mark.parametrize("name, extracted", [
    ("xdut.xcore.xterm.g1", "xdut.xcore.xterm_g1"),
    ("xdut.xcore.xshunt2.mida", "xdut.xcore.xshunt2_mida"),
    ("xdut.pw1a2", "xdut.pw1a2"),
    ("rf_in", "rf_in"),
])
def test_extracted_name(name, extracted):
    assert extracted_name(name) == extracted


def test_probe_reads_either_spelling():
    vectors = {
        "v(xdut.xcore.xterm.g1)": np.array([1.0, 1.1]),
        "xdut.xcore.xterm_g2": np.array([2.0, 2.2]),
        "v(xdut.pwt1)": np.array([-0.3, -0.2]),
    }
    assert probe(vectors, "xdut.xcore.xterm.g1") == pytest.approx([1.0, 1.1])
    assert probe(vectors, "xdut.xcore.xterm.g2") == pytest.approx([2.0, 2.2])
    assert probe(vectors, "xdut.pwt1") == pytest.approx([-0.3, -0.2])


def test_probe_without_either_spelling():
    vectors = {"v(xdut.xcore.xterm.g2)": np.zeros(2)}
    with pytest.raises(MeasureError, match=re.escape("no vector 'xdut.xcore.xterm.g1' or 'xdut.xcore.xterm_g1' in run.raw")):
        probe(vectors, "xdut.xcore.xterm.g1", "run.raw")
    with pytest.raises(MeasureError, match=re.escape("no vector 'xdut.pwt1' in run.raw")):
        probe(vectors, "xdut.pwt1", "run.raw")


@pytest.mark.parametrize("extracted", ["v(xdut.xcore.xterm_g1)", "xdut.xcore.xterm_g1"])
def test_probe_with_both_spellings(extracted):
    vectors = {"v(xdut.xcore.xterm.g1)": np.zeros(2), extracted: np.ones(2)}
    with pytest.raises(MeasureError, match=re.escape("both 'xdut.xcore.xterm.g1' and 'xdut.xcore.xterm_g1' in run.raw")):
        probe(vectors, "xdut.xcore.xterm.g1", "run.raw")


# PEAKS
def test_gate_channel_takes_the_larger_side_in_either_order():
    gate = np.array([1.8, 1.8, 1.8])
    low = np.array([0.0, -0.3, 0.1])
    high = np.array([0.0, 0.6, 0.2])
    assert gate_channel_peak(gate, low, high) == pytest.approx(2.1)
    assert gate_channel_peak(gate, high, low) == pytest.approx(2.1)


def test_gate_channel_counts_a_channel_above_the_gate():
    assert gate_channel_peak([0.0, 0.0], [0.7, -0.2], [0.0, 0.0]) == pytest.approx(0.7)


def test_forward_bias_sign_and_side():
    well = np.array([-0.2, -0.2])
    drain = np.array([-0.7, 0.3])
    source = np.array([0.0, 0.0])
    assert forward_bias_peak(well, drain, source) == pytest.approx(0.5)
    assert forward_bias_peak(well, source, drain) == pytest.approx(0.5)
    # a reverse-biased junction reads negative
    assert forward_bias_peak(well, source, source) == pytest.approx(-0.2)


@pytest.mark.parametrize("values, name", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_worst_picks_the_largest(values, name):
    assert worst(values) == (name, 2.0)


def test_worst_of_nothing():
    with pytest.raises(MeasureError, match="no values"):
        worst({})


def test_terminals_of_unequal_length():
    with pytest.raises(MeasureError, match="differ in length"):
        gate_channel_peak([1.0, 1.0], [0.0], [0.0, 0.0])


# WINDOW AND GAIN
def test_window_is_the_last_periods():
    time = np.linspace(0, 1e-6, 2001)
    assert measured_window(time, FREQ, PERIODS, SETTLED) == pytest.approx((0.6e-6, 1e-6))


@pytest.mark.parametrize("periods", [3, 0])
def test_window_needs_an_even_count(periods):
    with pytest.raises(MeasureError, match="even number"):
        measured_window(np.linspace(0, 1e-6, 11), FREQ, periods, SETTLED)


def test_window_must_follow_the_settling():
    with pytest.raises(MeasureError, match="before the 3e-07 s of settling"):
        measured_window(np.linspace(0, 0.6e-6, 11), FREQ, PERIODS, SETTLED)


def test_gain_against_available_power():
    time = np.linspace(0, 1e-6, 4001)
    emf = emf_for_dbm(3)
    matched = emf / 2 * np.sin(2 * np.pi * FREQ * time)
    assert gain_db(time, matched, FREQ, 3, 0.6e-6, 1e-6) == pytest.approx(0.0, abs=1e-4)
    assert gain_db(time, matched / 2, FREQ, 3, 0.6e-6, 1e-6) == pytest.approx(-6.0206, abs=1e-3)


# WHOLE RUN
def test_series_device_stress_and_gain():
    vectors = quiet_run()
    time = vectors["time"]
    swing = 0.5 * np.sin(2 * np.pi * FREQ * time)
    vectors["v(rf_in)"] = swing
    vectors["v(xdut.xcore.xseries.g1)"] = np.full_like(time, 1.8)
    vectors["v(xdut.pws)"] = np.full_like(time, -0.2)
    vectors["v(rf_out)"] = emf_for_dbm(7) / 4 * np.sin(2 * np.pi * FREQ * time + 0.3)

    figures = lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)
    assert figures["gate_channel_series_m1_v"] == pytest.approx(2.3, abs=1e-3)
    assert figures["forward_bias_series_m1_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["gate_channel_term_m1_v"] == pytest.approx(0.0)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["settle_drift_v"] == pytest.approx(0.0, abs=1e-6)
    assert len(figures) == 2 * len(DEVICES) + 3
    assert figures["points"] == vectors["time"].size


def test_ground_terminal_reads_zero():
    vectors = quiet_run()
    time = vectors["time"]
    vectors["v(xdut.xcore.xterm.g2)"] = np.full_like(time, 1.0)
    vectors["v(xdut.xcore.xterm.mid)"] = np.full_like(time, 0.25)
    figures = lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)
    assert figures["gate_channel_term_m2_v"] == pytest.approx(1.0)


def test_early_window_shows_as_drift():
    vectors = quiet_run()
    time = vectors["time"]
    vectors["v(xdut.pw2b2)"] = 0.1 * (time > 0.85e-6)
    figures = lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)
    assert figures["settle_drift_v"] == pytest.approx(0.1)
    assert figures["forward_bias_shunt2_b2_v"] == pytest.approx(0.1)


def test_extracted_run_reads_the_flat_names():
    vectors = quiet_run(spelling=extracted_name)
    time = vectors["time"]
    vectors["v(xdut.xcore.xterm_g1)"] = np.full_like(time, 1.8)
    vectors["v(xdut.xcore.xterm_mid)"] = 0.4 * np.sin(2 * np.pi * FREQ * time)
    figures = lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)
    assert figures["gate_channel_term_m1_v"] == pytest.approx(2.2, abs=1e-6)
    assert figures["gate_channel_term_m2_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["forward_bias_term_m2_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["gate_channel_series_m1_v"] == pytest.approx(0.0)


def test_missing_node_is_named():
    vectors = quiet_run()
    del vectors["v(xdut.xcore.xshunt1.gb1)"]
    with pytest.raises(MeasureError, match=re.escape("no vector 'xdut.xcore.xshunt1.gb1' or 'xdut.xcore.xshunt1_gb1'")):
        lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)


def test_node_saved_under_both_names():
    vectors = quiet_run()
    vectors["v(xdut.xcore.xseries_g1)"] = vectors["v(xdut.xcore.xseries.g1)"]
    with pytest.raises(MeasureError, match=re.escape("both 'xdut.xcore.xseries.g1' and 'xdut.xcore.xseries_g1'")):
        lowfreq(vectors, FREQ, 7, PERIODS, SETTLED)


def test_deck_saves_every_terminal():
    deck = (ROOT / "review" / "lowfreq.sp").read_text().lower()
    lines = re.findall(r"^(?:\.save|\+)(.*)$", deck, flags=re.MULTILINE)
    saved = set(re.findall(r"v\(([^)]+)\)", " ".join(lines)))
    needed = {node for terminals in DEVICES.values() for node in terminals if node != GROUND} | {"rf_out"}
    needed |= {extracted_name(node) for node in needed}
    assert needed <= saved, sorted(needed - saved)


# COMMAND LINE
def run(*arguments):
    return run_module("measure.peaks", *arguments)


def test_cli(tmp_path):
    raw = tmp_path / "lowfreq.raw"
    vectors = quiet_run()
    vectors["v(xdut.xcore.xterm.g1)"] = np.full_like(vectors["time"], 1.8)
    rawfile.write(raw, vectors)
    result = run(raw, "--freq", FREQ, "--pin-dbm", 7, "--periods", PERIODS, "--settled", SETTLED)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gate_channel_term_m1_v"]) == pytest.approx(1.8)
    assert float(figures["forward_bias_term_m1_v"]) == pytest.approx(0.0)


def test_cli_failures(tmp_path):
    result = run(tmp_path / "lowfreq.raw", "--freq", FREQ, "--pin-dbm", 7, "--periods", PERIODS, "--settled", SETTLED)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.peaks: error: no raw file" in result.stderr

    garbled = tmp_path / "garbled.raw"
    rawfile.write(garbled, quiet_run())
    text = garbled.read_text().splitlines()
    garbled.write_text("\n".join(text[: len(text) // 2]) + "\n")
    result = run(garbled, "--freq", FREQ, "--pin-dbm", 7, "--periods", PERIODS, "--settled", SETTLED)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cut short or garbled" in result.stderr
