import subprocess

import pytest

from review import run
from review.peaks import DEVICES


def lowfreq_figures(gain_db=-0.5, **peaks):
    figures = {f"gate_channel_{device}_v": 0.5 for device in DEVICES}
    figures.update({f"forward_bias_{device}_v": 0.1 for device in DEVICES})
    figures.update(peaks)
    figures.update(gain_db=gain_db, settle_drift_v=1e-5)
    return figures


def lowfreq_case(corner="tt", freq=10e6, power=7, enable=1, **figures):
    case = run.lowfreq_case(corner, freq, power, enable)
    case.figures = lowfreq_figures(**figures)
    return case


# FIGURES FROM A LOG
def test_parse_figures_skips_other_lines():
    text = "Note: run at tt\niso_db = 48.892\n  s11_db = -26.1\nNo. of Data Rows : 400\n"
    assert run.parse_figures(text) == {"iso_db": 48.892, "s11_db": -26.1}


@pytest.mark.parametrize("line, message", [("iso_db = 4o.1", "not a number"), ("iso_db = nan", "is nan")])
def test_parse_figures_refuses_a_garbled_value(line, message):
    with pytest.raises(run.RecordError, match=message):
        run.parse_figures(f"s11_db = -20\n{line}\n", "post.log")


def test_read_figures_needs_one_log(tmp_path):
    with pytest.raises(run.RecordError, match="found 0"):
        run.read_figures(tmp_path, "returns")
    for folder in ("tt_a", "tt_b"):
        (tmp_path / "spec" / "returns" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "returns" / folder / "post.log").write_text("iso_db = 40\n")
    with pytest.raises(run.RecordError, match="found 2"):
        run.read_figures(tmp_path, "returns")


def test_missing_figure_is_named():
    with pytest.raises(run.RecordError, match="no figure iso_3g_db"):
        run.check_figures({"iso_db": 40.0, "s11_db": -20.0, "iso_1g_db": 50.0}, run.RETURN_FIGURES)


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
    assert run.schematic_cells("Not a sign-off. Schematic of mt_driver, mt_well_bias; runs in x\n") == [
        "mt_driver", "mt_well_bias",
    ]
    assert run.schematic_cells("Not a sign-off. Extracted netlists; runs in x\n") == []
    assert run.schematic_cells("Not a sign-off. Configured netlists; runs in x\n") == []
    assert run.schematic_cells("returns tt: iso_db=48.9\n") is None


# SIMULATION
def simulated(tmp_path, monkeypatch, stdout):
    case = run.returns_cases()[0]
    log = tmp_path / run.RUNS / case.bench / case.tag / "spec" / case.bench / case.corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("iso_db = 48.9\niso_1g_db = 55.2\niso_3g_db = 48.9\ns11_db = -26.1\n")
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
        ("mt_core", "mt_core ran from its schematic, not from its layout"),
        ("mt_well_bias", "mt_well_bias ran from its schematic, not from its layout"),
        ("mt_driver, mt_well_bias, mt_core", "mt_core, mt_driver and mt_well_bias ran from their schematics, not from their layouts"),
    ],
)
def test_simulate_fails_a_schematic_cell(tmp_path, monkeypatch, schematic, error):
    case = simulated(tmp_path, monkeypatch, f"returns tt: iso_db=48.9\nNot a sign-off. Schematic of {schematic}; runs in x\n")
    assert case.error == error
    assert case.figures == {}


def test_simulate_fails_without_a_closing_line(tmp_path, monkeypatch):
    case = simulated(tmp_path, monkeypatch, "returns tt: iso_db=48.9\n")
    assert case.error == "signoff printed no closing line"
    assert case.figures == {}


# SHARED RETURN
def test_return_estimate():
    assert run.return_estimate_db(1.0, 0.0) == pytest.approx(33.979, abs=1e-3)
    # 40 pH is 0.754 ohm at 3 GHz
    assert run.return_estimate_db(0.0, 40e-12) == pytest.approx(36.432, abs=1e-3)


def test_returns_record_names_misses_and_failures():
    cases = run.returns_cases()
    for case in cases:
        case.figures = {"iso_db": 50.0, "iso_1g_db": 55.0, "iso_3g_db": 50.0, "s11_db": -25.0}
    cases[2].figures["iso_db"] = 34.2
    cases[-1].error = "returns tt: ngspice: Error: singular matrix"
    record = run.returns_record(cases)

    assert record.splitlines()[0].startswith("Generated by review/run.py through `make returns`")
    assert record.count("**missed**") == 1
    assert "- shared, 1 ohm, 0 pH, 34.20 dB" in record
    assert "## Failed runs" in record
    assert "apart=1, l_ret=1e-10, r_ret=1: returns tt: ngspice: Error: singular matrix" in record
    assert str(run.ROOT) not in record


# LARGE SIGNAL
def test_gain_drop_is_positive_for_compression():
    assert run.gain_drop_db(-0.5, -1.7) == pytest.approx(1.2)
    assert run.gain_drop_db(-1.7, -0.5) == pytest.approx(-1.2)


def test_gain_drops_pair_each_case_with_its_reference():
    reference_10 = lowfreq_case(freq=10e6, power=-10, gain_db=-0.5)
    reference_100 = lowfreq_case(freq=100e6, power=-10, gain_db=-0.9)
    loud_10 = lowfreq_case(freq=10e6, power=7, gain_db=-1.0)
    loud_100 = lowfreq_case(freq=100e6, power=7, gain_db=-1.0)
    off = lowfreq_case(freq=10e6, power=7, enable=0, gain_db=-80)
    drops = run.gain_drops([reference_10, loud_10, reference_100, loud_100, off])
    assert drops == {loud_10.tag: pytest.approx(0.5), loud_100.tag: pytest.approx(0.1)}


def test_gain_drop_without_its_reference():
    reference = lowfreq_case(power=-10)
    reference.error = "no result"
    assert run.gain_drops([reference, lowfreq_case(power=7)]) == {}


@pytest.mark.parametrize("first, second", [(2.2, 1.9), (1.9, 2.2)])
def test_stress_picks_the_worst_device(first, second):
    case = lowfreq_case(
        gate_channel_series_m1_v=first, gate_channel_term_m1_v=second,
        forward_bias_shunt1_a2_v=second / 5, forward_bias_shunt2_b1_v=first / 5,
    )
    (gate_device, gate_v), (forward_device, forward_v) = run.stress(case)
    assert gate_v == max(first, second)
    assert gate_device == ("series_m1" if first > second else "term_m1")
    assert forward_v == pytest.approx(max(first, second) / 5)
    assert forward_device == ("shunt2_b1" if first > second else "shunt1_a2")


def test_where_text_groups_corners():
    cases = [lowfreq_case(corner, freq, power) for corner in ("tt", "ff_cold") for freq in run.LOWFREQ_FREQS
             for power in run.LOWFREQ_POWERS]
    cases += [lowfreq_case("ff_hot", 10e6, 7), lowfreq_case("ff_hot", 100e6, 7)]
    assert run.where_text(cases) == (
        "at tt and ff_cold at both frequencies and powers and at ff_hot for +7 dBm at both frequencies"
    )
    assert run.where_text([lowfreq_case("tt", 10e6, 3), lowfreq_case("tt", 10e6, 7)]) == (
        "at tt for 10 MHz at +3 and +7 dBm"
    )


def test_lowfreq_record_flags_and_fails():
    cases = run.lowfreq_cases()
    for case in cases:
        case.figures = lowfreq_figures()
    loud = next(case for case in cases if case.corner == "ff_cold" and case.params["pin"] == "7"
                and case.params["enable"] == 1)
    loud.figures["gate_channel_series_m1_v"] = 2.66
    loud.figures["gain_db"] = -1.6
    broken = next(case for case in cases if case.corner == "ff_hot" and case.params["enable"] == 0)
    broken.error = "lowfreq ff_hot: the post of bench lowfreq exited with 1"
    record = run.lowfreq_record(cases)

    assert record.splitlines()[0].startswith("Generated by review/run.py through `make lowfreq`")
    assert "| ff_cold | 10 MHz | +7 dBm | on | series M1 | **2.660** |" in record
    assert "| **1.10** |" in record
    assert "gate-channel voltage exceeds 1.8 V at ff_cold for 10 MHz at +7 dBm" in record
    assert "The gain drops by more than 1 dB at ff_cold for 10 MHz at +7 dBm." in record
    assert "| ff_hot | 10 MHz | +3 dBm | off | failed |" in record
    assert "exited with 1" in record.split("## Failed runs")[1]


# COMMAND LINE
def test_main_writes_the_record_and_fails_on_a_missing_run(tmp_path, monkeypatch):
    def simulate(case):
        case.figures = {"iso_db": 50.0, "iso_1g_db": 55.0, "iso_3g_db": 50.0, "s11_db": -25.0}
        if case.params["r_ret"] == "0.5":
            case.figures = {}
            case.error = "no figure iso_db"
        return case

    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "simulate", simulate)
    (tmp_path / "doc").mkdir()
    assert run.main(["returns"]) == 1
    record = (tmp_path / "doc" / "review_returns.md").read_text()
    assert record.count("no figure iso_db") == 12


def test_main_refuses_more_than_three_jobs():
    with pytest.raises(SystemExit):
        run.main(["returns", "-j", "4"])
