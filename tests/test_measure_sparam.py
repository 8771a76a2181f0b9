import numpy as np
import pytest
import skrf

from measure import rawfile
from measure.report import MeasureError
from measure.sparam import (
    network_from_raw,
    network_from_vectors,
    off_figures,
    on_figures,
    spdt_figures,
    throw_figures,
    write_touchstone,
)
from tests.casefiles import ngspice_case, run_module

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


def test_touchstone_comments_lead(tmp_path):
    network = network_from_vectors(sweep(BAND, s21=np.linspace(0.5, 0.9, BAND.size)))
    path = write_touchstone(network, tmp_path / "on.s2p", ["switch alone", "tt"])
    assert path.read_text().splitlines()[:2] == ["! switch alone", "! tt"]
    assert skrf.Network(str(path)).s == pytest.approx(network.s, rel=1e-9)


# COMMAND LINE
def run(*arguments):
    return run_module("measure.sparam", *arguments)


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


# SPDT, THREE PORTS
# Every entry differs from its transpose, so that a swapped port, row or column changes a figure.
THROW1 = {
    "s11": 0.1, "s21": 0.9, "s31": 0.003,
    "s12": 0.85, "s22": 0.2, "s32": 0.004,
    "s13": 0.006, "s23": 0.008, "s33": 0.3,
}
THROW2 = {
    "s11": 0.12, "s21": 0.002, "s31": 0.88,
    "s12": 0.007, "s22": 0.35, "s32": 0.005,
    "s13": 0.8, "s23": 0.0045, "s33": 0.25,
}
OPEN = {
    "s11": 0.15, "s21": 0.004, "s31": 0.006,
    "s12": 0.001, "s22": 0.9, "s32": 0.002,
    "s13": 0.0015, "s23": 0.003, "s33": 0.95,
}


def three_port(freq, entries):
    size = len(freq)
    vectors = {"frequency": np.asarray(freq, dtype=float) + 0j}
    for phase, (name, magnitude) in enumerate(entries.items()):
        vectors[f"s_{name[1]}_{name[2]}"] = np.broadcast_to(magnitude, size) * np.exp(0.4j * phase)
    return vectors


def loss(magnitude):
    return -20 * np.log10(magnitude)


def test_three_ports_land_in_their_places():
    network = network_from_vectors(three_port(BAND, THROW1))
    assert network.nports == 3
    for name, magnitude in THROW1.items():
        assert abs(network.s[0, int(name[1]) - 1, int(name[2]) - 1]) == pytest.approx(magnitude)


def test_throw1_figures():
    figures = throw_figures(network_from_vectors(three_port(BAND, THROW1)), "on1")
    assert list(figures) == ["il_db", "s11_db", "s22_db", "iso_db", "t2t_db"]
    assert figures["il_db"] == pytest.approx(loss(0.9))
    assert figures["s11_db"] == pytest.approx(-loss(0.1))
    assert figures["s22_db"] == pytest.approx(-loss(0.2))
    assert figures["iso_db"] == pytest.approx(loss(0.003))
    assert figures["t2t_db"] == pytest.approx(loss(0.008))


def test_throw2_figures():
    figures = throw_figures(network_from_vectors(three_port(BAND, THROW2)), "on2")
    assert figures["il_db"] == pytest.approx(loss(0.88))
    assert figures["s11_db"] == pytest.approx(-loss(0.12))
    assert figures["s22_db"] == pytest.approx(-loss(0.25))
    assert figures["iso_db"] == pytest.approx(loss(0.002))
    assert figures["t2t_db"] == pytest.approx(loss(0.005))


def test_open_figures():
    figures = throw_figures(network_from_vectors(three_port(BAND, OPEN)), "open")
    assert list(figures) == ["iso_db", "s11_db", "iso_1g_db"]
    assert figures["iso_db"] == pytest.approx(loss(0.006))
    assert figures["s11_db"] == pytest.approx(-loss(0.15))
    assert figures["iso_1g_db"] == pytest.approx(loss(0.006))


@pytest.mark.parametrize("worse", ["s32", "s23"])
def test_throw_to_throw_takes_the_worse_direction(worse):
    # one direction leaks more at the low end, the other more at 2 GHz
    low = np.where(BAND < 100e6, 0.02, 0.001)
    high = np.where(np.abs(BAND - 2e9) < 50e6, 0.01, 0.001)
    other = "s23" if worse == "s32" else "s32"
    for state, entries in (("on1", THROW1), ("on2", THROW2)):
        figures = throw_figures(network_from_vectors(three_port(BAND, {**entries, worse: low, other: high})), state)
        assert figures["t2t_db"] == pytest.approx(loss(0.02))


@pytest.mark.parametrize("worse", ["s21", "s31"])
def test_open_isolation_takes_the_leakier_throw(worse):
    # the leakier throw at 1 GHz is the other one, so iso_db and iso_1g_db pick differently
    dip = np.where(BAND > 2.5e9, 0.01, 0.001)
    other = "s31" if worse == "s21" else "s21"
    vectors = three_port(BAND, {**OPEN, worse: dip, other: 0.002})
    figures = throw_figures(network_from_vectors(vectors), "open")
    assert figures["iso_db"] == pytest.approx(loss(0.01))
    assert figures["iso_1g_db"] == pytest.approx(loss(0.002))


@pytest.mark.parametrize("state, entries", [("on1", THROW1), ("on2", THROW2)])
def test_on_throw_worst_in_the_band(state, entries):
    through = "s21" if state == "on1" else "s31"
    leak = "s31" if state == "on1" else "s21"
    transmission = np.full(BAND.size, 0.95)
    transmission[-1] = 0.5
    isolation = np.full(BAND.size, 0.001)
    isolation[0] = 0.03
    figures = throw_figures(network_from_vectors(three_port(BAND, {**entries, through: transmission, leak: isolation})), state)
    assert figures["il_db"] == pytest.approx(loss(0.5))
    assert figures["iso_db"] == pytest.approx(loss(0.03))


def write_spdt(folder, states=("throw1", "throw2", "open")):
    for name, entries in zip(("throw1", "throw2", "open"), (THROW1, THROW2, OPEN)):
        if name in states:
            rawfile.write(folder / f"{name}.raw", three_port(BAND, entries), "SP Analysis")


def test_spdt_figures(tmp_path):
    write_spdt(tmp_path)
    figures = spdt_figures(tmp_path)
    assert list(figures) == [
        "on1_il_db", "on1_s11_db", "on1_s22_db", "on1_iso_db", "on1_t2t_db",
        "on2_il_db", "on2_s11_db", "on2_s22_db", "on2_iso_db", "on2_t2t_db",
        "open_iso_db", "open_s11_db", "open_iso_1g_db",
    ]
    assert figures["on1_s22_db"] == pytest.approx(-loss(0.2))
    assert figures["on2_s22_db"] == pytest.approx(-loss(0.25))
    assert figures["on2_iso_db"] == pytest.approx(loss(0.002))
    assert figures["open_iso_db"] == pytest.approx(loss(0.006))


# THREE-PORT REFUSALS
@pytest.mark.parametrize("name", ["s_3_2", "s_2_3", "s_3_3", "s_1_3"])
def test_three_port_missing_entry(name):
    vectors = three_port(BAND, THROW1)
    del vectors[name]
    with pytest.raises(MeasureError, match=name):
        network_from_vectors(vectors)


def test_no_s_vectors():
    with pytest.raises(MeasureError, match="no S vectors"):
        network_from_vectors({"frequency": BAND + 0j, "s_1_1": np.full(BAND.size, 0.1 + 0j)})


def test_throw_needs_three_ports():
    with pytest.raises(MeasureError, match="3-port"):
        throw_figures(network_from_vectors(sweep(BAND)), "on1")
    with pytest.raises(MeasureError, match="3-port"):
        throw_figures(network_from_raw(SERIES_PAIR), "open")


@pytest.mark.parametrize("missing", ["throw1", "throw2", "open"])
def test_spdt_missing_raw(tmp_path, missing):
    write_spdt(tmp_path, states={"throw1", "throw2", "open"} - {missing})
    with pytest.raises(MeasureError, match=f"no raw file .*{missing}.raw"):
        spdt_figures(tmp_path)


def test_touchstone_three_ports(tmp_path):
    network = network_from_vectors(three_port(BAND, THROW2))
    written = write_touchstone(network, tmp_path / "throw2")
    assert written == tmp_path / "throw2.s3p"
    back = skrf.Network(str(written))
    assert back.s == pytest.approx(network.s, rel=1e-9)

    with pytest.raises(MeasureError, match="s3p"):
        write_touchstone(network, tmp_path / "throw2.s2p")
    assert not (tmp_path / "throw2.s2p").exists()


def test_cli_spdt(tmp_path):
    write_spdt(tmp_path)
    result = run("spdt", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert len(figures) == 13
    assert figures["on1_iso_db"] == pytest.approx(loss(0.003), abs=1e-4)
    assert figures["on2_il_db"] == pytest.approx(loss(0.88), abs=1e-4)

    result = run("throw", "on2", tmp_path / "throw2.raw")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["il_db", "s11_db", "s22_db", "iso_db", "t2t_db"]
    assert figures["t2t_db"] == pytest.approx(loss(0.005), abs=1e-4)

    result = run("throw", "open", tmp_path / "open.raw")
    assert result.returncode == 0, result.stderr
    assert list(figures_of(result.stdout)) == ["iso_db", "s11_db", "iso_1g_db"]

    result = run("touchstone", tmp_path / "open.raw", tmp_path / "open")
    assert result.returncode == 0, result.stderr
    assert skrf.Network(str(tmp_path / "open.s3p")).nports == 3


def test_cli_spdt_failures(tmp_path):
    write_spdt(tmp_path, states={"throw1", "throw2"})
    result = run("spdt", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.strip() == f"measure.sparam: error: no raw file {tmp_path / 'open.raw'}"

    result = run("throw", "on1", SERIES_PAIR)
    assert result.returncode != 0 and result.stdout == ""
    assert "3-port" in result.stderr

    result = run("throw", "on3", tmp_path / "throw1.raw")
    assert result.returncode != 0 and result.stdout == ""
