import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.waveform import emf_for_dbm
from review import record, run, spdt_throw2
from measure.peaks import (FINGER_CURRENT, GROUND, OFF_SERIES, SPDT_DEVICES, extracted_name, off_series_current,
                          series_fingers, spdt_lowfreq as peaks_spdt)

ROOT = Path(__file__).parents[1]
FINGERS = ROOT / "tests" / "cases" / "spdt_series_fingers.spice"
FREQ = 10e6
PERIODS = 4
SETTLED = 300e-9
DRAWN_CLOSING = "Not a sign-off. Configured netlists; runs in x\n"
SCHEMATIC_CLOSING = "Not a sign-off. Schematic of mt_driver_spdt; runs in x\n"


def saved_names():
    deck = (ROOT / "review" / "spdt_lowfreq.sp").read_text().lower()
    lines = " ".join(re.findall(r"^(?:\.save|\+)(.*)$", deck, flags=re.MULTILINE))
    return re.findall(r"v\(([^)]+)\)", lines), re.findall(r"@m\.xdut\.xcore\.(\w+)\.", lines)


def synthetic_raw(stop=1e-6):
    # Every vector the deck saves, as ngspice writes them, at rest
    time = np.linspace(0, stop, round(stop * FREQ * 200) + 1)
    nodes, fingers = saved_names()
    vectors = {"time": time}
    vectors.update({f"v({node})": np.zeros_like(time) for node in nodes})
    vectors.update({FINGER_CURRENT.format(finger): np.zeros_like(time) for finger in fingers})
    vectors["v(rf_out1)"] = emf_for_dbm(7) / 2 * np.sin(2 * np.pi * FREQ * time)
    vectors["v(rf_out2)"] = 1e-3 * np.sin(2 * np.pi * FREQ * time)
    return vectors


def fingers():
    return series_fingers(FINGERS.read_text())


# DEVICES OF THE SPDT
def test_every_device_maps_to_saved_nodes():
    nodes, _ = saved_names()
    needed = {extracted_name(node) for terminals in SPDT_DEVICES.values() for node in terminals if node != GROUND}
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
    vectors["v(xdut.xcore.xshunt1_2_ga1)"] = np.full_like(time, 1.8)
    figures = peaks_spdt(vectors, FREQ, 7, PERIODS, SETTLED, True, fingers())
    assert figures["gate_channel_throw2_shunt1_a1_v"] == pytest.approx(1.8)
    assert figures["gate_channel_throw1_shunt1_a1_v"] == pytest.approx(0.0)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["isolation_out2_db"] == pytest.approx(20 * np.log10(emf_for_dbm(7) / 2 / 1e-3), abs=1e-3)
    assert figures["points"] == time.size
    assert set(figures) == set(run.SPDT_LOWFREQ.expected(1))


def test_both_off_gives_isolation_at_both_outputs():
    figures = peaks_spdt(synthetic_raw(), FREQ, 7, PERIODS, SETTLED, False, fingers())
    assert "gain_db" not in figures
    assert figures["isolation_out1_db"] == pytest.approx(0.0, abs=1e-4)
    assert set(figures) == set(run.SPDT_LOWFREQ.expected(0))


# FINGERS OF THE OFF SERIES DEVICE
def test_fingers_of_the_extracted_core():
    found = fingers()
    assert len(found) == 24
    assert "x240" not in found and "x0" not in found  # the gate resistor and a shunt finger
    assert found == saved_names()[1]


def test_fingers_must_join_rfi_and_rfa2():
    text = FINGERS.read_text().replace("X38 RFI xseries_2_g1 RFA2", "X38 RFI xseries_2_g1 RFB2")
    with pytest.raises(MeasureError, match="x38 on gate xseries_2_g1 in netlist is not between RFI and RFA2"):
        series_fingers(text)
    with pytest.raises(MeasureError, match="no finger"):
        series_fingers(".subckt mt_core_spdt RFI\n.ends\nX1 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8\n")


def test_current_is_the_sum_of_the_fingers():
    vectors = synthetic_raw()
    time = vectors["time"]
    found = fingers()
    for finger in found:
        vectors[FINGER_CURRENT.format(finger)] = 1.45e-3 / len(found) * np.abs(np.sin(2 * np.pi * FREQ * time))
    figures = peaks_spdt(vectors, FREQ, 7, PERIODS, SETTLED, True, found)
    assert figures[f"{OFF_SERIES}_id_peak_ma"] == pytest.approx(1.45, rel=1e-3)
    assert figures[f"{OFF_SERIES}_fingers"] == 24


@pytest.mark.parametrize("change, message", [("drop", "1 not saved (x24), 0 saved"), ("stray", "0 not saved (), 1 saved for no finger (x999)")])
def test_saved_fingers_must_be_the_netlists(change, message):
    vectors = synthetic_raw()
    if change == "drop":
        del vectors[FINGER_CURRENT.format("x24")]
    else:
        vectors[FINGER_CURRENT.format("x999")] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match=re.escape(message)):
        off_series_current(vectors, fingers())


def test_cli_needs_the_state_and_the_netlist(tmp_path):
    raw = tmp_path / "lowfreq.raw"
    rawfile.write(raw, synthetic_raw())
    common = [sys.executable, "-m", "measure.peaks", str(raw), "--switch", "spdt", "--freq", str(FREQ),
              "--pin-dbm", "7", "--periods", str(PERIODS), "--settled", str(SETTLED)]
    for extra in ([], ["--enable", "1.0"], ["--netlist", str(FINGERS)]):
        result = subprocess.run(common + extra, cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert "--enable 1 or 0 and --netlist" in result.stderr
    result = subprocess.run(common + ["--enable", "1.0", "--netlist", str(FINGERS)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert f"{OFF_SERIES}_id_peak_ma = 0" in result.stdout
    assert f"{OFF_SERIES}_fingers = 24" in result.stdout


# GENERATED BLOCK
BEGIN = record.marker("review/run.py", "spdt-lowfreq")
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
    with pytest.raises(record.RecordError, match=message):
        record.replace_generated(text, BEGIN, "| new |\n")


def test_missing_record_fails(tmp_path, capsys):
    assert record.finish("review.run", tmp_path / "record.md", [(BEGIN, "| new |\n")], []) == 1
    assert "no record" in capsys.readouterr().err


def test_extracted_cells_from_the_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("mt_well_bias.spice", "mt_core_spdt.spice", "mt_driver_spdt.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert record.extracted_cells(tmp_path) == ["mt_core_spdt", "mt_well_bias"]
    assert record.extracted_cells(tmp_path / "elsewhere") is None


# LOW-FREQUENCY TABLES
def done_case(case):
    case.figures = {name: 0.5 for name in case.expected}
    case.figures.update(points=2210.0, settle_drift_v=1e-4, gain_db=-0.7)
    case.figures[f"{OFF_SERIES}_id_peak_ma"] = 1.477
    case.figures[f"{OFF_SERIES}_fingers"] = 24
    case.log = DRAWN_CLOSING
    return case


def test_cases_cover_both_states_and_the_reference():
    cases = run.SPDT_LOWFREQ.cases()
    assert len(cases) == 30
    assert {case.configuration for case in cases} == {"review/spdt.toml"}
    assert {(case.params["pin"], case.params["enable"]) for case in cases} == {
        ("-10", 1), ("3", 1), ("3", 0), ("7", 1), ("7", 0),
    }


def test_tables_show_a_failed_run_and_the_off_series_device(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    cases = [done_case(case) for case in run.SPDT_LOWFREQ.cases()]
    broken = cases[4]
    broken.figures, broken.error = {}, "spdt_lowfreq tt: ngspice: Error: timestep too small"
    sections, found = run.lowfreq_tables(run.SPDT_LOWFREQ, cases)
    text = record.titled(sections)
    assert "| tt | 10 MHz | +7 dBm | both off | failed | spdt_lowfreq tt: ngspice: Error: timestep too small |" in text
    assert "| tt | 10 MHz | +7 dBm | throw 1 on | 2210 | 0.100 |" in text
    assert "| tt | 10 MHz | +7 dBm | throw 1 on | 1.477 | 24 | 0.500 | **0.500** |" in text
    assert "| 10 MHz | every rule | all three | none | -10 | tt, ff_cold, ff_hot | ff_cold, ff_hot | tt |" in text
    assert "### Throw 2 series device" in text
    assert found == [f"spdt_lowfreq {broken.tag}: spdt_lowfreq tt: ngspice: Error: timestep too small"]


def test_simulate_fails_a_schematic_cell_of_the_spdt(tmp_path, monkeypatch):
    case = run.SPDT_LOWFREQ.cases()[0]
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 0, SCHEMATIC_CLOSING, ""))
    run.simulate(case)
    assert case.error == "mt_driver_spdt ran from the schematic, not from the layout"


def test_simulate_fails_on_a_missing_current(tmp_path, monkeypatch):
    case = run.SPDT_LOWFREQ.cases()[1]
    log = tmp_path / run.RUNS / case.bench / case.tag / "spec" / case.bench / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = 0.5\n" for name in case.expected if name != f"{OFF_SERIES}_id_peak_ma"))
    monkeypatch.setattr(run, "ROOT", tmp_path)
    stdout = f"spdt_lowfreq tt: points=2210\n{DRAWN_CLOSING}"
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, stdout, ""))
    run.simulate(case)
    assert case.error == f"no figure {OFF_SERIES}_id_peak_ma"


# THROW 2 RECORD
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
    path.write_text(DOCUMENT.replace("run.py through make spdt-lowfreq", "spdt_throw2.py through make spdt-throw2"))
    status = spdt_throw2.main([str(first[0]), str(first[1]), str(second[0]), str(second[1]), str(path)])
    return status, path.read_text()


def test_throw2_record_sets_both_throws_side_by_side(tmp_path):
    note = "p-well pws_1 does not reach its 1 uA voltage by 20 dBm, so watch_forward_bias_dbm is the top level, not a crossing"
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0", notes=[note])
    status, text = throw2_main(tmp_path, first, second)
    assert status == 0
    assert ("| 1 | signoff/mikro_throw_spdt.toml | compression | tt | +12.40 | -0.520 | 0.1000 | pws_2 | +20.00 | +11.20 |"
            " 194690 |") in text
    assert "| 2 | review/spdt.toml | compression_throw2 | tt sel=1.0 | +12.40 | -0.520 | 0.1000 | pws_1 | not reached by +20 |" in text
    assert ("| throw1 | signoff/mikro_throw_spdt.toml | mt_core_spdt, mt_driver_spdt, mt_well_bias |"
            " mt_core_spdt, mt_driver_spdt, mt_well_bias | none | drawn cells as configured |") in text
    assert "| +20 | 0.100 | 0.100 |" in text
    assert "Written by hand." in text


def test_throw2_failed_run_is_a_row_and_fails(tmp_path):
    first = compression_run(tmp_path, "throw1", "compression", "tt")
    folder, log = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    log.write_text("compression_throw2 tt sel=1.0: the post of bench compression_throw2 exited with 1; see x/post.log\n"
                   + DRAWN_CLOSING)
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


@pytest.mark.parametrize("closing, message", [
    (SCHEMATIC_CLOSING, "mt_driver_spdt ran from the schematic, not from the layout"),
    ("", "signoff printed no closing line"),
])
def test_throw2_schematic_cell_or_no_closing_line_fails(tmp_path, closing, message):
    first = compression_run(tmp_path, "throw1", "compression", "tt", closing=closing)
    second = compression_run(tmp_path, "throw2", "compression_throw2", "tt sel=1.0")
    status, text = throw2_main(tmp_path, first, second)
    assert status == 1
    assert f"| {message} |" in text.split("### Compression")[0]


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
