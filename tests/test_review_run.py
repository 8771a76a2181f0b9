import subprocess

import pytest

from review import record, run
from measure.peaks import DEVICES

DRAWN_CLOSING = "Not a sign-off. Configured netlists; runs in x\n"


def lowfreq_figures(gain_db=-0.5, **peaks):
    figures = {f"gate_channel_{device}_v": 0.5 for device in DEVICES}
    figures.update({f"forward_bias_{device}_v": 0.1 for device in DEVICES})
    figures.update(gain_db=gain_db, settle_drift_v=1e-5, points=2210)
    figures.update(peaks)
    return figures


def lowfreq_cases():
    cases = run.LOWFREQ.cases()
    for case in cases:
        case.figures = lowfreq_figures()
        case.log = DRAWN_CLOSING
    return cases


def find(cases, corner, freq, power, enable):
    return next(case for case in cases if case.corner == corner and case.value("freq") == freq
                and case.value("pin") == power and int(case.params["enable"]) == enable)


def rendered(sections):
    return record.titled(sections)


# FIGURES FROM A LOG
def test_parse_figures_skips_other_lines():
    text = "Note: run at tt\niso_db = 48.892\n  s11_db = -26.1\nNo. of Data Rows : 400\n"
    assert record.parse_figures(text) == {"iso_db": 48.892, "s11_db": -26.1}


@pytest.mark.parametrize("line, message", [("iso_db = 4o.1", "not a number"), ("iso_db = nan", "is nan")])
def test_parse_figures_refuses_a_garbled_value(line, message):
    with pytest.raises(record.RecordError, match=message):
        record.parse_figures(f"s11_db = -20\n{line}\n", "post.log")


def test_results_of_each_printed_run(tmp_path):
    log = ("twotone tt pin=-16.0: pin_dbm=-16\ntwotone tt pin=-12.0: ngspice: Error: timestep too small; see x/run.log\n"
           "twotone tt pin=-8.0: pin_dbm=-8\ntwotone tt pin=-4.0: pin_dbm=-4\nrow iip3, met: 39 dBm\n")
    folder = tmp_path / "spec" / "twotone"
    for where, figures in (("tt_pin_-16.0", "pin_dbm = -16\n"), ("tt_pin_-4.0", "pin_dbm = -4\nfund_dbm = x\n")):
        (folder / where).mkdir(parents=True)
        (folder / where / "post.log").write_text(figures)
    results = record.Run("twotone", "review/iip3.toml", tmp_path, log).results("twotone", ["pin_dbm"])
    assert results["tt pin=-16.0"] == ({"pin_dbm": -16.0}, "")
    assert results["tt pin=-12.0"] == ({}, "ngspice: Error: timestep too small")
    assert results["tt pin=-8.0"] == ({}, "the run left no measurement log")
    assert results["tt pin=-4.0"][1].endswith("fund_dbm is not a number: x")
    assert len(results) == 4


def test_missing_figure_is_named():
    with pytest.raises(record.RecordError, match="no figure iso_3g_db"):
        record.check_figures({"iso_db": 40.0, "s11_db": -20.0, "iso_1g_db": 50.0}, run.RETURN_FIGURES)


def test_failure_text_drops_the_folder():
    result = subprocess.CompletedProcess(
        [], 1,
        stdout=f"lowfreq tt freq=1e7: ngspice: Error: TSTEP is invalid; see {run.ROOT}/build/review/x/run.log\nNot a sign-off.\n",
        stderr="",
    )
    assert run.failure_text(result) == "lowfreq tt freq=1e7: ngspice: Error: TSTEP is invalid"
    silent = subprocess.CompletedProcess([], 2, stdout="", stderr="")
    assert run.failure_text(silent) == "signoff exited with 2 and printed nothing"


def test_schematic_cells_from_the_closing_line():
    assert record.schematic_cells("Not a sign-off. Schematic of mt_driver, mt_well_bias; runs in x\n") == [
        "mt_driver", "mt_well_bias",
    ]
    assert record.schematic_cells("Not a sign-off. Extracted netlists; runs in x\n") == []
    assert record.schematic_cells(DRAWN_CLOSING) == []
    assert record.schematic_cells("returns tt: iso_db=48.9\n") is None


def test_review_configurations_draw_every_cell():
    assert record.layout_cells(record.ROOT / run.REVIEW) == ("mt_core", "mt_driver", "mt_well_bias")
    assert record.layout_cells(record.ROOT / run.SPDT) == ("mt_core_spdt", "mt_driver_spdt", "mt_well_bias")


# SIMULATION
def simulated(tmp_path, monkeypatch, stdout, figures="iso_db = 48.9\niso_1g_db = 55.2\niso_3g_db = 48.9\ns11_db = -26.1\n",
              case=None):
    case = case or run.returns_cases()[0]
    log = tmp_path / run.RUNS / case.bench / case.tag / "spec" / case.bench / case.corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(figures)
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, stdout, ""))
    return run.simulate(case)


@pytest.mark.parametrize("closing", ["Configured netlists", "Extracted netlists"])
def test_simulate_reads_a_run_on_the_layout(tmp_path, monkeypatch, closing):
    case = simulated(tmp_path, monkeypatch, f"returns tt: iso_db=48.9\nNot a sign-off. {closing}; runs in x\n")
    assert case.error == ""
    assert case.figures == {"iso_db": 48.9, "iso_1g_db": 55.2, "iso_3g_db": 48.9, "s11_db": -26.1}


@pytest.mark.parametrize(
    "schematic, error",
    [
        ("mt_core", "mt_core ran from the schematic, not from the layout"),
        ("mt_well_bias", "mt_well_bias ran from the schematic, not from the layout"),
        ("mt_driver", "mt_driver ran from the schematic, not from the layout"),
        ("mt_driver, mt_well_bias, mt_core", "mt_core, mt_driver, mt_well_bias ran from the schematic, not from the layout"),
    ],
)
def test_simulate_fails_a_schematic_cell(tmp_path, monkeypatch, schematic, error):
    case = simulated(tmp_path, monkeypatch, f"returns tt: iso_db=48.9\nNot a sign-off. Schematic of {schematic}; runs in x\n")
    assert case.error == error
    assert case.figures == {}


def test_simulate_fails_without_a_closing_line(tmp_path, monkeypatch):
    case = simulated(tmp_path, monkeypatch, "returns tt: iso_db=48.9\n")
    assert case.error == "signoff printed no closing line"


def test_simulate_fails_without_its_line(tmp_path, monkeypatch):
    case = simulated(tmp_path, monkeypatch, DRAWN_CLOSING)
    assert case.error == "signoff printed 0 lines for bench returns, not one"


def test_simulate_fails_without_the_settle_drift(tmp_path, monkeypatch):
    figures = lowfreq_figures()
    del figures["settle_drift_v"]
    case = simulated(tmp_path, monkeypatch, f"lowfreq tt: gain_db=-0.5\n{DRAWN_CLOSING}",
                     "".join(f"{name} = {value}\n" for name, value in figures.items()), run.LOWFREQ.cases()[1])
    assert case.error == "no figure settle_drift_v"


# NETLISTS TABLE
def test_netlists_table_shows_a_schematic_run_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    cases = lowfreq_cases()
    cases[3].log = "Not a sign-off. Schematic of mt_driver; runs in x\n"
    cases[4].log = ""
    title, lines = run.netlists_section(cases)
    text = "\n".join(lines)
    assert title == "Netlists"
    assert "| 28 of 30 | review/review.toml | mt_core, mt_driver, mt_well_bias | not known | none | drawn cells as configured |" in text
    assert "| 1 of 30 | review/review.toml | mt_core, mt_driver, mt_well_bias | not known | mt_driver | mt_driver ran from the schematic, not from the layout |" in text
    assert "| 1 of 30 | review/review.toml | mt_core, mt_driver, mt_well_bias | not known | not known | signoff printed no closing line |" in text


# SHARED RETURN
def test_return_estimate():
    assert run.return_estimate_db(1.0, 0.0) == pytest.approx(33.979, abs=1e-3)
    # 40 pH is 0.754 ohm at 3 GHz
    assert run.return_estimate_db(0.0, 40e-12) == pytest.approx(36.432, abs=1e-3)


def test_returns_tables_mark_misses_and_failures():
    cases = run.returns_cases()
    for case in cases:
        case.figures = {"iso_db": 50.0, "iso_1g_db": 55.0, "iso_3g_db": 50.0, "s11_db": -25.0}
        case.log = DRAWN_CLOSING
    cases[2].figures["iso_db"] = 34.2
    cases[-1].error = "returns tt: ngspice: Error: singular matrix"
    sections, found = run.returns_tables(cases)
    text = rendered(sections)
    assert "| shared | 1 | 0 | 34.20 | 55.00 | 50.00 | 34.0 | -25.00 | **missed** |" in text
    assert "| apart | 1 | 100 | failed | returns tt: ngspice: Error: singular matrix |  |  |  |  |" in text
    assert found == ["returns tt_apart_1_l_ret_1e-10_r_ret_1: returns tt: ngspice: Error: singular matrix"]


# LARGE SIGNAL
def test_gain_drops_pair_each_case_with_its_reference():
    cases = lowfreq_cases()
    find(cases, "tt", 10e6, -10, 1).figures["gain_db"] = -0.5
    find(cases, "tt", 10e6, 7, 1).figures["gain_db"] = -1.0
    find(cases, "tt", 100e6, -10, 1).figures["gain_db"] = -0.9
    drops = run.gain_drops(cases)
    assert drops[find(cases, "tt", 10e6, 7, 1).tag] == pytest.approx(0.5)
    assert drops[find(cases, "tt", 100e6, 7, 1).tag] == pytest.approx(-0.4)
    assert find(cases, "tt", 10e6, 7, 0).tag not in drops
    assert find(cases, "tt", 10e6, -10, 1).tag not in drops


def test_gain_drop_without_its_reference():
    cases = lowfreq_cases()
    find(cases, "tt", 10e6, -10, 1).error = "no result"
    assert find(cases, "tt", 10e6, 7, 1).tag not in run.gain_drops(cases)


@pytest.mark.parametrize("first, second", [(2.2, 1.9), (1.9, 2.2)])
def test_stress_picks_the_worst_device(first, second):
    case = lowfreq_cases()[0]
    case.figures.update(gate_channel_series_m1_v=first, gate_channel_term_m1_v=second,
                        forward_bias_shunt1_a2_v=second / 5, forward_bias_shunt2_b1_v=first / 5)
    (gate_device, gate_v), (forward_device, forward_v) = run.stress(case, DEVICES)
    assert gate_v == max(first, second)
    assert gate_device == ("series_m1" if first > second else "term_m1")
    assert forward_v == pytest.approx(max(first, second) / 5)
    assert forward_device == ("shunt2_b1" if first > second else "shunt1_a2")


def test_lowfreq_tables_flag_and_fail():
    cases = lowfreq_cases()
    loud = find(cases, "ff_cold", 10e6, 7, 1)
    loud.figures.update(gate_channel_series_m1_v=2.66, gain_db=-1.6, settle_drift_v=3.1e-4)
    broken = find(cases, "ff_hot", 10e6, 3, 0)
    broken.figures, broken.error = {}, "lowfreq ff_hot: the post of bench lowfreq exited with 1"
    sections, found = run.lowfreq_tables(run.LOWFREQ, cases)
    text = rendered(sections)
    assert "| ff_cold | 10 MHz | +7 dBm | on | series M1 | **2.660** | term M1 | 0.100 | **1.10** | -1.60 |  |" in text
    assert "| ff_cold | 10 MHz | +7 dBm | on | 2210 | 0.310 |" in text
    assert "| ff_hot | 10 MHz | +3 dBm | off | failed | lowfreq ff_hot: the post of bench lowfreq exited with 1 |" in text
    assert "| ff_hot | 10 MHz | +3 dBm | off |" + " failed |" * len(DEVICES) in text
    assert found == [f"lowfreq {broken.tag}: lowfreq ff_hot: the post of bench lowfreq exited with 1"]


def test_ratings_show_the_first_miss_and_the_corners_covered():
    cases = lowfreq_cases()
    find(cases, "ff_cold", 10e6, 7, 1).figures["gate_channel_series_m1_v"] = 2.66
    find(cases, "tt", 10e6, 7, 0).figures["forward_bias_series_m1_v"] = 0.45
    broken = find(cases, "ff_hot", 100e6, 3, 1)
    broken.figures, broken.error = {}, "no figure points"
    lines = run.ratings_table(run.LOWFREQ, cases, run.gain_drops(cases))
    assert "| 10 MHz | gate-channel | 1.8 V | +3 | +7 | ff_cold | tt, ff_cold, ff_hot | none |" in lines
    assert "| 10 MHz | junction forward bias | 0.4 V | +3 | +7 | tt | tt, ff_cold, ff_hot | none |" in lines
    assert "| 10 MHz | every rule | all three | +3 | +7 | tt, ff_cold | tt, ff_cold, ff_hot | none |" in lines
    assert "| 100 MHz | gain drop | 1 dB | +7 | none |  | tt, ff_cold | ff_hot |" in lines


def test_rating_is_none_when_the_lowest_power_misses():
    cases = lowfreq_cases()
    find(cases, "tt", 10e6, -10, 1).figures["gate_channel_series_m1_v"] = 1.9
    lines = run.ratings_table(run.LOWFREQ, cases, run.gain_drops(cases))
    assert "| 10 MHz | gate-channel | 1.8 V | none | -10 | tt | tt, ff_cold, ff_hot | none |" in lines


# COMMAND LINE
DOCUMENT = "# Record\n\nWritten by hand.\n\n{begin}\nold tables\n" + record.END_MARKER + "\n\nMore by hand.\n"


def test_main_writes_the_tables_and_fails_on_a_missing_run(tmp_path, monkeypatch):
    def simulate(case):
        case.figures = {"iso_db": 50.0, "iso_1g_db": 55.0, "iso_3g_db": 50.0, "s11_db": -25.0}
        case.log = DRAWN_CLOSING
        if case.params["r_ret"] == "0.5":
            case.figures, case.error = {}, "no figure iso_db"
        return case

    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "simulate", simulate)
    (tmp_path / "doc").mkdir()
    path = tmp_path / "doc" / "review_returns.md"
    path.write_text(DOCUMENT.format(begin=record.marker("review/run.py", "returns")))
    assert run.main(["returns"]) == 1
    text = path.read_text()
    assert text.count("| failed | no figure iso_db |") == 6
    assert text.startswith("# Record\n\nWritten by hand.\n") and text.endswith("\n\nMore by hand.\n")
    assert "old tables" not in text


def test_main_fails_without_markers(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    def simulate(case):
        case.figures, case.log = lowfreq_figures(), DRAWN_CLOSING
        return case

    monkeypatch.setattr(run, "simulate", simulate)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "review_lowfreq.md").write_text("# Record\n")
    assert run.main(["lowfreq", "-j", "1"]) == 1
    assert (tmp_path / "doc" / "review_lowfreq.md").read_text() == "# Record\n"


def test_main_refuses_more_than_three_jobs():
    with pytest.raises(SystemExit):
        run.main(["returns", "-j", "4"])
