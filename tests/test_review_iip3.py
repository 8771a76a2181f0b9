import numpy as np
import pytest

from measure import symmetry
from review import iip3
from review.record import END_MARKER, Run

POWERS = [-16.0, -12.0, -8.0, -4.0, 0.0, 4.0, 8.0]
CLOSING = "Not a sign-off. Configured netlists; runs in build/iip3/spec"
LOSS_DB = 0.8


# MADE-UP RUN FOLDERS
def products(pin, slope, offset):
    return pin - LOSS_DB, offset + slope * pin


def figure_lines(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def transistor_runs(folder, slope=2.0, offset=-72.0, failed=(), post=None, closing=CLOSING):
    lines = []
    for pin in POWERS:
        run = folder / "spec" / "twotone" / f"tt_pin_{pin}"
        run.mkdir(parents=True)
        if pin in failed:
            lines.append(f"twotone tt pin={pin}: ngspice error: timestep too small")
            continue
        tone, product = products(pin, slope, offset)
        figures = {"pin_dbm": pin, "fund_dbm": tone, "im3_dbm": product, "f1_dbm": tone, "f2_dbm": tone,
                   "im3_low_dbm": product - 0.3, "im3_high_dbm": product}
        (run / "post.log").write_text((post or {}).get(pin, figure_lines(figures)))
        lines.append(f"twotone tt pin={pin}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    return "\n".join([*lines, closing]) + "\n"


def model_run(folder, iip3_dbm=39.1, powers=POWERS, slope=3.0, offset=-79.0):
    run = folder / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    rows = [f"iip3,tt,{iip3_dbm},dBm,configured"] if iip3_dbm is not None else []
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *rows]) + "\n")
    table = ["pin_dbm,fundamental_dbm,im3_dbm"]
    table += [f"{pin},{tone},{product}" for pin in powers for tone, product in [products(pin, slope, offset)]]
    (run / "twotone.csv").write_text("\n".join(table) + "\n")
    return f"model tt: iip3_dbm=39.1, im3_slope=3, im3_points=7\n{CLOSING}\n"


def symmetry_run(folder, slope=1.99):
    run = folder / "spec" / "symmetry" / "tt"
    run.mkdir(parents=True)
    harmonics = {f"h3_{mv}mv_dbc": -65.2 + (slope - 1) * 20 * np.log10(mv / 5) for mv in (5, 10, 20, 40)}
    (run / "post.log").write_text(figure_lines({**harmonics, "h3_slope": slope}))
    return f"symmetry tt: h3_slope={slope}\n{CLOSING}\n"


def review(tmp_path, runs=None, model=None, sweep=None):
    logs = {
        "iip3": transistor_runs(tmp_path / "iip3", **(runs or {})),
        "model": model_run(tmp_path / "model", **(model or {})),
        "symmetry": symmetry_run(tmp_path / "symmetry", **(sweep or {})),
    }
    for name, text in logs.items():
        (tmp_path / f"{name}.log").write_text(text)
    record = tmp_path / "review_iip3.md"
    record.write_text(f"# Record\n\n{iip3.BEGIN}\nold\n{END_MARKER}\n")
    status = iip3.main([
        str(tmp_path / "iip3"), str(tmp_path / "iip3.log"), str(tmp_path / "model"), str(tmp_path / "model.log"),
        str(tmp_path / "symmetry"), str(tmp_path / "symmetry.log"), str(record),
        "--powers=" + ",".join(f"{pin:g}" for pin in POWERS),
    ])
    return status, record.read_text()


# GOOD RUNS
def test_transistors_at_two_db_per_db_are_recorded_beside_the_model(tmp_path):
    status, text = review(tmp_path)
    assert status == 0
    assert text.split("### Failures")[1].split(END_MARKER)[0].split() == ["|", "Failure", "|", "|---|"]
    assert "| 0 | -0.80 | -72.00 | -0.80 | -79.00 | -7.00 | 35.60 | 39.10 | 3.50 |" in text
    assert "| -16 | -16.80 | -104.00 | -16.80 | -127.00 | -23.00 | 27.60 | 39.10 | 11.50 |" in text
    assert "| transistors | none |  |  | the third-order products rise at 2, 2, 2, 2, 2, 2 dB/dB" in text
    assert "| model | 39.10 | 7 | 3.00 |  |" in text
    assert "| 2.00 | 1.99 | 2 +- 0.3 | 3 +- 0.3 | yes |" in text


def test_both_sides_at_three_db_per_db_give_a_difference(tmp_path):
    status, text = review(tmp_path, runs={"slope": 3.0, "offset": -77.0}, sweep={"slope": 3.0})
    assert status == 0
    assert "| transistors | 38.10 | 7 | 3.00 |  |" in text
    assert "| model minus transistors | 1.00 |  |  |  |" in text
    assert "| 3.00 | 3.00 | 2 +- 0.3 | 3 +- 0.3 | no |" in text


# FAILURES
def test_failed_run_fails_the_record(tmp_path):
    status, text = review(tmp_path, runs={"failed": (-8.0,)})
    assert status == 1
    assert "| -8 | failed | ngspice error: timestep too small |" in text
    assert "| the run at -8 dBm failed: ngspice error: timestep too small |" in text


def test_garbled_figure_fails_its_run(tmp_path):
    status, text = review(tmp_path, runs={"post": {4.0: "pin_dbm = 4\nim3_dbm = -6l.2\n"}})
    assert status == 1
    assert "| the run at +4 dBm failed:" in text
    assert "im3_dbm is not a number: -6l.2" in text


@pytest.mark.parametrize("model, failure", [
    ({"iip3_dbm": None}, "| the model's values table holds iip3 at tt as None, its two-tone table gives 39.1 |"),
    ({"iip3_dbm": 37.0}, "| the model's values table holds iip3 at tt as 37.0, its two-tone table gives 39.1 |"),
    ({"powers": POWERS[:-1]}, "| the model ran at -16, -12, -8, -4, 0, +4 dBm, not at the powers asked for |"),
])
def test_missing_model_figure_fails_the_record(tmp_path, model, failure):
    status, text = review(tmp_path, model=model)
    assert status == 1
    assert failure in text


def test_missing_intercept_that_the_sweep_does_not_explain_fails(tmp_path):
    status, text = review(tmp_path, sweep={"slope": 3.0})
    assert status == 1
    assert "| no transistor IIP3, and the Kink table does not explain it: the third-order products rise at" in text


def test_missing_sweep_fails_the_record(tmp_path):
    (tmp_path / "symmetry" / "spec").mkdir(parents=True)
    run = Run("symmetry", "review/iip3.toml", tmp_path / "symmetry", "symmetry tt: ngspice error: no such model\n")
    harmonics, slope, error = iip3.read_sweep(run)
    assert (harmonics, slope) == ({}, None)
    assert error == "ngspice error: no such model"


def test_drawn_cell_from_its_schematic_fails(tmp_path):
    (tmp_path / "iip3").mkdir()
    (tmp_path / "iip3.log").write_text("x")
    status, text = review(tmp_path, runs={"closing": "Not a sign-off. Schematic of mt_core; runs in x"})
    assert status == 1
    assert "| mt_core ran from the schematic, not from the layout |" in text


# HARMONIC SLOPE
@pytest.mark.parametrize("shape, slope", [(lambda x: x + 0.1 * x * np.abs(x), 2.0), (lambda x: x + 0.1 * x**3, 3.0)])
def test_harmonic_slope_tells_a_kink_from_a_smooth_curve(shape, slope):
    time = np.linspace(0, 2e-6, 4001)
    amplitudes = [5, 10, 20, 40]
    currents = {f"i(vd{mv})": shape(mv * 1e-3 * np.sin(2 * np.pi * 1e6 * time)) for mv in amplitudes}
    levels = symmetry.third_harmonics(time, currents, 1e6)
    assert symmetry.slope(amplitudes, levels[:, 1]) == pytest.approx(slope, abs=0.02)
