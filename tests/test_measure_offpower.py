import numpy as np
import pytest

from measure import rawfile
from measure.offpower import check_source, figure_name, level_figures
from measure.report import MeasureError
from measure.waveform import emf_for_dbm
from tests.casefiles import run_module

FREQ = 1e9
POWERS_DBM = [0.0, 3.0, 7.0, 10.0, 13.0]
DWELL = 60e-9
WINDOW = 10e-9
ISOLATION_DB = [59.3, 59.4, 59.5, 59.5, 54.8]
H2_DBM = [-110.0, -100.0, -82.0, -60.0, -42.0]
H3_DBM = [-120.0, -105.0, -95.0, -75.0, -50.0]


def time_points(stop, step=12.5e-12, seed=7):
    jitter = np.random.default_rng(seed).uniform(-0.35, 0.35, int(round(stop / step)) + 1) * step
    jitter[[0, -1]] = 0
    return np.sort(np.linspace(0, stop, jitter.size) + jitter)


TIME = time_points(len(POWERS_DBM) * DWELL)
# Each level changes just after its end, as in the deck, so that no window holds a step.
LEVEL = np.clip(((TIME - 0.1e-9) / DWELL).astype(int), 0, len(POWERS_DBM) - 1)


def peak(dbm):
    # amplitude that delivers dbm into 50 ohm
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def stepped(values):
    return np.asarray(values, dtype=float)[LEVEL]


def output(isolation_db=ISOLATION_DB, h2_dbm=H2_DBM, h3_dbm=H3_DBM, drift=None):
    fundamental = peak(np.array(POWERS_DBM) - isolation_db)
    phase = 2 * np.pi * FREQ * TIME
    out = stepped(fundamental) * np.sin(phase + 0.3)
    if drift is not None:
        out *= 1 + drift
    out += stepped(peak(h2_dbm)) * np.cos(2 * phase + 1.1)
    out += stepped(peak(h3_dbm)) * np.sin(3 * phase - 0.4)
    return out


def source():
    return stepped([emf_for_dbm(dbm) for dbm in POWERS_DBM]) * np.sin(2 * np.pi * FREQ * TIME)


def measure(out):
    return level_figures(TIME, out, FREQ, POWERS_DBM, [DWELL] * len(POWERS_DBM), WINDOW)


# KNOWN ANSWER
def test_isolation_and_harmonics_of_a_known_output():
    figures = measure(output())
    for dbm, isolation, second, third in zip(POWERS_DBM, ISOLATION_DB, H2_DBM, H3_DBM):
        assert figures[figure_name("isolation", dbm)] == pytest.approx(isolation, abs=0.01)
        assert figures[figure_name("fund", dbm)] == pytest.approx(dbm - isolation, abs=0.01)
        assert figures[figure_name("h2", dbm)] == pytest.approx(second, abs=0.05)
        assert figures[figure_name("h3", dbm)] == pytest.approx(third, abs=0.05)
    assert figures["isolation_settle_db"] < 0.01


def test_figure_names():
    assert figure_name("isolation", 0.0) == "isolation_0dbm_db"
    assert figure_name("h2", 13.0) == "h2_13dbm_dbm"


def test_output_power_is_into_50_ohm():
    # 0.1 V peak into 50 ohm is 100 uW, -10 dBm, so 10 dBm in gives 20 dB of isolation.
    amplitude = 0.1 * np.sin(2 * np.pi * FREQ * TIME)
    figures = measure(amplitude)
    assert figures[figure_name("isolation", 10.0)] == pytest.approx(20.0, abs=0.01)
    assert figures[figure_name("fund", 10.0)] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("level", [0, len(POWERS_DBM) - 1])
def test_settle_is_the_worst_level(level):
    # The output of one level rises by 2% for its last window, which moves its isolation by 0.17 dB.
    drift = np.where((LEVEL == level) & (TIME > (level + 1) * DWELL - WINDOW), 0.02, 0)
    figures = measure(output(drift=drift))
    assert figures["isolation_settle_db"] == pytest.approx(20 * np.log10(1.02), abs=0.02)


# SOURCE
def test_source_at_the_stated_powers():
    check_source(TIME, source(), FREQ, POWERS_DBM, [DWELL] * len(POWERS_DBM), WINDOW)


def test_source_off_by_a_factor_of_two():
    with pytest.raises(MeasureError, match="stated as 7 dBm"):
        check_source(TIME, source() * np.where(LEVEL == 2, 2, 1), FREQ, POWERS_DBM, [DWELL] * len(POWERS_DBM), WINDOW)


# REFUSALS
@pytest.mark.parametrize(
    "powers, window, message",
    [
        ([0.0, 3.0, 3.0, 10.0, 13.0], WINDOW, "must rise"),
        (POWERS_DBM, 10.5e-9, "not a whole number"),
        (POWERS_DBM, 2 * DWELL, "does not fit"),
    ],
)
def test_refusals(powers, window, message):
    with pytest.raises(MeasureError, match=message):
        level_figures(TIME, output(), FREQ, powers, [DWELL] * len(powers), window)


def test_run_shorter_than_its_levels():
    with pytest.raises(MeasureError, match="does not cover"):
        level_figures(TIME, output(), FREQ, POWERS_DBM + [16.0], [DWELL] * 6, WINDOW)


# COMMAND LINE
def offpower_cli(*arguments):
    return run_module("measure.offpower", *arguments, timeout=120)


def raw_file(path, **vectors):
    rawfile.write(path, {"time": TIME, "v(src)": source(), "v(rf_out)": output(), **vectors})
    return path


LEVELS = ["--powers", "0,3,7,10,13", "--dwell", DWELL, "--window", WINDOW]


def test_cli(tmp_path):
    result = offpower_cli(raw_file(tmp_path / "offpower.raw"), *LEVELS)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert printed["isolation_13dbm_db"] == pytest.approx(54.8, abs=0.01)
    assert printed["h2_13dbm_dbm"] == pytest.approx(-42.0, abs=0.05)
    assert printed["points"] == TIME.size


@pytest.mark.parametrize("case", ["missing raw file", "garbled raw file", "no source", "source disagrees", "garbled powers"])
def test_cli_fails(tmp_path, case):
    path = raw_file(tmp_path / "offpower.raw")
    levels = list(LEVELS)
    if case == "missing raw file":
        path = tmp_path / "gone.raw"
    elif case == "garbled raw file":
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    elif case == "no source":
        rawfile.write(path, {"time": TIME, "v(rf_out)": output()})
    elif case == "source disagrees":
        levels[1] = "0,3,7,10,12"
    else:
        levels[1] = "0,3,7,1O,13"
    message = {
        "missing raw file": "no raw file",
        "garbled raw file": "cut short or garbled",
        "no source": "no vector 'v(src)'",
        "source disagrees": "stated as 12 dBm",
        "garbled powers": "not a list of powers",
    }[case]
    result = offpower_cli(path, *levels)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
