import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import rawfile
from measure.report import MeasureError
from measure.sparam import network_from_raw, network_from_vectors, off_figures, on_figures, write_touchstone
from tests.casefiles import ngspice_case

ROOT = Path(__file__).parents[1]
SERIES_PAIR = ngspice_case("series_pair")


def db_to_magnitude(db):
    return 10 ** (np.asarray(db) / 20)


def sweep(freq, s11=0.1, s21=0.9, s12=0.3, s22=0.2):
    size = len(freq)
    return {
        "frequency": np.asarray(freq, dtype=float) + 0j,
        "s_1_1": np.broadcast_to(s11, size) * np.exp(0.3j),
        "s_2_1": np.broadcast_to(s21, size) * np.exp(-1.1j),
        "s_1_2": np.broadcast_to(s12, size) * np.exp(-1.1j),
        "s_2_2": np.broadcast_to(s22, size) * np.exp(2.0j),
    }


BAND = np.linspace(10e6, 3e9, 300)


# NGSPICE SERIES PAIR
def test_series_pair_on():
    figures = on_figures(network_from_raw(SERIES_PAIR))
    assert figures["il_db"] == pytest.approx(-20 * np.log10(2 / 3), abs=1e-9)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_series_pair_off():
    figures = off_figures(network_from_raw(SERIES_PAIR))
    assert figures["iso_db"] == pytest.approx(3.5218, abs=1e-4)
    assert figures["iso_1g_db"] == pytest.approx(3.5218, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(-9.5424, abs=1e-4)


# ENTRIES KEPT APART
def test_each_entry_lands_in_its_place():
    figures = on_figures(network_from_vectors(sweep(BAND)))
    assert figures["il_db"] == pytest.approx(-20 * np.log10(0.9))
    assert figures["s11_db"] == pytest.approx(-20.0)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(0.2))

    network = network_from_vectors(sweep(BAND))
    assert abs(network.s[0, 0, 1]) == pytest.approx(0.3)
    assert network.z0[0] == pytest.approx([50, 50])


# WORST IN THE BAND
@pytest.mark.parametrize("where", [0, -1, 150])
def test_insertion_loss_takes_the_largest_loss(where):
    s21 = np.full(BAND.size, 0.95)
    s21[where] = 0.5
    assert on_figures(network_from_vectors(sweep(BAND, s21=s21)))["il_db"] == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("where", [0, -1])
def test_match_takes_the_largest_reflection(where):
    s11 = np.full(BAND.size, 0.05)
    s11[where] = 0.25
    s22 = np.full(BAND.size, 0.05)
    s22[-1 - where] = 0.4
    figures = on_figures(network_from_vectors(sweep(BAND, s11=s11, s22=s22)))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.25))
    assert figures["s22_db"] == pytest.approx(20 * np.log10(0.4))

    figures = off_figures(network_from_vectors(sweep(BAND, s11=s11, s21=0.001)))
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.25))


@pytest.mark.parametrize("where", [0, -1])
def test_isolation_takes_the_smallest(where):
    s21 = np.full(BAND.size, 1e-3)
    s21[where] = 1e-2
    figures = off_figures(network_from_vectors(sweep(BAND, s21=s21)))
    assert figures["iso_db"] == pytest.approx(40.0)
    assert figures["iso_1g_db"] == pytest.approx(60.0)


def test_isolation_at_1g_is_interpolated():
    freq = np.linspace(10e6, 3e9, 8)
    assert not np.any(np.isclose(freq, 1e9))
    isolation = 30 + 10 * freq / 1e9
    figures = off_figures(network_from_vectors(sweep(freq, s21=db_to_magnitude(-isolation))))
    assert figures["iso_1g_db"] == pytest.approx(40.0)
    assert figures["iso_db"] == pytest.approx(30.1)


def test_points_outside_the_band_do_not_count():
    freq = np.concatenate(([1e6], BAND, [5e9]))
    s21 = np.full(freq.size, 0.9)
    s21[[0, -1]] = 0.1
    assert on_figures(network_from_vectors(sweep(freq, s21=s21)))["il_db"] == pytest.approx(-20 * np.log10(0.9))


@pytest.mark.parametrize(
    "freq, loss",
    [
        ([5e6, 15e6, 1e9, 2e9, 3.5e9], [10.0, 2.0, 1.0, 1.0, 5.0]),
        ([5e6, 1e9, 2e9, 2.9e9, 3.1e9], [1.0, 1.0, 1.0, 2.0, 10.0]),
    ],
)
def test_band_edges_are_interpolated(freq, loss):
    freq, loss = np.array(freq), np.array(loss)
    figures = on_figures(network_from_vectors(sweep(freq, s21=db_to_magnitude(-loss))))
    assert figures["il_db"] == pytest.approx(6.0)


# REFUSALS
@pytest.mark.parametrize("freq", [np.linspace(20e6, 3e9, 50), np.linspace(10e6, 2.5e9, 50)])
def test_band_not_covered(freq):
    network = network_from_vectors(sweep(freq))
    with pytest.raises(MeasureError, match="does not cover"):
        on_figures(network)
    with pytest.raises(MeasureError, match="does not cover"):
        off_figures(network)


def test_missing_entry():
    vectors = sweep(BAND)
    del vectors["s_2_2"]
    with pytest.raises(MeasureError, match="s_2_2"):
        network_from_vectors(vectors)


def test_nan_entry():
    vectors = sweep(BAND)
    vectors["s_2_1"] = vectors["s_2_1"].copy()
    vectors["s_2_1"][7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        network_from_vectors(vectors)


def test_zero_transmission():
    with pytest.raises(MeasureError, match="zero"):
        off_figures(network_from_vectors(sweep(BAND, s21=0.0)))


def test_frequency_out_of_order():
    with pytest.raises(MeasureError, match="increasing"):
        network_from_vectors(sweep(BAND[::-1]))


# TOUCHSTONE
def test_touchstone_round_trip(tmp_path):
    network = network_from_vectors(sweep(BAND, s21=np.linspace(0.5, 0.9, BAND.size)))
    path = tmp_path / "core_on.s2p"
    write_touchstone(network, path)
    back = skrf.Network(str(path))
    assert back.f == pytest.approx(BAND)
    assert back.s == pytest.approx(network.s, rel=1e-9)


# COMMAND LINE
def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.sparam", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_cli(tmp_path):
    result = run("on", SERIES_PAIR)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["il_db", "s11_db", "s22_db"]
    assert figures["il_db"] == pytest.approx(3.52183, abs=1e-5)
    assert figures["s11_db"] == pytest.approx(-9.54243, abs=1e-5)

    result = run("off", SERIES_PAIR)
    assert result.returncode == 0, result.stderr
    assert list(figures_of(result.stdout)) == ["iso_db", "s11_db", "iso_1g_db"]

    result = run("touchstone", SERIES_PAIR, tmp_path / "pair.s2p")
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stdout
    assert skrf.Network(str(tmp_path / "pair.s2p")).s[:, 1, 0] == pytest.approx(np.full(7, 2 / 3))


def test_cli_failures(tmp_path):
    result = run("on", tmp_path / "sparam.raw")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"measure.sparam: error: no raw file {tmp_path / 'sparam.raw'}"

    narrow = tmp_path / "narrow.raw"
    rawfile.write(narrow, sweep(np.linspace(100e6, 3e9, 20)), "SP Analysis")
    result = run("off", narrow)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "does not cover" in result.stderr
