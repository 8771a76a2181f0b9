import math
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.twotone import accepted, intercept, tone_powers, worse_product
from measure.waveform import emf_for_dbm
from tests.casefiles import run_module

F1 = 995e6
F2 = 1005e6
WINDOW = 200e-9
POWERS_DBM = [-20.0, -13.0, -9.0, -2.0]
CUBIC = -0.42
FIFTH = 0.484


def uneven_time(stop, step=30e-12, seed=4):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


TIME = uneven_time(230e-9)


def amplitude(pin_dbm):
    # A matched through halves the EMF.
    return emf_for_dbm(pin_dbm) / 2


def two_tones(pin_dbm, gain=0.7, cubic=CUBIC, fifth=0.0, extra_low=0.0, extra_high=0.0):
    x = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * TIME) + np.cos(2 * np.pi * F2 * TIME))
    out = gain * (x + cubic * x**3 + fifth * x**5)
    out += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * TIME)
    out += extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * TIME)
    return out


def point_iip3(pin_dbm, cubic=CUBIC, fifth=0.0, im3_scale=1.0):
    # Two tones of amplitude A through x + c x^3 + e x^5: each tone A + 9 c A^3 / 4 + 25 e A^5 / 4,
    # each product 3 c A^3 / 4 + 25 e A^5 / 8.
    a = amplitude(pin_dbm)
    tone = a + 2.25 * cubic * a**3 + 6.25 * fifth * a**5
    product = abs(0.75 * cubic * a**3 + 3.125 * fifth * a**5) * im3_scale
    return pin_dbm + 10 * math.log10(tone / product)


def measured(powers_dbm, **shape):
    pairs = [worse_product(tone_powers(TIME, two_tones(pin, **shape), F1, F2, WINDOW)) for pin in powers_dbm]
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


# SEVERAL POWERS
def test_cubic_at_several_powers_matches_closed_form():
    figures = intercept(POWERS_DBM, *measured(POWERS_DBM))
    expected = np.mean([point_iip3(pin) for pin in POWERS_DBM])
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_points"] == 4
    # The small-signal limit, for scale: 4 / (3 |c|) is the squared amplitude at the intercept.
    small_signal = 10 * math.log10((2 * math.sqrt(4 / 3 / abs(CUBIC))) ** 2 / 400 / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(small_signal, abs=0.3)


def test_compressed_top_power_is_dropped():
    # The fifth-order term cancels the product at the top power, so its slope falls out of the band.
    fundamental, im3 = measured(POWERS_DBM, fifth=FIFTH)
    top_slope = (im3[3] - im3[2]) / (POWERS_DBM[3] - POWERS_DBM[2])
    assert top_slope < 2.7
    figures = intercept(POWERS_DBM, fundamental, im3)
    assert figures["im3_points"] == 3
    expected = np.mean([point_iip3(pin, fifth=FIFTH) for pin in POWERS_DBM[:3]])
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    with_top = np.mean([point_iip3(pin, fifth=FIFTH) for pin in POWERS_DBM])
    assert abs(with_top - expected) > 0.2


def test_order_of_powers_does_not_matter():
    fundamental, im3 = measured(POWERS_DBM)
    rising = intercept(POWERS_DBM, fundamental, im3)
    falling = intercept(POWERS_DBM[::-1], fundamental[::-1], im3[::-1])
    shuffled = [2, 0, 3, 1]
    mixed = intercept(*([values[index] for index in shuffled] for values in (POWERS_DBM, fundamental, im3)))
    for other in (falling, mixed):
        assert other["iip3_dbm"] == pytest.approx(rising["iip3_dbm"], abs=1e-9)
        assert other["im3_slope"] == pytest.approx(rising["im3_slope"], abs=1e-9)
        assert other["im3_points"] == rising["im3_points"]


def test_noise_floor_at_the_lowest_power_is_skipped():
    pin = [-30.0, -20.0, -10.0, 0.0]
    im3 = [-125.0, -100.0, -70.0, -40.0]
    assert list(accepted(pin, im3)) == [False, True, True, True]
    # 1 dB of loss: the lines meet where pin - 1 = 3 pin - 40, at 19.5 dBm.
    figures = intercept(pin, [power - 1 for power in pin], im3)
    assert figures == {"iip3_dbm": pytest.approx(19.5), "im3_slope": pytest.approx(3.0), "im3_points": 3}


def test_lowest_run_is_taken():
    # Slopes 3, 5 and 3: the run at the lowest powers wins.
    pin = [0.0, 1.0, 2.0, 3.0]
    assert list(accepted(pin, [-60.0, -57.0, -52.0, -49.0])) == [True, True, False, False]


@pytest.mark.parametrize("pin, fundamental, im3, message", [
    ([], [], [], "no powers"),
    ([-6.0, -2.0], [-7.0], [-80.0, -68.0], "differ in length"),
    ([-6.0, float("nan")], [-7.0, -3.0], [-80.0, -68.0], "NaN"),
    ([-6.0, -2.0], [-7.0, -3.0], [-80.0, float("inf")], "NaN or infinite"),
    ([-2.0, -6.0, -2.0], [-3.0, -7.0, -3.0], [-68.0, -80.0, -68.0], "more than once"),
    ([-6.0], [-7.0], [-80.0], "at least two"),
    ([-6.0, -2.0, 2.0], [-7.0, -3.0, 1.0], [-80.0, -76.0, -72.0], "fewer than two points"),
])
def test_refusals(pin, fundamental, im3, message):
    with pytest.raises(MeasureError, match=message):
        intercept(pin, fundamental, im3)


# ONE RUN
@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_product_sets_the_figure(side):
    # Add half again to one product, in phase with it: gain 0.7 times 3 c A^3 / 4.
    boost = 0.5 * 0.7 * 0.75 * CUBIC * amplitude(POWERS_DBM[0]) ** 3
    shape = {"extra_low": boost} if side == "low" else {"extra_high": boost}
    powers = tone_powers(TIME, two_tones(POWERS_DBM[0], **shape), F1, F2, WINDOW)
    louder, quieter = ("im3_low", "im3_high") if side == "low" else ("im3_high", "im3_low")
    assert powers[louder] - powers[quieter] == pytest.approx(20 * math.log10(1.5), abs=0.02)
    tone, product = worse_product(powers)
    assert product == powers[louder]
    assert POWERS_DBM[0] + (tone - product) / 2 == pytest.approx(point_iip3(POWERS_DBM[0], im3_scale=1.5), abs=0.02)


def test_powers_are_into_50_ohm():
    powers = tone_powers(TIME, two_tones(-10.0, gain=1.0, cubic=0.0), F1, F2, WINDOW)
    # A matched through delivers the available power.
    assert powers["f1"] == pytest.approx(-10.0, abs=1e-3)
    assert powers["f2"] == pytest.approx(-10.0, abs=1e-3)


def test_window_is_whole_common_periods():
    # 100 ns holds whole periods of the 10 MHz spacing but 99.5 of 995 MHz.
    with pytest.raises(MeasureError, match="not a whole number of 2e-07 s"):
        tone_powers(TIME, two_tones(-10.0), F1, F2, 100e-9)


def test_tones_out_of_order():
    with pytest.raises(MeasureError, match="not a close pair"):
        tone_powers(TIME, two_tones(-10.0), F2, F1, WINDOW)


def test_silent_output():
    with pytest.raises(MeasureError):
        tone_powers(TIME, np.zeros_like(TIME), F1, F2, WINDOW)


# COMMAND LINE
def twotone_cli(*arguments):
    options = ["--node", "v(rf_out)", "--f1", str(F1), "--f2", str(F2), "--window", str(WINDOW)]
    return run_module("measure.twotone", *arguments, *options, timeout=120)


def raw_files(folder, powers_dbm):
    paths = []
    for pin in powers_dbm:
        source = emf_for_dbm(pin) * (np.cos(2 * np.pi * F1 * TIME) + np.cos(2 * np.pi * F2 * TIME))
        path = folder / f"twotone_{pin:g}.raw"
        rawfile.write(path, {"time": TIME, "v(src)": source, "v(rf_out)": two_tones(pin)})
        paths.append(str(path))
    return paths


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_cli(tmp_path):
    paths = raw_files(tmp_path, POWERS_DBM)
    powers = [str(pin) for pin in POWERS_DBM]
    result = twotone_cli(*paths[::-1], "--pin-dbm", *powers[::-1], "--source", "v(src)")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["iip3_dbm", "im3_slope", "im3_points"]
    assert printed["iip3_dbm"] == pytest.approx(np.mean([point_iip3(pin) for pin in POWERS_DBM]), abs=0.02)
    assert printed["im3_points"] == 4

    result = twotone_cli(paths[1], "--pin-dbm", powers[1], "--powers")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["pin_dbm"] == POWERS_DBM[1]
    assert POWERS_DBM[1] + (printed["fund_dbm"] - printed["im3_dbm"]) / 2 == pytest.approx(point_iip3(POWERS_DBM[1]), abs=0.02)


@pytest.mark.parametrize("case", ["missing raw file", "garbled raw file", "source disagrees", "one power", "count"])
def test_cli_fails(tmp_path, case):
    paths = raw_files(tmp_path, POWERS_DBM[:2])
    powers = [str(pin) for pin in POWERS_DBM[:2]]
    if case == "garbled raw file":
        text = Path(paths[1]).read_text()
        Path(paths[1]).write_text(text[: len(text) // 2])
    arguments, message = {
        "missing raw file": ([paths[0], str(tmp_path / "gone.raw"), "--pin-dbm", *powers], "no raw file"),
        "garbled raw file": ([*paths, "--pin-dbm", *powers], "cut short or garbled"),
        "source disagrees": ([*paths, "--pin-dbm", powers[0], "-12", "--source", "v(src)"], "not the -12 dBm"),
        "one power": ([paths[0], "--pin-dbm", powers[0]], "at least two"),
        "count": ([*paths, "--pin-dbm", powers[0]], "2 raw files for 1 powers"),
    }[case]
    result = twotone_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
