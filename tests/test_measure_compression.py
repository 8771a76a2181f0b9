import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from measure import rawfile
from measure.compression import (
    compression_levels,
    diode_threshold,
    forward_bias_dbm,
    input_p1db,
    level_bounds,
    level_gains,
    settling_db,
    stepped_levels,
    well_peaks,
)
from measure.report import MeasureError
from measure.waveform import available_dbm, emf_for_dbm
from tests.casefiles import run_module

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


def even_steps(time, out):
    figures, _ = compression_levels(time, out, FREQ, *stepped_levels(START_DBM, STEP_DB, STEPS, DWELL), WINDOW)
    return figures


def even_gains(time, out, steps, window):
    return level_gains(time, out, FREQ, *stepped_levels(START_DBM, STEP_DB, steps, DWELL), window)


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

    figures = even_steps(time, out)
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

    figures = even_steps(time, out)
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
        even_steps(time, out)


def test_run_shorter_than_the_steps():
    time, out = stepped_through(lambda x: x, steps=10)
    with pytest.raises(MeasureError, match="does not cover"):
        even_gains(time, out, 12, WINDOW)


def test_window_of_part_periods():
    time, out = stepped_through(lambda x: x, steps=10)
    with pytest.raises(MeasureError, match="not a whole number"):
        even_gains(time, out, 10, 2.5e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        even_gains(time, out, 10, 6e-9)


# COMMAND LINE
def run(raw, *options):
    return run_module("measure.compression", raw, *options)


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
    assert [line.split(" = ")[0] for line in lines] == ["p1db_dbm", "gain_ss_db", "gain_settle_db", "points"]
    figures = {name: value for name, value in (line.split(" = ") for line in lines)}
    assert figures["points"] == str(time.size)
    direct = even_steps(time, out)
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


# UNEVEN LEVELS
LEVELS_DBM = np.array([-10.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
LEVEL_DWELLS = np.array([4e-9] + [9e-9] * 7)
LEVEL_WINDOW = 2e-9
WELLS = {"pws": 0.35, "pw1a1": 0.25}


def uneven_run(shape=lambda x: x, drift=None):
    # drift: {level: (fraction of the level, dB)} steps the output by that much from there on
    starts = np.concatenate(([0.0], np.cumsum(LEVEL_DWELLS)[:-1]))
    time = uneven_time(LEVEL_DWELLS.sum())
    level = np.searchsorted(starts, time, side="right") - 1
    amplitude = np.array([emf_for_dbm(dbm) / 2 for dbm in LEVELS_DBM])[level]
    carrier = amplitude * np.sin(2 * np.pi * FREQ * time + 0.2)
    moved = np.ones_like(time)
    for index, (fraction, db) in (drift or {}).items():
        moved[(level == index) & (time >= starts[index] + fraction * LEVEL_DWELLS[index])] = 10 ** (db / 20)

    # Each p-well rides on the swing, scaled, around -1.8 V from VDNW.
    dnw = np.full_like(time, 1.8)
    wells = {name: scale * carrier for name, scale in WELLS.items()}
    return time, moved * shape(carrier), wells, dnw


def test_uneven_levels_match_closed_form():
    gain, cubic = 0.8, 0.45
    time, out, _, _ = uneven_run(lambda x: gain * (x - cubic * x**3))
    power, gains = level_gains(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW)

    small = emf_for_dbm(LEVELS_DBM[0]) / 2
    for dbm, value in zip(power, gains):
        drive = emf_for_dbm(dbm) / 2
        assert value == pytest.approx(20 * math.log10(gain * (1 - 0.75 * cubic * drive**2)), abs=0.002)
    assert gains[0] == pytest.approx(20 * math.log10(gain * (1 - 0.75 * cubic * small**2)), abs=0.002)


def test_stepped_levels_with_reference():
    power, dwells = stepped_levels(12, 1, 13, 370e-9, 0, 120e-9)
    assert list(power) == [0.0] + [12.0 + k for k in range(13)]
    assert list(dwells) == [120e-9] + [370e-9] * 13
    starts, stops = level_bounds(dwells)
    assert starts[1] == pytest.approx(120e-9)
    assert stops[-1] == pytest.approx(4930e-9)


# SETTLING
def test_settling_reads_a_move_in_the_last_third():
    time, out, _, _ = uneven_run(drift={3: (0.75, -0.3)})
    spread = settling_db(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW)
    assert spread[3] == pytest.approx(0.3, abs=0.005)
    assert np.max(np.delete(spread, 3)) < 0.005


def test_settling_ignores_a_move_before_the_last_third():
    time, out, _, _ = uneven_run(drift={3: (0.3, -0.3)})
    spread = settling_db(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW)
    assert np.max(spread) < 0.005


@pytest.mark.parametrize("drift", [{2: (0.75, 0.3), 5: (0.75, -0.1)}, {2: (0.75, -0.1), 5: (0.75, 0.3)}])
def test_settling_figure_is_the_worst_level_either_way(drift):
    time, out, wells, dnw = uneven_run(lambda x: 0.6 * np.tanh(x / 0.6), drift=drift)
    figures, _ = compression_levels(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW)
    assert figures["gain_settle_db"] == pytest.approx(0.3, abs=0.005)


# FORWARD BIAS
def exponential_diode(saturation, slope=0.028, step=1e-3):
    voltage = np.arange(0, 0.9 + step / 2, step)
    return voltage, saturation * np.expm1(voltage / slope)


def test_diode_threshold_known_answer():
    voltage, current = exponential_diode(1e-15)
    assert diode_threshold(voltage, current) == pytest.approx(0.028 * math.log(1e-6 / 1e-15 + 1), abs=1e-5)


def test_diode_threshold_moves_with_twice_the_current():
    voltage, current = exponential_diode(1e-15)
    # twice the saturation current needs 28 mV times ln 2 less
    shift = diode_threshold(voltage, current) - diode_threshold(voltage, 2 * current)
    assert shift == pytest.approx(0.028 * math.log(2), abs=1e-5)


def test_diode_threshold_refuses_a_reversed_current():
    voltage, current = exponential_diode(1e-15)
    with pytest.raises(MeasureError, match="never"):
        diode_threshold(voltage, -current)


def test_well_peak_is_well_minus_dnw_per_level():
    time, _, wells, dnw = uneven_run()
    peaks = well_peaks(time, wells["pws"], dnw, LEVEL_DWELLS)
    for dbm, value in zip(LEVELS_DBM, peaks):
        assert value == pytest.approx(WELLS["pws"] * emf_for_dbm(dbm) / 2 - 1.8, abs=0.002)
    assert well_peaks(time, dnw, wells["pws"], LEVEL_DWELLS)[0] > 1.7


def test_forward_bias_interpolates_between_levels():
    power = np.array([0.0, 12.0, 13.0, 14.0])
    peaks = {"pws": np.array([-1.0, -0.5, 0.3, 0.7])}
    assert forward_bias_dbm(power, peaks, {"pws": 0.5}) == pytest.approx(13.5)
    assert forward_bias_dbm(power, peaks, {"pws": 0.8}) is None


@pytest.mark.parametrize("order", [("pws", "pw1a1"), ("pw1a1", "pws")])
def test_forward_bias_takes_the_first_well_either_way(order):
    power = np.array([0.0, 12.0, 13.0, 14.0])
    levels = {"pws": np.array([-1.0, 0.2, 0.6, 0.9]), "pw1a1": np.array([-1.0, 0.0, 0.4, 0.8])}
    limits = {"pws": 0.4, "pw1a1": 0.6}
    peaks = {name: levels[name] for name in order}
    # pws crosses at 12.5 dBm, pw1a1 at 13.5 dBm; each against its own threshold
    assert forward_bias_dbm(power, peaks, {name: limits[name] for name in order}) == pytest.approx(12.5)


def test_figures_with_wells():
    time, out, wells, dnw = uneven_run(lambda x: 0.6 * np.tanh(x / 0.6))
    figures, notes = compression_levels(
        time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW, wells, dnw, {"pws": -1.6, "pw1a1": -1.6},
    )
    assert figures["well_peak_minus10dbm_v"] == pytest.approx(0.35 * emf_for_dbm(-10) / 2 - 1.8, abs=0.002)
    assert figures["well_peak_8dbm_v"] == pytest.approx(0.35 * emf_for_dbm(8) / 2 - 1.8, abs=0.002)
    assert figures["forward_threshold_v"] == -1.6
    # pws, the larger swing, passes 0.2 V above -1.8 V once 0.35 emf / 2 > 0.2 V
    crossing = [dbm for dbm in LEVELS_DBM if 0.35 * emf_for_dbm(dbm) / 2 > 0.2][0]
    assert crossing - 1 < figures["forward_bias_dbm"] < crossing
    assert notes == []

    figures, notes = compression_levels(
        time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW, wells, dnw, {"pws": 0.5, "pw1a1": 0.5},
    )
    assert figures["forward_bias_dbm"] == LEVELS_DBM[-1]
    assert len(notes) == 1 and "top level" in notes[0]


# REFUSED LEVELS
def test_garbled_levels():
    time, out, wells, dnw = uneven_run()
    with pytest.raises(MeasureError, match="powers for"):
        level_gains(time, out, FREQ, LEVELS_DBM[:-1], LEVEL_DWELLS, LEVEL_WINDOW)
    with pytest.raises(MeasureError, match="must rise"):
        level_gains(time, out, FREQ, LEVELS_DBM[::-1], LEVEL_DWELLS, LEVEL_WINDOW)
    with pytest.raises(MeasureError, match="not below the first step"):
        stepped_levels(12, 1, 13, 370e-9, 12, 120e-9)
    with pytest.raises(MeasureError, match="both its power and its dwell"):
        stepped_levels(12, 1, 13, 370e-9, 0, None)
    with pytest.raises(MeasureError, match="before the last level ends"):
        well_peaks(time, wells["pws"], dnw, np.append(LEVEL_DWELLS, 9e-9))
    with pytest.raises(MeasureError, match="differ in length"):
        well_peaks(time, wells["pws"][:-1], dnw, LEVEL_DWELLS)
    with pytest.raises(MeasureError, match="different wells"):
        forward_bias_dbm(LEVELS_DBM, {"pws": np.zeros(8)}, {"pw1a1": 0.5})


# COMMAND LINE WITH P-WELLS
LEVEL_OPTIONS = [
    "--node", "v(rf_out)", "--freq", "1e9", "--reference-dbm", "-10", "--reference-dwell", "4e-9",
    "--start-dbm", "2", "--step-db", "1", "--steps", "7", "--dwell", "9e-9", "--window", "2e-9",
    "--wells", "pws,pw1a1",
]


def write_level_run(folder, with_wells=True, saturation=1e-15):
    time, out, wells, dnw = uneven_run(lambda x: 0.6 * np.tanh(x / 0.6))
    vectors = {"time": time, "v(rf_out)": out, "v(xdut.vdnw)": dnw}
    if with_wells:
        vectors.update({f"v(xdut.{name})": trace for name, trace in wells.items()})
    raw = folder / "compression.raw"
    rawfile.write(raw, vectors)
    voltage, current = exponential_diode(saturation)
    diodes = folder / "pw2dn.raw"
    rawfile.write(diodes, {"v(fwd)": voltage, "i(id_pws)": current, "i(id_pw1a1)": current})
    return raw, diodes


def test_cli_with_wells(tmp_path):
    raw, diodes = write_level_run(tmp_path)
    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(diodes))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:3] == ["p1db_dbm", "gain_ss_db", "gain_settle_db"]
    assert "well_peak_minus10dbm_v" in names and "well_peak_8dbm_v" in names
    assert "forward_threshold_v" in names and "forward_bias_dbm" in names
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["forward_bias_dbm"]) == 8
    assert lines[-1].startswith("note: no p-well reaches")


def test_cli_with_wells_refuses_missing_input(tmp_path):
    raw, diodes = write_level_run(tmp_path, with_wells=False)
    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(diodes))
    assert result.returncode != 0 and result.stdout == ""
    assert "no vector 'v(xdut.pws)'" in result.stderr

    raw, diodes = write_level_run(tmp_path)
    result = run(raw, *LEVEL_OPTIONS)
    assert result.returncode != 0 and "--diodes" in result.stderr

    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(tmp_path / "missing.raw"))
    assert result.returncode != 0 and "no raw file" in result.stderr

    (tmp_path / "garbled.raw").write_text("Title: x\nPlotname: dc\nFlags: real\nNo. Variables: 2\n")
    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(tmp_path / "garbled.raw"))
    assert result.returncode != 0 and result.stdout == ""


# WATCHED P-WELL
def analytic_peak(well, dbm):
    return WELLS[well] * emf_for_dbm(dbm) / 2 - 1.8


def analytic_crossing(well, threshold):
    peaks = np.array([analytic_peak(well, dbm) for dbm in LEVELS_DBM])
    k = np.flatnonzero(peaks > threshold)[0]
    return LEVELS_DBM[k - 1] + (threshold - peaks[k - 1]) / (peaks[k] - peaks[k - 1]) * (LEVELS_DBM[k] - LEVELS_DBM[k - 1])


def watched(watch, thresholds):
    time, out, wells, dnw = uneven_run(lambda x: 0.6 * np.tanh(x / 0.6))
    return compression_levels(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW, wells, dnw, thresholds, watch)


def test_watched_well_that_crosses():
    # pw1a1 crosses its threshold near 2 dBm and sets forward_bias_dbm; pws, watched, near 5 dBm
    figures, notes = watched("pws", {"pws": -1.6, "pw1a1": -1.7})
    assert figures["forward_bias_dbm"] == pytest.approx(analytic_crossing("pw1a1", -1.7), abs=0.1)
    assert figures["watch_forward_bias_dbm"] == pytest.approx(analytic_crossing("pws", -1.6), abs=0.1)
    assert 5 < figures["watch_forward_bias_dbm"] < 6
    assert figures["watch_well_peak_v"] == pytest.approx(analytic_peak("pws", 8), abs=0.002)
    assert figures["watch_well_peak_minus10dbm_v"] == pytest.approx(analytic_peak("pws", -10), abs=0.002)
    assert notes == []

    names = list(figures)
    assert names.index("forward_bias_dbm") < names.index("watch_well_peak_v")
    assert [name for name in names if name.startswith("watch_well_peak_")][1:] == [
        f"watch_well_peak_{label}_v" for label in ("minus10dbm", "2dbm", "3dbm", "4dbm", "5dbm", "6dbm", "7dbm", "8dbm")
    ]
    assert names[-1] == "watch_forward_bias_dbm"


def test_watched_well_that_never_crosses():
    # the smaller swing of pw1a1 stays below its threshold, while pws crosses and sets forward_bias_dbm
    figures, notes = watched("pw1a1", {"pws": -1.6, "pw1a1": -1.55})
    assert figures["forward_bias_dbm"] == pytest.approx(analytic_crossing("pws", -1.6), abs=0.1)
    assert figures["watch_forward_bias_dbm"] == LEVELS_DBM[-1]
    assert figures["watch_well_peak_8dbm_v"] == pytest.approx(analytic_peak("pw1a1", 8), abs=0.002)
    assert figures["well_peak_8dbm_v"] == pytest.approx(analytic_peak("pws", 8), abs=0.002)
    assert len(notes) == 1
    assert notes[0].startswith("p-well pw1a1 does not reach") and "watch_forward_bias_dbm is the top level" in notes[0]


def test_watched_well_must_be_one_of_the_wells():
    with pytest.raises(MeasureError, match="pw2b2 is not among --wells"):
        watched("pw2b2", {"pws": -1.6, "pw1a1": -1.7})
    time, out, _, _ = uneven_run(lambda x: 0.6 * np.tanh(x / 0.6))
    with pytest.raises(MeasureError, match="not among --wells"):
        compression_levels(time, out, FREQ, LEVELS_DBM, LEVEL_DWELLS, LEVEL_WINDOW, watch="pws")


def test_cli_with_watch(tmp_path):
    raw, diodes = write_level_run(tmp_path)
    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(diodes), "--watch", "PWS")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names[-3:] == ["watch_well_peak_8dbm_v", "watch_forward_bias_dbm", "points"]
    assert "watch_well_peak_v" in names and "watch_well_peak_minus10dbm_v" in names
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["watch_well_peak_v"]) == pytest.approx(analytic_peak("pws", 8), abs=0.002)
    assert float(figures["watch_forward_bias_dbm"]) == 8
    notes = [line for line in lines if line.startswith("note: ")]
    assert len(notes) == 2 and notes[1].startswith("note: p-well pws does not reach")

    result = run(raw, *LEVEL_OPTIONS, "--diodes", str(diodes), "--watch", "pws_2")
    assert result.returncode != 0 and result.stdout == ""
    assert "pws_2 is not among --wells" in result.stderr

    result = run(raw, *LEVEL_OPTIONS[:-2], "--watch", "pws")
    assert result.returncode != 0 and result.stdout == ""
