import argparse
import shutil
import sys

from review.peaks import OFF_SERIES, SPDT_DEVICES
from review.record import drawn_cells, marker, table, titled, write_generated
from review.run import (DROP_LIMIT_DB, FORWARD_LIMIT_V, GATE_RATING_V, lowfreq_cases,
                        REFERENCE_DBM, ROOT, RUNS, Case, Configuration, RecordError, bold, dbm, device_label,
                        gain_drops, mhz, simulate_all, stress)

BENCH = "spdt_lowfreq"
CONFIGURATION = Configuration("review/spdt.toml", ("mt_well_bias",))
RECORD = "doc/review_spdt_lowfreq.md"
BEGIN = marker("review/spdt_lowfreq.py", "spdt-lowfreq")
CURRENT = f"{OFF_SERIES}_id_peak_ma"
STATES = {1: "throw 1 on", 0: "both off"}


# RUNS
def expected(enable):
    figures = [f"{kind}_{device}_v" for kind in ("gate_channel", "forward_bias") for device in SPDT_DEVICES]
    figures += ["gain_db"] if enable else ["isolation_out1_db"]
    return figures + ["isolation_out2_db", "settle_drift_v", CURRENT, "points"]


def spdt_case(corner, freq, power, enable):
    params = {"freq": f"{freq:g}", "pin": f"{power:g}", "enable": enable}
    return Case(BENCH, corner, params, expected(enable), configuration=CONFIGURATION)


def spdt_cases():
    return lowfreq_cases(spdt_case)


def read_drawn(cases, runs):
    drawn = {}
    for case in cases:
        if case.failed:
            continue
        try:
            drawn[case.tag] = drawn_cells(runs / case.bench / case.tag)
        except RecordError as error:
            case.error = str(error).replace(f"{ROOT}/", "")
    return drawn


# TABLES
def label(case):
    return [case.corner, mhz(case), dbm(case), STATES[int(case.params["enable"])]]


def flagged(value, digits, limit):
    # Judge the value as shown, so that 1.80002 V reads 1.800 and is not in bold
    text = f"{value:.{digits}f}"
    return bold(text, float(text) > limit)


def volts(value, limit):
    return flagged(value, 3, limit)


def decibels(case, name):
    return f"{case.figures[name]:.1f}" if name in case.figures else ""


def failed_row(case, width):
    return label(case) + ["failed", case.error] + [""] * (width - 6)


def case_rows(cases, headings, cells):
    rows = [failed_row(case, len(headings)) if case.failed else label(case) + cells(case) for case in cases]
    return table(headings, rows)


def runs_table(cases, drawn):
    headings = ["Corner", "Frequency", "Power", "State", "Time points", "Settle drift (mV)", "Schematic", "Drawn"]
    return case_rows(cases, headings, lambda case: [
        f"{case.figures['points']:.0f}", f"{case.figures['settle_drift_v'] * 1e3:.3f}",
        ", ".join(case.schematic), ", ".join(drawn[case.tag]),
    ])


def stress_table(cases, drops):
    headings = ["Corner", "Frequency", "Power", "State", "Worst gate-channel", "Peak (V)", "Worst junction",
                "Forward bias (V)", "Gain at RF_OUT1 (dB)", "Gain drop (dB)", "Isolation at RF_OUT1 (dB)",
                "Isolation at RF_OUT2 (dB)"]

    def cells(case):
        (gate_device, gate_v), (forward_device, forward_v) = stress(case, SPDT_DEVICES)
        gain = f"{case.figures['gain_db']:.3f}" if "gain_db" in case.figures else ""
        drop = ""
        if int(case.params["enable"]) and float(case.params["pin"]) != REFERENCE_DBM:
            value = drops.get(case.tag)
            drop = "no reference" if value is None else flagged(value, 2, DROP_LIMIT_DB)
        return [
            device_label(gate_device), volts(gate_v, GATE_RATING_V),
            device_label(forward_device), volts(forward_v, FORWARD_LIMIT_V),
            gain, drop, decibels(case, "isolation_out1_db"), decibels(case, "isolation_out2_db"),
        ]

    return case_rows(cases, headings, cells)


def off_series_table(cases):
    headings = ["Corner", "Frequency", "Power", "State", "Peak drain current (mA)", "Gate-channel (V)",
                "Forward bias (V)"]
    return case_rows(cases, headings, lambda case: [
        f"{case.figures[CURRENT]:.4f}",
        volts(case.figures[f"gate_channel_{OFF_SERIES}_v"], GATE_RATING_V),
        volts(case.figures[f"forward_bias_{OFF_SERIES}_v"], FORWARD_LIMIT_V),
    ])


def device_table(cases, kind, limit):
    headings = ["Corner", "Frequency", "Power", "State"] + [device_label(device) for device in SPDT_DEVICES]
    rows = []
    for case in cases:
        if case.failed:
            rows.append(label(case) + ["failed"] * len(SPDT_DEVICES))
            continue
        rows.append(label(case) + [volts(case.figures[f"{kind}_{device}_v"], limit) for device in SPDT_DEVICES])
    return table(headings, rows)


def generated(cases, drawn):
    drops = gain_drops(cases)
    sections = [
        ("Runs", runs_table(cases, drawn)),
        ("Stress, gain and isolation", stress_table(cases, drops)),
        ("Throw 2 series device", off_series_table(cases)),
        ("Gate-channel voltage per device (V)", device_table(cases, "gate_channel", GATE_RATING_V)),
        ("Junction forward bias per device (V)", device_table(cases, "forward_bias", FORWARD_LIMIT_V)),
    ]
    return titled(sections)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.spdt_lowfreq", description="Run the SPDT below 100 MHz and write its record.")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff sim calls at once, one core each")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        parser.error("use 1 to 3 jobs")

    runs = ROOT / RUNS
    shutil.rmtree(runs / BENCH, ignore_errors=True)
    cases = simulate_all(spdt_cases(), arguments.jobs)
    drawn = read_drawn(cases, runs)

    try:
        write_generated(ROOT / RECORD, BEGIN, generated(cases, drawn))
    except RecordError as error:
        print(f"review.spdt_lowfreq: error: {error}", file=sys.stderr)
        return 1
    failed = [case for case in cases if case.failed]
    print(f"wrote {RECORD}: {len(cases) - len(failed)} of {len(cases)} runs complete")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
