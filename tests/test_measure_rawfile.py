import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from tests.casefiles import ngspice_case

SERIES_PAIR = ngspice_case("series_pair")
RC_LOWPASS = ngspice_case("rc_lowpass")


# NGSPICE FILES
def test_sp_plot_is_complex_with_lower_case_names():
    plots = rawfile.read_plots(SERIES_PAIR)
    assert len(plots) == 1
    assert plots[0].name == "SP Analysis"
    assert plots[0].complex

    vectors = plots[0].vectors
    assert list(vectors) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert vectors["frequency"].real[[0, -1]] == pytest.approx([10e6, 3e9])
    assert vectors["s_2_1"] == pytest.approx(np.full(7, 2 / 3))
    assert vectors["s_1_1"] == pytest.approx(np.full(7, 1 / 3))


def test_last_plot_is_the_default():
    vectors = rawfile.read(RC_LOWPASS)
    assert list(vectors) == ["frequency", "v(out)"]
    assert vectors["v(out)"][-1] == pytest.approx(1 / (1 + 0.5j), rel=1e-6)


def test_plot_chosen_by_index_or_name():
    by_index = rawfile.read(RC_LOWPASS, 0)
    by_name = rawfile.read(RC_LOWPASS, "transient analysis")
    assert list(by_index) == ["time", "v(out)"]
    assert np.array_equal(by_index["time"], by_name["time"])
    assert np.isrealobj(by_index["time"])
    assert np.all(np.diff(by_index["time"]) > 0)
    assert by_index["time"][-1] == pytest.approx(2e-9)

    with pytest.raises(MeasureError, match="no plot 'noise analysis'"):
        rawfile.read(RC_LOWPASS, "noise analysis")
    with pytest.raises(MeasureError, match="no plot 5"):
        rawfile.read(RC_LOWPASS, 5)


# VECTOR LOOKUP
def test_vector_found_with_or_without_v():
    vectors = rawfile.read(RC_LOWPASS, 0)
    assert rawfile.vector(vectors, "V(OUT)") is rawfile.vector(vectors, "out")


def test_missing_vector_names_what_is_there():
    vectors = rawfile.read(RC_LOWPASS, 0)
    with pytest.raises(MeasureError, match=r"no vector 'v\(rf_out\)'.*has time, v\(out\)"):
        rawfile.vector(vectors, "v(rf_out)")


def test_vector_with_nan_is_refused():
    with pytest.raises(MeasureError, match="NaN"):
        rawfile.vector({"v(out)": np.array([0.0, np.nan])}, "v(out)")


# BAD FILES
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="no plot"):
        rawfile.read(path)


@pytest.mark.parametrize("fraction", [0.3, 0.6, 0.95])
def test_truncated_file(tmp_path, fraction):
    text = SERIES_PAIR.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[: int(len(text) * fraction)])
    with pytest.raises(MeasureError):
        rawfile.read(path)


def test_truncated_file_says_so(tmp_path):
    lines = SERIES_PAIR.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(MeasureError, match="cut short"):
        rawfile.read(path)


def test_garbled_number(tmp_path):
    text = SERIES_PAIR.read_text().replace("6.666666666666672e-01", "6.66666x666666672e-01", 1)
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        rawfile.read(path)


def test_missing_imaginary_part(tmp_path):
    text = SERIES_PAIR.read_text().replace("6.666666666666672e-01,0.000000000000000e+00", "6.666666666666672e-01", 1)
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match="garbled"):
        rawfile.read(path)


def test_binary_file_refused(tmp_path):
    text = SERIES_PAIR.read_text().split("Values:")[0] + "Binary:\n"
    path = tmp_path / "binary.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match="binary"):
        rawfile.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Error: unknown subckt mikro_throw\n")
    with pytest.raises(MeasureError):
        rawfile.read(path)


# WRITING
def test_write_then_read_two_plots(tmp_path):
    path = tmp_path / "pair.raw"
    time = np.linspace(0, 1e-9, 5)
    rawfile.write(path, {"time": time, "v(rf_out)": np.sin(time * 1e9)})
    freq = np.array([1e7, 1e9]) + 0j
    rawfile.write(path, {"frequency": freq, "s_2_1": np.array([0.5 - 0.1j, 0.2j])}, "SP Analysis", append=True)

    plots = rawfile.read_plots(path)
    assert [plot.name for plot in plots] == ["Transient Analysis", "SP Analysis"]
    assert plots[0].vectors["v(rf_out)"] == pytest.approx(np.sin(time * 1e9), rel=1e-14)
    assert plots[1].vectors["s_2_1"] == pytest.approx([0.5 - 0.1j, 0.2j], rel=1e-14)
