import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from review import crossings, record
from review.record import END_MARKER

ROOT = Path(__file__).parents[1]
ROWS = {
    "isolation": {"min": 35},
    "insertion_loss": {"max": 1.8},
    "s11_on": {"max": -10},
    "isolation_1g_stretch": {"min": 45, "stretch": True},
}
SPDT_ROWS = {
    "insertion_loss_throw1": {"figure": "sparam.on1_il_db", "max": 1.8, "unit": "dB"},
    "isolation_throw2_off": {"figure": "sparam.on1_iso_db", "min": 35, "unit": "dB"},
    "s11_throw1_mismatch": {"figure": "sparam.on1_s11_db", "max": -10, "unit": "dB", "samples": 10},
    "released_enable_opens": {"figure": "idle.gs_released_v", "max": 0.1, "unit": "V"},
    "p1db_throw1": {"figure": "compression.p1db_dbm", "min": 3, "unit": "dBm"},
}
UNITS = {"isolation": "dB", "insertion_loss": "dB", "s11_on": "dB", "isolation_1g_stretch": "dB",
         "insertion_loss_throw1": "dB", "isolation_throw2_off": "dB", "released_enable_opens": "V"}
DRAWN = ("mt_core", "mt_driver", "mt_well_bias")
SPDT_DRAWN = ("mt_core_spdt", "mt_driver_spdt", "mt_well_bias")


def closing_line(schematic=""):
    netlists = f"Schematic of {schematic}" if schematic else "Configured netlists"
    return f"Not a sign-off. {netlists}; runs in build/crossings/spec"


def signoff_log(*lines, schematic=""):
    return "\n".join([*lines, closing_line(schematic)]) + "\n"


def values_table(path, values, header="row,where,value,unit,netlist", units=UNITS):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [header] + [
        f"{name},{corner},{value},{units[name]},layout"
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
    monkeypatch.setattr(record, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "isolation"\nmin = 30\n\n[[spec]]\nname = "s11_on"\nmax = -10\n')
    (tmp_path / "outer.toml").write_text('include = ["limits.toml"]\n\n[[spec]]\nname = "isolation"\nmin = 35\n')
    rows = crossings.load_rows(tmp_path / "outer.toml")
    assert rows["isolation"]["min"] == 35
    assert rows["s11_on"]["max"] == -10


# RUN OUTPUT
def test_read_values(tmp_path):
    table = values_table(tmp_path / "values.csv", {"isolation": {"ff_hot": 47.8}, "insertion_loss": {"ff_hot": 0.99}})
    values, units = record.read_values(table)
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
        record.read_values(tmp_path / "values.csv")


def test_failed_runs_keep_the_reason_without_the_folder():
    log = signoff_log(
        "sparam_on ff_hot: il_db=0.99, s11_db=-17.6",
        f"sparam_off_return ff_hot: ngspice: Error: singular matrix; see {record.ROOT}/build/crossings/run.log",
        "idle ss_reslow_cold: no line 'name = number' was printed",
        "row isolation, met on the schematic: 47.8 dB (at least 35) at ff_hot",
    )
    assert record.failed_runs(log, crossings.BENCHES) == [
        ("sparam_off_return", "ff_hot", "ngspice: Error: singular matrix"),
        ("idle", "ss_reslow_cold", "no line 'name = number' was printed"),
    ]


# RECORD
def tables(values, log, rows=ROWS, crossing=None):
    run_ = record.Run("mikro_throw", "review/crossings.toml", Path("/nonexistent"), log)
    return crossings.tables(crossing or crossings.SINGLE, run_, values, UNITS, rows)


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
    lines = tables(values, signoff_log())[0].splitlines()
    margins = [line for line in lines if line.startswith("| ff_hot |")]
    assert margins == ["| ff_hot " + first, "| ff_hot " + second]


def test_record_marks_a_missed_limit():
    values = every_corner(isolation=50.0, insertion_loss=1.0, s11_on=-14.0)
    values["isolation"]["ss_reslow_cold"] = 33.25
    values["insertion_loss"]["ff_reshigh_hot"] = 1.98
    text = tables(values, signoff_log())[0]
    assert "| ss_reslow_cold | isolation | 33.25 dB | at least 35 | **-1.75 dB** | -5.0% |" in text
    assert "| ff_reshigh_hot | insertion_loss | 1.98 dB | at most 1.8 | **-0.18 dB** | -10.0% |" in text


def test_record_shows_rows_verdicts_and_failures():
    values = every_corner(isolation=50.0, insertion_loss=1.0)
    del values["isolation"]["ff_hot"]
    del values["insertion_loss"]["ff_hot"]
    log = signoff_log(
        "sparam_off ff_hot: ngspice: Error: timestep too small",
        "row isolation, missed on the schematic: 34 dB (at least 35) at ss_reslow_hot",
    )
    text, found = tables(values, log)
    assert "| isolation | dB | at least 35 | 50 | 50 | 50 | 50 | no value |" in text
    assert "| ff_hot | no value |  |  |  |  |" in text
    assert "| isolation | missed on the schematic: 34 dB (at least 35) at ss_reslow_hot |" in text
    assert text.split("## Failed runs")[1].strip().endswith("| sparam_off | ff_hot | ngspice: Error: timestep too small |")
    assert found == ["mikro_throw: no value for insertion_loss at ff_hot, isolation at ff_hot", "mikro_throw: runs failed"]


# CONFIGURATION
def test_layout_cells_follow_the_library_and_each_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    (tmp_path / "inner.toml").write_text(
        '[library]\ncells = ["mt_term", "mt_driver_spdt", "mt_well_bias"]\nschematic = "{cell}.spice"\n\n'
        '[[cell]]\nname = "mt_well_bias"\nlayout = "build/layout/{cell}.gds"\n'
    )
    (tmp_path / "outer.toml").write_text('include = "inner.toml"\n')
    assert record.layout_cells(tmp_path / "outer.toml") == ("mt_well_bias",)

    (tmp_path / "inner.toml").write_text(
        '[library]\ncells = ["mt_core_spdt", "mt_driver_spdt", "mt_well_bias"]\nlayout = "build/layout/{cell}.gds"\n\n'
        '[[cell]]\nname = "mt_driver_spdt"\nlayout = ""\n'
    )
    assert record.layout_cells(tmp_path / "outer.toml") == ("mt_core_spdt", "mt_well_bias")


def test_crossing_configurations_hold_the_crossing_corners():
    for crossing in (crossings.SINGLE, crossings.SPDT):
        configs = record.load_configs(record.ROOT / crossing.config)
        names = [corner["name"] for config in configs for corner in config.get("corner", [])]
        assert set(crossings.CORNERS) <= set(names), crossing.name
    assert crossings.SINGLE.begin != crossings.SPDT.begin


def test_benches_and_corners_match_the_make_target():
    variables = dict(line.split(" := ", 1) for line in (ROOT / "Makefile.review").read_text().splitlines() if " := " in line)
    assert variables["CROSSING_CORNERS"].split(",") == crossings.CORNERS
    assert variables["CROSSING_BENCHES"].split() == list(crossings.SINGLE.benches)
    assert variables["CROSSING_SPDT_BENCHES"].split() == list(crossings.SPDT.benches)


def test_spdt_rows_come_from_its_benches_without_mismatch_rows():
    assert crossings.expected_rows(SPDT_ROWS, crossings.SPDT.benches) == ["insertion_loss_throw1", "isolation_throw2_off",
                                                                         "released_enable_opens"]
    rows = crossings.load_rows(crossings.SPDT.config)
    assert "isolation_throw2_off" in crossings.expected_rows(rows, crossings.SPDT.benches)
    assert "p1db_throw1" not in crossings.expected_rows(rows, crossings.SPDT.benches)


# COMMAND LINE
def closing(schematic):
    return "Not a sign-off. " + (f"Schematic of {', '.join(schematic)}" if schematic else "Configured netlists") + "; runs in x"


def write_run(folder, values, drawn, schematic=(), units=UNITS):
    values_table(folder / "spec" / "values.csv", values, units=units)
    netlists = folder / "netlists"
    netlists.mkdir()
    for name in drawn:
        (netlists / f"{name}.spice").write_text("")
    for name in schematic:
        (netlists / f"{name}.schematic.spice").write_text("")
    return folder


def record_file(path):
    path.write_text(
        "# Corner crossings\n\nThe single throw's paragraph.\n\n"
        f"{crossings.SINGLE.begin}\nold rows\n{END_MARKER}\n\n"
        "## SPDT\n\nThe SPDT's paragraph.\n\n"
        f"{crossings.SPDT.begin}\nold SPDT rows\n{END_MARKER}\n"
    )
    return path


def spdt_block(path):
    return path.read_text().split(crossings.SPDT.begin)[1].split(END_MARKER)[0]


@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "load_rows", lambda config: SPDT_ROWS if config == crossings.SPDT.config else ROWS)
    runs = write_run(tmp_path / "crossings", every_corner(isolation=50.0, insertion_loss=1.0), DRAWN)
    log = tmp_path / "crossings.log"
    log.write_text(signoff_log("row isolation, met: 50 dB (at least 35) at ff_hot"))
    spdt_values = every_corner(insertion_loss_throw1=0.9, isolation_throw2_off=48.0, released_enable_opens=4e-6)
    spdt_runs = write_run(tmp_path / "crossings_spdt", spdt_values, SPDT_DRAWN)
    spdt_log = tmp_path / "crossings_spdt.log"
    spdt_log.write_text("row isolation_throw2_off, met: 48 dB (at least 35) at ff_hot\n" + closing(()) + "\n")
    return [runs, log, spdt_runs, spdt_log, record_file(tmp_path / "review_crossings.md")]


def run_main(files):
    return crossings.main([str(path) for path in files])


def table_of(runs):
    return runs / "spec" / "values.csv"


def test_main_writes_the_record(files):
    assert run_main(files) == 0
    text = files[4].read_text()
    assert "| insertion_loss | dB | at most 1.8 | 1 | 1 | 1 | 1 | 1 |" in text
    assert ("| mikro_throw | review/crossings.toml | mt_core, mt_driver, mt_well_bias | mt_core, mt_driver, mt_well_bias |"
            " none | drawn cells as configured |") in text
    assert "old rows" not in text and "old SPDT rows" not in text
    assert "The single throw's paragraph.\n" in text and "## SPDT\n\nThe SPDT's paragraph.\n" in text


@pytest.mark.parametrize(
    "schematic, message",
    [
        ("mt_core", "mt_core ran from the schematic, not from the layout"),
        ("mt_driver", "mt_driver ran from the schematic, not from the layout"),
        ("mt_core, mt_driver, mt_well_bias", "mt_core, mt_driver, mt_well_bias ran from the schematic"),
        ("mt_well_bias, mt_core", "mt_core, mt_well_bias ran from the schematic"),
    ],
)
def test_main_fails_on_a_schematic_cell(files, capsys, schematic, message):
    files[1].write_text(signoff_log(schematic=schematic))
    assert run_main(files) == 1
    assert capsys.readouterr().err.startswith(f"mikro_throw: {message}")
    assert f"| {message}" in files[4].read_text()


def test_main_fails_without_a_closing_line(files, capsys):
    files[1].write_text("row isolation, met: 50 dB (at least 35) at ff_hot\n")
    assert run_main(files) == 1
    assert "mikro_throw: signoff printed no closing line" in capsys.readouterr().err
    files[1].unlink()
    assert run_main(files) == 1
    assert "mikro_throw: signoff printed no closing line" in capsys.readouterr().err


def test_main_fails_on_a_missing_value(files, capsys):
    table = table_of(files[0]).read_text().splitlines()
    table_of(files[0]).write_text("\n".join(line for line in table if line != "isolation,ff_hot,50.0,dB,layout") + "\n")
    assert run_main(files) == 1
    assert capsys.readouterr().err.strip() == "mikro_throw: no value for isolation at ff_hot"


def test_main_fails_without_figures(files, capsys):
    table_of(files[0]).unlink()
    assert run_main(files) == 1
    assert "mikro_throw: no figures in its values table" in capsys.readouterr().err


def test_main_fails_on_a_failed_run(files, capsys):
    files[1].write_text(signoff_log("switching ss_reslow_hot: the post of bench switching exited with 1"))
    assert run_main(files) == 1
    assert capsys.readouterr().err.strip() == "mikro_throw: runs failed"
    assert "| switching | ss_reslow_hot | the post of bench switching exited with 1 |" in files[4].read_text()


def test_main_fails_without_the_markers(files, capsys):
    files[4].write_text(files[4].read_text().replace(crossings.SPDT.begin + "\n", ""))
    before = files[4].read_text()
    assert run_main(files) == 1
    assert capsys.readouterr().err.startswith("review.crossings: error: 0 lines read")
    assert files[4].read_text() == before


# SPDT
def test_spdt_block_names_the_netlists_of_its_run(files):
    run_main(files)
    block = spdt_block(files[4])
    assert "### Rows" in block and "## Rows" not in block.replace("### Rows", "")
    assert "| insertion_loss_throw1 | dB | at most 1.8 | 0.9 | 0.9 | 0.9 | 0.9 | 0.9 |" in block
    assert ("| mikro_throw_spdt | review/crossings_spdt.toml | mt_core_spdt, mt_driver_spdt, mt_well_bias |"
            " mt_core_spdt, mt_driver_spdt, mt_well_bias | none | drawn cells as configured |") in block
    assert "| isolation_throw2_off | met: 48 dB (at least 35) at ff_hot |" in block


def test_spdt_failed_run_shows_in_the_record(files, capsys):
    table = table_of(files[2]).read_text().splitlines()
    table_of(files[2]).write_text("\n".join(line for line in table if not line.startswith(("insertion_loss_throw1,ff_hot",
                                                                                            "isolation_throw2_off,ff_hot"))) + "\n")
    files[3].write_text(f"sparam ff_hot: ngspice: Error: singular matrix; see {record.ROOT}/build/x/run.log\n"
                        + closing(()) + "\n")
    assert run_main(files) == 1
    assert capsys.readouterr().err.strip() == ("mikro_throw_spdt: no value for insertion_loss_throw1 at ff_hot, "
                                               "isolation_throw2_off at ff_hot; mikro_throw_spdt: runs failed")
    block = spdt_block(files[4])
    assert "| insertion_loss_throw1 | dB | at most 1.8 | 0.9 | 0.9 | 0.9 | 0.9 | no value |" in block
    assert block.split("### Failed runs")[1].strip().endswith("| sparam | ff_hot | ngspice: Error: singular matrix |")


def test_spdt_row_without_a_figure_shows_at_every_corner(files, capsys):
    table = table_of(files[2]).read_text().splitlines()
    table_of(files[2]).write_text("\n".join(line for line in table if not line.startswith("released_enable_opens,")) + "\n")
    assert run_main(files) == 1
    assert capsys.readouterr().err.startswith("mikro_throw_spdt: no value for released_enable_opens at ss_reslow_hot, ")
    assert "| released_enable_opens | V | at most 0.1 |" + " no value |" * 5 in spdt_block(files[4])


def test_spdt_missing_corner_shows_in_the_record(files, capsys):
    table = table_of(files[2]).read_text().splitlines()
    table_of(files[2]).write_text("\n".join(line for line in table if ",ss_reslow_cold," not in line) + "\n")
    assert run_main(files) == 1
    assert capsys.readouterr().err.startswith("mikro_throw_spdt: no value for insertion_loss_throw1 at ss_reslow_cold, ")
    block = spdt_block(files[4])
    assert "| isolation_throw2_off | dB | at least 35 | 48 | no value | 48 | 48 | 48 |" in block
    assert "| ss_reslow_cold | no value |  |  |  |  |" in block


def test_spdt_missed_limit_is_in_bold(files):
    values = every_corner(insertion_loss_throw1=0.9, isolation_throw2_off=48.0, released_enable_opens=4e-6)
    values["isolation_throw2_off"]["ff_reshigh_hot"] = 33.5
    table_of(files[2]).unlink()
    values_table(table_of(files[2]), values)
    run_main(files)
    block = spdt_block(files[4])
    assert "| isolation_throw2_off | dB | at least 35 | 48 | 48 | **33.5** | 48 | 48 |" in block
    assert "| ff_reshigh_hot | isolation_throw2_off | 33.5 dB | at least 35 | **-1.5 dB** | -4.3% |" in block


@pytest.mark.parametrize("schematic", [("mt_well_bias",), ("mt_core_spdt",), ("mt_driver_spdt", "mt_core_spdt")])
def test_spdt_schematic_of_a_drawn_cell_fails(files, capsys, schematic):
    files[3].write_text(closing(schematic) + "\n")
    assert run_main(files) == 1
    assert capsys.readouterr().err.strip().startswith("mikro_throw_spdt: mt_")
    assert "ran from" in spdt_block(files[4]).split("### Rows")[0]


def test_spdt_run_without_output_still_gets_its_record(files, capsys):
    shutil.rmtree(files[2])
    files[3].unlink()
    assert run_main(files) == 1
    error = capsys.readouterr().err
    assert "mikro_throw_spdt: no figures in its values table" in error
    assert "mikro_throw_spdt: signoff printed no closing line" in error
    block = spdt_block(files[4])
    assert "| not known | not known | signoff printed no closing line |" in block
    assert "| insertion_loss_throw1 | dB | at most 1.8 |" + " no value |" * 5 in block


def complete_run(folder, crossing):
    # a figure for every row of the real configuration, at every corner
    rows = crossings.load_rows(crossing.config)
    names = crossings.expected_rows(rows, crossing.benches)
    values = {name: dict.fromkeys(crossings.CORNERS, 1.0) for name in names}
    units = {name: rows[name].get("unit", "") for name in names}
    return write_run(folder, values, record.layout_cells(record.ROOT / crossing.config), units=units)


def test_script_fails_on_a_schematic_core(tmp_path):
    runs = complete_run(tmp_path / "crossings", crossings.SINGLE)
    (tmp_path / "crossings.log").write_text(signoff_log(schematic="mt_core"))
    spdt_runs = complete_run(tmp_path / "crossings_spdt", crossings.SPDT)
    (tmp_path / "crossings_spdt.log").write_text(closing(()) + "\n")
    path = record_file(tmp_path / "review_crossings.md")
    result = subprocess.run(
        [sys.executable, "-m", "review.crossings", runs, tmp_path / "crossings.log", spdt_runs,
         tmp_path / "crossings_spdt.log", path],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert result.stderr.strip() == "mikro_throw: mt_core ran from the schematic, not from the layout"
    assert "| isolation | dB |" in path.read_text()
