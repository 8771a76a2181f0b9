import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.sparam import network_from_vectors
from measure.isolation import isolation_figures
from tests.casefiles import run_module



def sweep(freq, isolation_db):
    freq = np.asarray(freq, dtype=float)
    s21 = 10 ** (-np.asarray(isolation_db) / 20) * np.exp(-0.7j)
    return {
        "frequency": freq + 0j,
        "s_1_1": np.full(freq.size, 0.05 + 0j),
        "s_2_1": s21,
        "s_1_2": s21,
        "s_2_2": np.full(freq.size, 0.1 + 0j),
    }


# FIGURES
def test_isolation_at_each_point():
    freq = np.linspace(10e6, 3e9, 300)
    figures = isolation_figures(network_from_vectors(sweep(freq, 70 - 10 * freq / 1e9)))
    assert figures["iso_3g_db"] == pytest.approx(40.0)
    assert figures["iso_1g_db"] == pytest.approx(60.0)
    assert figures["iso_db"] == pytest.approx(40.0)
    assert figures["s11_db"] == pytest.approx(-26.0206, abs=1e-4)


def test_worst_isolation_at_the_low_end():
    freq = np.linspace(10e6, 3e9, 300)
    figures = isolation_figures(network_from_vectors(sweep(freq, 30 + 10 * freq / 1e9)))
    assert figures["iso_db"] == pytest.approx(30.1)
    assert figures["iso_3g_db"] == pytest.approx(60.0)


def test_sweep_short_of_3_ghz():
    freq = np.linspace(10e6, 2.5e9, 100)
    with pytest.raises(MeasureError, match="does not cover"):
        isolation_figures(network_from_vectors(sweep(freq, np.full(freq.size, 50.0))))


# COMMAND LINE
def run(*arguments):
    return run_module("measure.isolation", *arguments)


def test_cli(tmp_path):
    raw = tmp_path / "sparam.raw"
    freq = np.linspace(10e6, 3e9, 50)
    rawfile.write(raw, sweep(freq, np.full(freq.size, 45.0)), "SP Analysis")
    result = run(raw)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["iso_db", "s11_db", "iso_1g_db", "iso_3g_db"]
    assert figures["iso_3g_db"] == pytest.approx(45.0)


def test_cli_without_a_raw_file(tmp_path):
    result = run(tmp_path / "sparam.raw")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("measure.isolation: error: no raw file")
