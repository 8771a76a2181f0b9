import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.waveform import emf_for_dbm
from review import record, run, spdt_lowfreq, spdt_throw2
from review.peaks import GROUND, OFF_SERIES, OFF_SERIES_CURRENT, SPDT_DEVICES, spdt_lowfreq as peaks_spdt

ROOT = Path(__file__).parents[1]
FREQ = 10e6
PERIODS = 4
SETTLED = 300e-9
CLOSING = "Not a sign-off. Schematic of mt_driver_spdt, mt_term, mt_series, mt_shunt1, mt_shunt2; runs in x\n"


def saved_names():
    deck = (ROOT / "review" / "spdt_lowfreq.sp").read_text().lower()
    lines = " ".join(re.findall(r"^(?:\.save|\+)(.*)$", deck, flags=re.MULTILINE))
    return re.findall(r"v\(([^)]+)\)", lines), re.findall(r"(@m\.\S+)", lines)


def synthetic_raw(stop=1e-6):
    # Every vector the deck saves, as ngspice writes them, at rest
    time = np.linspace(0, stop, round(stop * FREQ * 200) + 1)
    nodes, devices = saved_names()
    vectors = {"time": time}
    vectors.update({f"v({node})": np.zeros_like(time) for node in nodes})
    vectors.update({f"i({device})": np.zeros_like(time) for device in devices})
    vectors["v(rf_out1)"] = emf_for_dbm(7) / 2 * np.sin(2 * np.pi * FREQ * time)
    vectors["v(rf_out2)"] = 1e-3 * np.sin(2 * np.pi * FREQ * time)
    return vectors


# DEVICES OF THE SPDT
def test_every_device_maps_to_saved_nodes():
    nodes, _ = saved_names()
    needed = {node for terminals in SPDT_DEVICES.values() for node in terminals if node != GROUND}
    assert needed <= set(nodes), sorted(needed - set(nodes))
    assert len(SPDT_DEVICES) == 20


def test_every_well_is_its_own():
    wells = [terminals[3] for terminals in SPDT_DEVICES.values()]
    assert len(set(wells)) == len(wells)
    ports = (ROOT / "spice" / "mt_pwell.spice").read_text()
    header = re.search(r"^\.subckt mt_pwell_spdt ((?:.|\n\+)*?)\n(?!\+)", ports, flags=re.MULTILINE)[1]
    declared = {f"xdut.{port.lower()}" for port in header.replace("+", " ").split()} - {"xdut.vdnw"}
    assert set(wells) == declared


def test_throw_names_its_own_instances():
    assert SPDT_DEVICES["throw2_series_m1"] == ("xdut.xcore.xseries_2.g1", "rf_in", "xdut.rfa2", "xdut.pws_2")
    assert SPDT_DEVICES["throw1_shunt2_b2"] == ("xdut.xcore.xshunt2_1.gb2", "xdut.xcore.xshunt2_1.midb", GROUND,
                                                "xdut.pw2b2_1")


def test_synthetic_run_reads_every_device():
    vectors = synthetic_raw()
    time = vectors["time"]
    vectors["v(xdut.xcore.xshunt1_2.ga1)"] = np.full_like(time, 1.8)
    figures = peaks_spdt(vectors, FREQ, 7, PERIODS, SETTLED, enable=True)
    assert figures["gate_channel_throw2_shunt1_a1_v"] == pytest.approx(1.8)
    assert figures["gate_channel_throw1_shunt1_a1_v"] == pytest.approx(0.0)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["isolation_out2_db"] == pytest.approx(20 * np.log10(emf_for_dbm(7) / 2 / 1e-3), abs=1e-3)
    assert figures["points"] == time.size
    assert set(figures) == set(spdt_lowfreq.expected(1))


def test_both_off_gives_isolation_at_both_outputs():
    figures = peaks_spdt(synthetic_raw(), FREQ, 7, PERIODS, SETTLED, enable=False)
    assert "gain_db" not in figures
    assert figures["isolation_out1_db"] == pytest.approx(0.0, abs=1e-4)
    assert set(figures) == set(spdt_lowfreq.expected(0))


# OFF SERIES CURRENT
def test_off_series_current_comes_from_its_own_vector():
    vectors = synthetic_raw()
    time = vectors["time"]
    vectors[OFF_SERIES_CURRENT] = -1.45e-3 * np.sin(2 * np.pi * FREQ * time)
    vectors["i(@m.xdut.xcore.xseries_1.xm1.msky130_fd_pr__nfet_01v8[id])"] = np.full_like(time, 9e-3)
    figures = peaks_spdt(vectors, FREQ, 7, PERIODS, SETTLED, enable=True)
    assert figures[f"{OFF_SERIES}_id_peak_ma"] == pytest.approx(1.45, rel=1e-3)


def test_missing_current_vector_fails():
    vectors = synthetic_raw()
    del vectors[OFF_SERIES_CURRENT]
    with pytest.raises(MeasureError, match=re.escape(f"no vector '{OFF_SERIES_CURRENT}'")):
        peaks_spdt(vectors, FREQ, 7, PERIODS, SETTLED, enable=True)


def test_deck_saves_the_current_that_the_post_reads():
    _, devices = saved_names()
    assert OFF_SERIES_CURRENT == f"i({devices[0]})"


def test_cli_needs_the_state(tmp_path):
    raw = tmp_path / "lowfreq.raw"
    rawfile.write(raw, synthetic_raw())
    common = [sys.executable, "-m", "review.peaks", str(raw), "--switch", "spdt", "--freq", str(FREQ),
              "--pin-dbm", "7", "--periods", str(PERIODS), "--settled", str(SETTLED)]
    result = subprocess.run(common, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--enable 1 or 0" in result.stderr
    result = subprocess.run(common + ["--enable", "1.0"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert f"{OFF_SERIES}_id_peak_ma = 0" in result.stdout


# GENERATED BLOCK
BEGIN = record.marker("review/spdt_lowfreq.py", "spdt-lowfreq")
DOCUMENT = f"# Record\n\nWritten by hand.\n\n{BEGIN}\nold table\n{record.END_MARKER}\n\nMore by hand.\n"


def test_only_the_block_changes():
    text = record.replace_generated(DOCUMENT, BEGIN, "| new |\n")
    assert text == f"# Record\n\nWritten by hand.\n\n{BEGIN}\n| new |\n{record.END_MARKER}\n\nMore by hand.\n"


@pytest.mark.parametrize("text, message", [
    ("# Record\n\nNo markers.\n", "0 lines read"),
    (f"{BEGIN}\nold table\n", "no line"),
    (f"{record.END_MARKER}\n{BEGIN}\nold table\n", "no line"),
    (f"{BEGIN}\n{record.END_MARKER}\n{BEGIN}\n{record.END_MARKER}\n", "2 lines read"),
    (DOCUMENT.replace("spdt-lowfreq", "spdt-throw2"), "0 lines read"),
])
def test_missing_marker_fails(text, message):
    with pytest.raises(run.RecordError, match=message):
        record.replace_generated(text, BEGIN, "| new |\n")


def test_missing_record_fails(tmp_path):
    with pytest.raises(run.RecordError, match="no record"):
        record.write_generated(tmp_path / "record.md", BEGIN, "| new |\n")


def test_drawn_cells_from_the_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("mt_well_bias.spice", "mt_term.schematic.spice", "mt_driver_spdt.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert record.drawn_cells(tmp_path) == ["mt_well_bias"]
    with pytest.raises(run.RecordError, match="no netlists folder"):
        record.drawn_cells(tmp_path / "elsewhere")


# LOW-FREQUENCY RECORD
def done_case(case):
    case.figures = {name: 0.5 for name in case.expected}
    case.figures.update(points=2210.0, settle_drift_v=1e-4, gain_db=-0.7)
    case.figures[f"{OFF_SERIES}_id_peak_ma"] = 1.477
    case.schematic = ["mt_driver_spdt", "mt_term"]
    return case


def test_cases_cover_both_states_and_the_reference():
    cases = spdt_lowfreq.spdt_cases()
    assert len(cases) == 30
    assert {case.configuration.path for case in cases} == {"review/spdt.toml"}
    assert {(case.params["pin"], case.params["enable"]) for case in cases} == {
        ("-10", 1), ("3", 1), ("3", 0), ("7", 1), ("7", 0),
    }


def test_record_shows_a_failed_run_and_the_runs_columns():
    cases = [done_case(case) for case in spdt_lowfreq.spdt_cases()]
    broken = cases[4]
    broken.figures, broken.error = {}, "spdt_lowfreq tt: ngspice: Error: timestep too small"
    drawn = {case.tag: ["mt_well_bias"] for case in cases if not case.failed}
    text = spdt_lowfreq.generated(cases, drawn)
    assert "| tt | 10 MHz | +7 dBm | both off | failed | spdt_lowfreq tt: ngspice: Error: timestep too small |" in text
    assert "| tt | 10 MHz | +7 dBm | throw 1 on | 2210 | 0.100 | mt_driver_spdt, mt_term | mt_well_bias |" in text
    assert "| tt | 10 MHz | +7 dBm | throw 1 on | 1.4770 | 0.500 | **0.500** |" in text


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch):
    def simulate(case):
        done_case(case)
        folder = tmp_path / run.RUNS / case.bench / case.tag / "netlists"
        folder.mkdir(parents=True)
        (folder / "mt_well_bias.spice").write_text("")
        if case.corner == "ff_hot" and case.params["enable"] == 0:
            case.figures, case.error = {}, f"no figure {OFF_SERIES}_id_peak_ma"
        return case

    (tmp_path / "doc").mkdir()
    (tmp_path / spdt_lowfreq.RECORD).write_text(DOCUMENT)
    monkeypatch.setattr(spdt_lowfreq, "ROOT", tmp_path)
    monkeypatch.setattr(run, "simulate", simulate)
    assert spdt_lowfreq.main(["-j", "1"]) == 1
    text = (tmp_path / spdt_lowfreq.RECORD).read_text()
    # four runs, each in the runs, stress and off series tables and as bare cells in the two device tables
    assert text.count(f"failed | no figure {OFF_SERIES}_id_peak_ma |") == 4 * 3
    assert text.count("| ff_hot | 10 MHz | +7 dBm | both off |" + " failed |" * len(SPDT_DEVICES)) == 2
    assert text.startswith("# Record\n\nWritten by hand.\n") and text.endswith("\n\nMore by hand.\n")


def test_main_fails_without_markers(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    (tmp_path / spdt_lowfreq.RECORD).write_text("# Record\n")
    monkeypatch.setattr(spdt_lowfreq, "ROOT", tmp_path)
    monkeypatch.setattr(run, "simulate", done_case)
    assert spdt_lowfreq.main(["-j", "1"]) == 1
    assert (tmp_path / spdt_lowfreq.RECORD).read_text() == "# Record\n"


def test_simulate_fails_on_a_missing_figure(tmp_path, monkeypatch):
    case = spdt_lowfreq.spdt_case("tt", 10e6, 7, 1)
    log = tmp_path / run.RUNS / case.bench / case.tag / "spec" / case.bench / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    figures = [name for name in case.expected if name != f"{OFF_SERIES}_id_peak_ma"]
    log.write_text("".join(f"{name} = 0.5\n" for name in figures))
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, CLOSING, ""))
    run.simulate(case)
    assert case.error == f"no figure {OFF_SERIES}_id_peak_ma"


def test_simulate_fails_a_schematic_well_bias(tmp_path, monkeypatch):
    case = spdt_lowfreq.spdt_case("tt", 10e6, 7, 1)
    stdout = CLOSING.replace("mt_shunt2;", "mt_shunt2, mt_well_bias;")
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, stdout, ""))
    run.simulate(case)
    assert case.error == "mt_well_bias ran from its schematic, not from its layout"


# THROW 2 RECORD
# The SPDT's core, driver and well bias are drawn, so signoff names no schematic cell
DRAWN_CLOSING = "Not a sign-off. Configured netlists; runs in x\n"


def compression_run(tmp_path, name, bench, where, figures=None, notes=(), closing=DRAWN_CLOSING):
    folder = tmp_path / name
    post = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "post.log"
    post.parent.mkdir(parents=True)
    (folder / "netlists").mkdir()
    for cell in ("mt_core_spdt", "mt_driver_spdt", "mt_well_bias"):
        (folder / "netlists" / f"{cell}.spice").write_text("")
    throw = next(throw for throw in spdt_throw2.planned() if throw.bench == bench)
    if figures is None:
        figures = {name: 0.1 for name in throw.expected}
        figures.update(p1db_dbm=12.4, gain_ss_db=-0.52, forward_bias_dbm=11.2, watch_forward_bias_dbm=20.0, points=194690)
    post.write_text("".join(f"{key} = {value}\n" for key, value in figures.items())
                    + "".join(f"note: {note}\n" for note in notes))
    log = tmp_path / f"{name}.log"
    log.write_text(f"{bench} {where}: p1db_dbm=12.4, gain_ss_db=-0.52\n{closing}")
    return folder, log


def throw2_main(tmp_path, first, second):
    path = tmp_path / "record.md"
    path.write_text(DOCUMENT.replace("spdt_lowfreq.py through make spdt-lowfreq", "spdt_throw2.py through make spdt-throw2"))
    status = spdt_throw2.main([str(first[0]), str(first[1]), str(second[0]), str(second[1]), str(path)])
    return status, path.read_text()


def test_throw2_record_sets_both_throws_side_by_side(tmp_path):
    note = "p-well pws_1 does not reach its 1 uA voltage by 20 dBm, so watch_forward_bias_dbm is the top level, not a crossing"
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0", notes=[note])
    status, text = throw2_main(tmp_path, first, second)
    assert status == 0
    assert ("| 1 | signoff/mikro_throw_spdt.toml | compression | tt | +12.40 | -0.520 | 0.1000 | pws_2 | +20.00 | +11.20 |"
            " 194690 |  | mt_core_spdt, mt_driver_spdt, mt_well_bias |") in text
    assert "| 2 | review/spdt.toml | compression_throw2 | tt sel=1.0 | +12.40 | -0.520 | 0.1000 | pws_1 | not reached by +20 |" in text
    assert "| +20 | 0.100 | 0.100 |" in text
    assert "Written by hand." in text


def test_throw2_failed_run_is_a_row_and_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    folder, log = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    log.write_text("compression_throw2 tt sel=1.0: the post of bench compression_throw2 exited with 1; see x/post.log\n"
                   + CLOSING)
    status, text = throw2_main(tmp_path, first, (folder, log))
    assert status == 1
    assert "| 2 | review/spdt.toml | compression_throw2 | tt sel=1.0 | failed | the post of bench compression_throw2 exited with 1 |" in text
    assert "| +14 | 0.100 | failed |" in text


def test_throw2_missing_figure_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    figures = {name: 0.1 for name in spdt_throw2.planned()[1].expected}
    del figures["watch_well_peak_16dbm_v"]
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0", figures=figures)
    status, text = throw2_main(tmp_path, first, second)
    assert status == 1
    assert "failed | no figure watch_well_peak_16dbm_v |" in text


def test_throw2_schematic_cell_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt", closing=CLOSING)
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    status, text = throw2_main(tmp_path, first, second)
    assert status == 1
    assert "| 1 | signoff/mikro_throw_spdt.toml | compression | tt | failed | mt_driver_spdt ran from its schematic, not from its layout |" in text


def test_throw2_missing_closing_line_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt", closing="")
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    status, text = throw2_main(tmp_path, first, second)
    assert status == 1
    assert "| 1 | signoff/mikro_throw_spdt.toml | compression | tt | failed | signoff printed no closing line |" in text


def test_throw2_missing_log_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    status, text = throw2_main(tmp_path, first, (second[0], tmp_path / "none.log"))
    assert status == 1
    assert "| 2 | review/spdt.toml | compression_throw2 | none | failed | signoff printed 0 lines for bench compression_throw2, not one |" in text


def test_throw2_missing_marker_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    path = tmp_path / "record.md"
    path.write_text("# Record\n")
    status = spdt_throw2.main([str(first[0]), str(first[1]), str(second[0]), str(second[1]), str(path)])
    assert status == 1
    assert path.read_text() == "# Record\n"
