import subprocess
import sys
from pathlib import Path

import pytest

from review import crossings

ROOT = Path(__file__).parents[1]
ROWS = {
    "isolation": {"min": 35},
    "insertion_loss": {"max": 1.8},
    "s11_on": {"max": -10},
    "isolation_1g_stretch": {"min": 45, "stretch": True},
}
UNITS = {"isolation": "dB", "insertion_loss": "dB", "s11_on": "dB", "isolation_1g_stretch": "dB"}


def closing_line(schematic=""):
    netlists = f"Schematic of {schematic}" if schematic else "Configured netlists"
    return f"Not a sign-off. {netlists}; runs in build/crossings/spec"


def signoff_log(*lines, schematic=""):
    return "\n".join([*lines, closing_line(schematic)]) + "\n"


def values_table(path, values, header="row,where,value,unit,netlist"):
    lines = [header] + [
        f"{name},{corner},{value},{UNITS[name]},layout"
        for name, by_corner in values.items()
        for corner, value in by_corner.items()
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_corner(**values):
    return {name: dict.fromkeys(crossings.CORNERS, value) for name, value in values.items()}


# LIMITS
def test_margin_is_positive_inside_the_limit():
    assert crossings.margin({"min": 35}, 47.0) == (pytest.approx(12.0), 35)
    assert crossings.margin({"min": 35}, 30.0) == (pytest.approx(-5.0), 35)
    assert crossings.margin({"max": -10}, -17.5) == (pytest.approx(7.5), -10)
    assert crossings.margin({"max": 1.8}, 2.0) == (pytest.approx(-0.2), 1.8)


@pytest.mark.parametrize("value, distance, limit", [(1.2, 0.2, 1), (1.9, 0.1, 2), (0.7, -0.3, 1), (2.5, -0.5, 2)])
def test_margin_of_a_row_with_both_limits_is_the_nearer(value, distance, limit):
    assert crossings.margin({"min": 1, "max": 2}, value) == (pytest.approx(distance), limit)


def test_relative_margin_against_the_size_of_the_limit():
    assert crossings.relative({"max": -10}, -17.5) == pytest.approx(0.75)
    assert crossings.relative({"min": 35}, 30.0) == pytest.approx(-1 / 7)
    assert crossings.relative({"max": 0}, -0.25) == pytest.approx(0.25)


def test_limit_text():
    assert crossings.limit_text({"min": 35}) == "at least 35"
    assert crossings.limit_text({"max": 0.1}) == "at most 0.1"
    assert crossings.limit_text({"min": 1, "max": 2}) == "at least 1 and at most 2"


def test_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "isolation"\nmin = 30\n\n[[spec]]\nname = "s11_on"\nmax = -10\n')
    (tmp_path / "outer.toml").write_text('include = ["limits.toml"]\n\n[[spec]]\nname = "isolation"\nmin = 35\n')
    rows = crossings.load_rows(tmp_path / "outer.toml")
    assert rows["isolation"]["min"] == 35
    assert rows["s11_on"]["max"] == -10


# RUN OUTPUT
def test_read_values(tmp_path):
    table = values_table(tmp_path / "values.csv", {"isolation": {"ff_hot": 47.8}, "insertion_loss": {"ff_hot": 0.99}})
    values, units = crossings.read_values(table)
    assert values == {"isolation": {"ff_hot": 47.8}, "insertion_loss": {"ff_hot": 0.99}}
    assert units == {"isolation": "dB", "insertion_loss": "dB"}


@pytest.mark.parametrize("text", [
    "row,where,value,netlist\nisolation,ff_hot,47.8,layout\n",
    "row,where,value,unit,netlist\nisolation,ff_hot,47.8\n",
    "row,where,value,unit,netlist\nisolation,ff_hot,4o.8,dB,layout\n",
    "row,where,value,unit,netlist\nisolation,ff_hot,nan,dB,layout\n",
])
def test_read_values_refuses_a_garbled_table(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "values.csv")


def test_failed_runs_keep_the_reason_without_the_folder():
    log = signoff_log(
        "sparam_on ff_hot: il_db=0.99, s11_db=-17.6",
        f"sparam_off_return ff_hot: ngspice: Error: singular matrix; see {crossings.ROOT}/build/crossings/run.log",
        "idle ss_reslow_cold: no line 'name = number' was printed",
        "row isolation, met on the schematic: 47.8 dB (at least 35) at ff_hot",
    )
    assert crossings.failed_runs(log) == [
        "sparam_off_return at ff_hot: ngspice: Error: singular matrix",
        "idle at ss_reslow_cold: no line 'name = number' was printed",
    ]


# RECORD
@pytest.mark.parametrize("isolation, loss, first, second", [
    (
        38.5, 1.71,
        "| insertion_loss | 1.71 dB | at most 1.8 | 0.09 dB | 5.0% |",
        "| isolation | 38.5 dB | at least 35 | 3.5 dB | 10.0% |",
    ),
    (
        35.7, 1.44,
        "| isolation | 35.7 dB | at least 35 | 0.7 dB | 2.0% |",
        "| insertion_loss | 1.44 dB | at most 1.8 | 0.36 dB | 20.0% |",
    ),
])
def test_record_gives_the_two_smallest_margins_in_order(isolation, loss, first, second):
    values = every_corner(isolation=50.0, insertion_loss=1.0, s11_on=-14.0, isolation_1g_stretch=45.5)
    values["isolation"]["ff_hot"] = isolation
    values["insertion_loss"]["ff_hot"] = loss
    lines = crossings.record(values, UNITS, signoff_log(), ROWS).splitlines()
    margins = [line for line in lines if line.startswith("| ff_hot |")]
    assert margins == ["| ff_hot " + first, "| ff_hot " + second]


def test_record_marks_a_missed_limit():
    values = every_corner(isolation=50.0, insertion_loss=1.0, s11_on=-14.0)
    values["isolation"]["ss_reslow_cold"] = 33.25
    values["insertion_loss"]["ff_reshigh_hot"] = 1.98
    record = crossings.record(values, UNITS, signoff_log(), ROWS)
    assert "| ss_reslow_cold | isolation | 33.25 dB | at least 35 | **-1.75 dB** | -5.0% |" in record
    assert "| ff_reshigh_hot | insertion_loss | 1.98 dB | at most 1.8 | **-0.18 dB** | -10.0% |" in record


def test_record_shows_rows_verdicts_and_failures():
    values = every_corner(isolation=50.0, insertion_loss=1.0)
    del values["isolation"]["ff_hot"]
    del values["insertion_loss"]["ff_hot"]
    log = signoff_log(
        "sparam_off ff_hot: ngspice: Error: timestep too small",
        "row isolation, missed on the schematic: 34 dB (at least 35) at ss_reslow_hot",
    )
    record = crossings.record(values, UNITS, log, ROWS)
    assert "| isolation | dB | at least 35 | 50 | 50 | 50 | 50 | no value |" in record
    assert "| ff_hot | no value | | | | |" in record
    assert "- row isolation, missed on the schematic: 34 dB (at least 35) at ss_reslow_hot" in record
    assert record.split("## Failed runs")[1].strip().endswith("- sparam_off at ff_hot: ngspice: Error: timestep too small")


# COMMAND LINE
@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "load_rows", lambda: ROWS)
    table = values_table(tmp_path / "values.csv", every_corner(isolation=50.0, insertion_loss=1.0))
    log = tmp_path / "crossings.log"
    log.write_text(signoff_log("row isolation, met: 50 dB (at least 35) at ff_hot"))
    return table, log, tmp_path / "review_crossings.md"


def test_main_writes_the_record(files):
    crossings.main(files)
    assert "| insertion_loss | dB | at most 1.8 | 1 | 1 | 1 | 1 | 1 |" in files[2].read_text()


@pytest.mark.parametrize(
    "schematic, message",
    [
        ("mt_core", "mt_core ran from its schematic, not from its layout"),
        ("mt_driver", "mt_driver ran from its schematic, not from its layout"),
        ("mt_core, mt_driver, mt_well_bias", "mt_core, mt_driver and mt_well_bias ran from their schematics"),
        ("mt_well_bias, mt_core", "mt_core and mt_well_bias ran from their schematics"),
    ],
)
def test_main_fails_on_a_schematic_cell(files, schematic, message):
    files[1].write_text(signoff_log(schematic=schematic))
    with pytest.raises(SystemExit, match=message):
        crossings.main(files)
    assert files[2].exists()


def test_main_fails_without_a_closing_line(files):
    files[1].write_text("row isolation, met: 50 dB (at least 35) at ff_hot\n")
    with pytest.raises(SystemExit, match="signoff printed no closing line"):
        crossings.main(files)
    files[1].unlink()
    with pytest.raises(SystemExit, match="signoff printed no closing line"):
        crossings.main(files)


def test_main_fails_on_a_missing_value(files):
    table = files[0].read_text().splitlines()
    files[0].write_text("\n".join(line for line in table if line != "isolation,ff_hot,50.0,dB,layout") + "\n")
    with pytest.raises(SystemExit, match="^no value for isolation at ff_hot$"):
        crossings.main(files)


def test_main_fails_without_figures(files):
    files[0].unlink()
    with pytest.raises(SystemExit, match="no figures in"):
        crossings.main(files)


def test_main_fails_on_a_failed_run(files):
    files[1].write_text(signoff_log("switching ss_reslow_hot: the post of bench switching exited with 1"))
    with pytest.raises(SystemExit, match="^runs failed$"):
        crossings.main(files)


def test_script_fails_on_a_schematic_core(tmp_path):
    table = values_table(tmp_path / "values.csv", every_corner(isolation=50.0))
    (tmp_path / "crossings.log").write_text(signoff_log(schematic="mt_core"))
    result = subprocess.run(
        [sys.executable, "-m", "review.crossings", table, tmp_path / "crossings.log", tmp_path / "review_crossings.md"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert result.stderr.strip() == "mt_core ran from its schematic, not from its layout"
    assert "| isolation | dB |" in (tmp_path / "review_crossings.md").read_text()
