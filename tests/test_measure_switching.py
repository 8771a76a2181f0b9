import math

import numpy as np
import pytest

from measure import rawfile
from measure.report import MeasureError
from measure.switching import edges, enable_edges, spdt_switching, switching
from tests.casefiles import run_module

FREQ = 1e9
VDD = 1.8
VEMF = 1.0
ON = 0.45
SETTLED = 20e-9

RISE = 100.5e-9
FALL = 250.5e-9
ON_DELAY, ON_RAMP = 5e-9, 10e-9
OFF_DELAY, OFF_RAMP = 2e-9, 4e-9


def uneven_time(stop, step=30e-12, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def enable(time, rise=RISE, fall=FALL):
    # 1 ns ramps, so the 50% points sit at rise and fall.
    return VDD * np.clip(np.minimum(time - rise + 0.5e-9, fall + 0.5e-9 - time) / 1e-9, 0, 1)


def raised_cosine(time, start, length):
    u = np.clip((time - start) / length, 0, 1)
    return 0.5 * (1 - np.cos(np.pi * u))


def switch_output(time, before=0.004, after=0.002, rise=RISE, fall=FALL):
    amplitude = (
        before
        + (ON - before) * raised_cosine(time, rise + ON_DELAY, ON_RAMP)
        - (ON - after) * raised_cosine(time, fall + OFF_DELAY, OFF_RAMP)
    )
    omega = 2 * np.pi * FREQ
    return 0.05 + amplitude * np.sin(omega * time + 1.0) + 0.2 * amplitude * np.cos(2 * omega * time)


def expected_on_ns(floor=0.004):
    share = (0.9 * ON - floor) / (ON - floor)
    return (ON_DELAY + ON_RAMP * math.acos(1 - 2 * share) / math.pi) * 1e9


def expected_off_ns(floor=0.002):
    share = (0.1 * ON - floor) / (ON - floor)
    return (OFF_DELAY + OFF_RAMP * math.acos(2 * share - 1) / math.pi) * 1e9


def isolation_db(amplitude):
    return -20 * math.log10(2 * amplitude / VEMF)


TIME = uneven_time(400e-9)


# EDGES
def test_edges_at_half_swing():
    rise, fall = enable_edges(TIME, 0.1 + enable(TIME))
    assert rise == pytest.approx(RISE, abs=1e-12)
    assert fall == pytest.approx(FALL, abs=1e-12)


def test_ripple_is_not_an_edge():
    en = enable(TIME) + 0.02 * np.sin(2 * np.pi * 3e8 * TIME)
    rise, fall = enable_edges(TIME, en)
    assert rise == pytest.approx(RISE, abs=0.05e-9)
    assert fall == pytest.approx(FALL, abs=0.05e-9)


def test_edges_must_be_one_rise_then_one_fall():
    with pytest.raises(MeasureError, match="no edge"):
        enable_edges(TIME, np.full(TIME.size, VDD))
    with pytest.raises(MeasureError, match="found: fall"):
        enable_edges(TIME, VDD - enable(TIME))
    with pytest.raises(MeasureError, match="found: rise"):
        enable_edges(TIME, np.where(TIME > RISE, VDD, 0.0))
    with pytest.raises(MeasureError, match="rise once and then fall once"):
        enable_edges(TIME, enable(TIME, 50e-9, 100e-9) + enable(TIME, 200e-9, 300e-9))


# FIGURES
def test_times_and_states():
    figures = switching(TIME, enable(TIME), switch_output(TIME), FREQ, VEMF, SETTLED)
    # The one-period window shifts a crossing by at most a period / (4 pi), 0.08 ns.
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(), abs=0.1)
    assert figures["on_loss_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-3)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.004), abs=0.01)


@pytest.mark.parametrize("before, after", [(0.004, 0.001), (0.001, 0.004)])
def test_isolation_takes_the_leakier_off_stretch(before, after):
    figures = switching(TIME, enable(TIME), switch_output(TIME, before, after), FREQ, VEMF, SETTLED)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.004), abs=0.01)
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(before), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(after), abs=0.1)


def test_short_lead_in_is_not_an_off_stretch():
    rise, fall = 10.5e-9, 200.5e-9
    out = switch_output(TIME, before=0.1, after=0.002, rise=rise, fall=fall)
    figures = switching(TIME, enable(TIME, rise, fall), out, FREQ, VEMF, SETTLED)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.002), abs=0.01)


# REFUSALS
def test_output_that_never_turns_off():
    out = 0.45 * np.sin(2 * np.pi * FREQ * TIME) * (TIME > 105e-9)
    with pytest.raises(MeasureError, match="does not fall to 10%"):
        switching(TIME, enable(TIME), out, FREQ, VEMF, SETTLED)


def test_output_already_on_before_enable():
    out = 0.45 * np.sin(2 * np.pi * FREQ * TIME) * (TIME < 260e-9)
    with pytest.raises(MeasureError, match="already at 90%"):
        switching(TIME, enable(TIME), out, FREQ, VEMF, SETTLED)


def test_on_time_shorter_than_settled_stretch():
    with pytest.raises(MeasureError, match="too short"):
        switching(TIME, enable(TIME), switch_output(TIME), FREQ, VEMF, 160e-9)


# COMMAND LINE
def run(raw, *options):
    return run_module("measure.switching", raw, *options)


def test_cli(tmp_path):
    raw = tmp_path / "switching.raw"
    rawfile.write(raw, {"time": TIME, "v(en)": enable(TIME), "v(rf_out)": switch_output(TIME)})
    options = ["--en", "v(en)", "--out", "v(rf_out)", "--freq", "1e9", "--vemf", str(VEMF), "--settled", str(SETTLED)]
    result = run(raw, *options)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["t_on_ns", "t_off_ns", "on_loss_db", "off_isolation_db"]
    assert figures["t_on_ns"] == pytest.approx(expected_on_ns(), abs=0.1)
    assert figures["t_off_ns"] == pytest.approx(expected_off_ns(), abs=0.1)

    flat = tmp_path / "flat.raw"
    rawfile.write(flat, {"time": TIME, "v(en)": np.zeros_like(TIME), "v(rf_out)": switch_output(TIME)})
    result = run(flat, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "EN has no edge" in result.stderr


# SPDT
# EN rises, SEL rises, SEL falls, EN falls; the 50% points sit at these times.
SPDT_EDGES = (100.5e-9, 250.5e-9, 400.5e-9, 550.5e-9)
SPDT_TIME = uneven_time(700e-9, seed=5)

# Envelope of each output in states 1 to 5, and the delay and length of its ramp after each edge.
LEVELS_1 = (0.004, 0.45, 0.003, 0.35, 0.002)
LEVELS_2 = (0.005, 0.0025, 0.40, 0.0035, 0.0015)
RAMPS_1 = ((5e-9, 10e-9), (2e-9, 4e-9), (7e-9, 6e-9), (3e-9, 8e-9))
RAMPS_2 = ((1e-9, 2e-9), (4e-9, 12e-9), (2.5e-9, 5e-9), (1e-9, 2e-9))

# Where each series gate passes 0.3 V, as (edge, delay, rising)
GATE_1 = ((0, 2e-9, True), (1, 1e-9, False), (2, 7e-9, True), (3, 1e-9, False))
GATE_2 = ((1, 4e-9, True), (2, 2e-9, False))


def stepped_output(time, levels, ramps):
    amplitude = np.full_like(time, levels[0])
    for edge, before, after, (delay, length) in zip(SPDT_EDGES, levels, levels[1:], ramps):
        amplitude += (after - before) * raised_cosine(time, edge + delay, length)
    omega = 2 * np.pi * FREQ
    return 0.05 + amplitude * np.sin(omega * time + 1.0) + 0.2 * amplitude * np.cos(2 * omega * time)


def gate(time, passes):
    # 1.8 V ramps over 1 ns, each through 0.3 V at its given time
    value = np.zeros_like(time)
    for edge, delay, rising in passes:
        lead = 0.3 / VDD if rising else 1 - 0.3 / VDD
        ramp = VDD * np.clip((time - SPDT_EDGES[edge] - delay) / 1e-9 + lead, 0, 1)
        value += ramp if rising else -ramp
    return value


def spdt_run(levels_1=LEVELS_1, levels_2=LEVELS_2, gate_1=GATE_1, gate_2=GATE_2, sel=None):
    time = SPDT_TIME
    if sel is None:
        sel = enable(time, SPDT_EDGES[1], SPDT_EDGES[2])
    return {
        "time": time,
        "en": enable(time, SPDT_EDGES[0], SPDT_EDGES[3]),
        "sel": sel,
        "outputs": (stepped_output(time, levels_1, RAMPS_1), stepped_output(time, levels_2, RAMPS_2)),
        "gates": (gate(time, gate_1), gate(time, gate_2)),
    }


def spdt_figures(run, settled=SETTLED, **options):
    return spdt_switching(**run, freq=FREQ, vemf=VEMF, settled=settled, **options)


def settling_ns(ramp, before, after, target):
    delay, length = ramp
    share = (target - before) / (after - before)
    return (delay + length * math.acos(1 - 2 * share) / math.pi) * 1e9


def test_spdt_control_edges():
    run = spdt_run()
    assert [kind for kind, _ in edges(run["time"], run["sel"], "SEL")] == ["rise", "fall"]
    moments = [moment for _, moment in edges(run["time"], run["en"])]
    assert moments == pytest.approx([SPDT_EDGES[0], SPDT_EDGES[3]], abs=1e-12)


def test_spdt_times_per_edge():
    figures = spdt_figures(spdt_run())
    expected = {
        "t_en_on_ns": settling_ns(RAMPS_1[0], 0.004, 0.45, 0.9 * 0.45),
        "t_en_off_ns": settling_ns(RAMPS_1[3], 0.35, 0.002, 0.1 * 0.35),
        "t_sel_rise_on_ns": settling_ns(RAMPS_2[1], 0.0025, 0.40, 0.9 * 0.40),
        "t_sel_rise_off_ns": settling_ns(RAMPS_1[1], 0.45, 0.003, 0.1 * 0.45),
        "t_sel_fall_on_ns": settling_ns(RAMPS_1[2], 0.003, 0.35, 0.9 * 0.35),
        "t_sel_fall_off_ns": settling_ns(RAMPS_2[2], 0.40, 0.0035, 0.1 * 0.40),
    }
    assert list(figures)[:6] == list(expected)
    # The one-period window shifts a crossing by up to a period / (4 pi), and the second
    # harmonic on the ramp by a period / (10 pi) more.
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.12), name
    assert figures["t_sel_on_ns"] == pytest.approx(expected["t_sel_rise_on_ns"], abs=0.12)
    assert figures["t_sel_off_ns"] == pytest.approx(expected["t_sel_fall_off_ns"], abs=0.12)


def test_spdt_break_before_make():
    figures = spdt_figures(spdt_run())
    assert figures["bbm_sel_rise_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["bbm_sel_fall_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["break_before_make_ns"] == pytest.approx(3.0, abs=1e-3)

    # a 0.9 V level is passed 1/3 ns later on the rise and 1/3 ns earlier on the fall
    figures = spdt_figures(spdt_run(), gate_level=0.9)
    assert figures["bbm_sel_rise_ns"] == pytest.approx(3.0 + 2 / 3, abs=1e-3)


def test_spdt_break_before_make_takes_the_shorter_edge():
    gate_1 = ((0, 2e-9, True), (1, 1e-9, False), (2, 3e-9, True), (3, 1e-9, False))
    figures = spdt_figures(spdt_run(gate_1=gate_1))
    assert figures["bbm_sel_fall_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["break_before_make_ns"] == pytest.approx(1.0, abs=1e-3)


def test_spdt_overlap_is_negative():
    gate_1 = ((0, 2e-9, True), (1, 2.5e-9, False), (2, 7e-9, True), (3, 1e-9, False))
    gate_2 = ((1, 0.5e-9, True), (2, 2e-9, False))
    figures = spdt_figures(spdt_run(gate_1=gate_1, gate_2=gate_2))
    assert figures["bbm_sel_rise_ns"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["break_before_make_ns"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize(
    "levels_1, levels_2, worst",
    [
        (LEVELS_1, LEVELS_2, 0.35),
        ((0.004, 0.25, 0.003, 0.35, 0.002), LEVELS_2, 0.25),
        (LEVELS_1, (0.005, 0.0025, 0.30, 0.0035, 0.0015), 0.30),
    ],
)
def test_spdt_on_loss_takes_the_worst_on_state(levels_1, levels_2, worst):
    figures = spdt_figures(spdt_run(levels_1, levels_2))
    assert figures["on_loss_db"] == pytest.approx(-20 * math.log10(2 * worst / VEMF), abs=1e-3)


@pytest.mark.parametrize(
    "levels_1, levels_2, worst",
    [
        (LEVELS_1, LEVELS_2, 0.005),
        ((0.004, 0.45, 0.008, 0.35, 0.002), LEVELS_2, 0.008),
        (LEVELS_1, (0.005, 0.0025, 0.40, 0.009, 0.0015), 0.009),
        ((0.004, 0.45, 0.003, 0.35, 0.007), (0.001, 0.0025, 0.40, 0.0035, 0.0015), 0.007),
    ],
)
def test_spdt_isolation_takes_the_leakiest_off_state(levels_1, levels_2, worst):
    figures = spdt_figures(spdt_run(levels_1, levels_2))
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(worst), abs=0.01)


def test_spdt_short_lead_in_is_not_an_off_stretch():
    levels_2 = (0.1, 0.0025, 0.40, 0.0035, 0.0015)
    figures = spdt_figures(spdt_run(levels_2=levels_2), settled=SETTLED)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.1), abs=0.01)
    figures = spdt_figures(spdt_run(levels_2=levels_2), settled=120e-9)
    assert figures["off_isolation_db"] == pytest.approx(isolation_db(0.0035), abs=0.01)


# SPDT REFUSALS
@pytest.mark.parametrize(
    "sel, found",
    [
        ((50.5e-9, 400.5e-9), "found SEL rise at 5.05e-08 s, EN rise"),
        ((250.5e-9, 600.5e-9), "EN fall at 5.505e-07 s, SEL fall"),
        ((250.5e-9, 800e-9), "found EN rise at 1.005e-07 s, SEL rise at 2.505e-07 s, EN fall"),
    ],
)
def test_spdt_edges_out_of_order(sel, found):
    run = spdt_run(sel=enable(SPDT_TIME, *sel))
    with pytest.raises(MeasureError, match="control edges must come as EN rise, SEL rise, SEL fall, EN fall") as error:
        spdt_figures(run)
    assert found in str(error.value)


def test_spdt_select_without_edges():
    with pytest.raises(MeasureError, match="SEL has no edge"):
        spdt_figures(spdt_run(sel=np.zeros_like(SPDT_TIME)))


def test_spdt_gate_that_never_crosses():
    with pytest.raises(MeasureError, match="throw 2 series gate does not rise through 0.3 V"):
        spdt_figures(spdt_run(gate_2=()))
    with pytest.raises(MeasureError, match="throw 2 series gate does not fall through 0.3 V"):
        spdt_figures(spdt_run(gate_2=((1, 4e-9, True),)))


def test_spdt_throw_that_never_opens():
    levels_1 = (0.004, 0.45, 0.45, 0.45, 0.002)
    with pytest.raises(MeasureError, match="RF_OUT1 does not fall to 10% of its settled value in state 2"):
        spdt_figures(spdt_run(levels_1=levels_1))


def test_spdt_state_shorter_than_settled_stretch():
    with pytest.raises(MeasureError, match="throw 1 is on for 1.5e-07 s, too short"):
        spdt_figures(spdt_run(), settled=160e-9)


def write_spdt(path, run, **renames):
    names = {"en": "v(en)", "sel": "v(sel)", "out1": "v(rf_out1)", "out2": "v(rf_out2)",
             "gate1": "v(xdut.xcore.xseries_1.g1)", "gate2": "v(xdut.xcore.xseries_2.g1)", **renames}
    values = {"en": run["en"], "sel": run["sel"], "out1": run["outputs"][0], "out2": run["outputs"][1],
              "gate1": run["gates"][0], "gate2": run["gates"][1]}
    rawfile.write(path, {"time": run["time"], **{names[key]: values[key] for key in values if names[key]}})


def test_cli_spdt(tmp_path):
    raw = tmp_path / "switching.raw"
    write_spdt(raw, spdt_run())
    options = ["--freq", "1e9", "--vemf", str(VEMF), "--settled", str(SETTLED)]
    result = run("spdt", raw, *options)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == [
        "t_en_on_ns", "t_en_off_ns", "t_sel_rise_on_ns", "t_sel_rise_off_ns", "t_sel_fall_on_ns", "t_sel_fall_off_ns",
        "t_sel_on_ns", "t_sel_off_ns", "bbm_sel_rise_ns", "bbm_sel_fall_ns", "break_before_make_ns",
        "on_loss_db", "off_isolation_db",
    ]
    assert figures["t_sel_rise_on_ns"] == pytest.approx(settling_ns(RAMPS_2[1], 0.0025, 0.40, 0.36), abs=0.12)
    assert figures["break_before_make_ns"] == pytest.approx(3.0, abs=1e-3)

    result = run("spdt", raw, *options, "--gate-level", "0.9")
    assert result.returncode == 0, result.stderr
    assert "bbm_sel_fall_ns = 5.66667" in result.stdout

    # names given by option, and the throws swapped through them
    renamed = tmp_path / "renamed.raw"
    write_spdt(renamed, spdt_run(), out1="v(a)", out2="v(b)")
    result = run("spdt", renamed, *options, "--out1", "v(b)", "--out2", "v(a)")
    assert result.returncode != 0 and result.stdout == ""
    assert "already" in result.stderr


def test_cli_spdt_failures(tmp_path):
    raw = tmp_path / "switching.raw"
    write_spdt(raw, spdt_run(), gate2=None)
    result = run("spdt", raw, "--vemf", str(VEMF), "--settled", str(SETTLED))
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "no vector 'v(xdut.xcore.xseries_2.g1)'" in result.stderr

    result = run("spdt", tmp_path / "missing.raw", "--vemf", str(VEMF), "--settled", str(SETTLED))
    assert result.returncode != 0 and "no raw file" in result.stderr

    result = run("spdt", raw, "--settled", str(SETTLED))
    assert result.returncode != 0 and "--vemf" in result.stderr
