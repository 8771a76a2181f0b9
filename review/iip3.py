import csv
import math
import re
import sys

from measure.report import MeasureError
from measure.twotone import IM3_SLOPE, SLOPE_TOLERANCE, accepted, intercept
from review.record import (command_line, failed_row, failed_runs, finish, marker, netlists_table, power, read_values,
                           short, table, titled)

BEGIN = marker("review/iip3.py", "iip3-transistors")
CORNER = "tt"
RUNS = [("twotone", "review/iip3.toml"), ("model", "signoff/mikro_throw.toml"), ("symmetry", "review/iip3.toml")]
RUN_FIGURES = ["pin_dbm", "fund_dbm", "im3_dbm", "f1_dbm", "f2_dbm", "im3_low_dbm", "im3_high_dbm"]
HARMONIC = re.compile(r"^h3_(\d+)mv_dbc$")
KINK_SLOPE = 2.0  # third harmonic of a term shaped like x|x|
# Values tables carry six significant figures, so two copies of one figure can differ by this much.
AGREEMENT_DB = 0.01


# TRANSISTORS
def read_transistors(run, powers):
    # {pin: figures} and {pin: reason} of the two-tone runs, one for each power asked for
    found = {float(re.search(r"pin=(\S+)", where)[1]): result
             for where, result in run.results(run.name, RUN_FIGURES).items()}
    errors = {pin: error for pin, (_, error) in found.items() if error}
    errors |= {pin: "signoff printed no line for it" for pin in powers if pin not in found}
    errors |= {pin: f"a run at {pin:g} dBm that was not asked for" for pin in found if pin not in powers}
    return {pin: figures for pin, (figures, _) in found.items() if pin not in errors}, errors


def side_intercept(points):
    # ({iip3_dbm, im3_slope, im3_points}, reason) over {pin: (tone, product)}
    if len(points) < 2:
        return None, f"{len(points)} powers gave figures, and an intercept needs two"
    try:
        pins = sorted(points)
        return intercept(pins, [points[pin][0] for pin in pins], [points[pin][1] for pin in pins]), ""
    except MeasureError as error:
        return None, str(error)


def used_powers(points):
    pins = sorted(points)
    try:
        mask = accepted(pins, [points[pin][1] for pin in pins])
    except MeasureError:
        return set()
    return {pin for pin, used in zip(pins, mask) if used}


# MODEL
def read_model(run):
    # ({pin: (tone, product)}, IIP3 in the values table, reason) of the sign-off model bench at tt
    points, iip3 = {}, None
    try:
        values, _ = read_values(run.folder / "spec" / "values.csv")
        iip3 = values.get("iip3", {}).get(CORNER)
        with open(run.folder / "spec" / "model" / CORNER / "twotone.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                pin, tone, product = (float(row[name]) for name in ("pin_dbm", "fundamental_dbm", "im3_dbm"))
                if not all(map(math.isfinite, (pin, tone, product))) or pin in points:
                    return {}, iip3, f"the model's two-tone table holds {power(pin)} dBm twice or not finite"
                points[pin] = (tone, product)
    except (OSError, KeyError, TypeError, ValueError, csv.Error) as error:
        failures = [reason for _, _, reason in failed_runs(run.log, [run.name])]
        return {}, iip3, (failures or [f"the model run's tables cannot be read: {short(str(error))}"])[0]
    return points, iip3, "" if points else "the model's two-tone table is empty"


# SYMMETRY SWEEP
def read_sweep(run):
    # ({amplitude in mV: third harmonic in dBc}, slope, reason)
    _, figures, error = run.single(run.name, ["h3_slope"])
    if error:
        return {}, None, error
    harmonics = {int(match[1]): value for name, value in figures.items() if (match := HARMONIC.match(name))}
    if len(harmonics) < 2:
        return {}, None, "the symmetry sweep printed fewer than two harmonics"
    return dict(sorted(harmonics.items())), figures["h3_slope"], ""


# RECORD
def kink(transistors, errors, sweep_slope):
    # (slope between the two lowest powers, whether it and the sweep both show a kink at vds = 0)
    pins = sorted(transistors)
    if errors or len(pins) < 2 or sweep_slope is None:
        return None, False
    step = (transistors[pins[1]]["im3_dbm"] - transistors[pins[0]]["im3_dbm"]) / (pins[1] - pins[0])
    near = [abs(slope - KINK_SLOPE) <= SLOPE_TOLERANCE for slope in (step, sweep_slope)]
    return step, all(near)


def tables(runs, powers):
    transistors, errors = read_transistors(runs["twotone"], powers)
    ours = {pin: (figures["fund_dbm"], figures["im3_dbm"]) for pin, figures in transistors.items()}
    theirs, table_iip3, model_error = read_model(runs["model"])
    harmonics, sweep_slope, sweep_error = read_sweep(runs["symmetry"])
    netlists, netlist_problems = netlists_table(list(runs.values()))
    used = used_powers(ours)

    def two(value):
        return "" if value is None else f"{value:.2f}"

    def estimate(pin, pair):
        return None if pair is None else pin + (pair[0] - pair[1]) / 2

    rows, beside = [], []
    pins = sorted(set(powers) | set(errors))
    for index, pin in enumerate(pins):
        if pin in errors:
            rows.append(failed_row([power(pin)], 6, errors[pin]))
        else:
            later = [other for other in pins[index + 1:] if other in transistors]
            slope = (transistors[later[0]]["im3_dbm"] - transistors[pin]["im3_dbm"]) / (later[0] - pin) if later else None
            figures = transistors[pin]
            rows.append([power(pin), two(figures["fund_dbm"]), two(figures["im3_low_dbm"]), two(figures["im3_high_dbm"]),
                         two(slope), "yes" if pin in used else "no"])
        mine, model = ours.get(pin), theirs.get(pin)
        estimates = [estimate(pin, mine), estimate(pin, model)]
        both = mine is not None and model is not None
        beside.append([power(pin), *(map(two, mine) if mine else ["failed", ""]),
                       *(map(two, model) if model else ["missing", ""]), two(model[1] - mine[1]) if both else "",
                       *map(two, estimates), two(estimates[1] - estimates[0]) if both else ""])

    sides = [("transistors", *side_intercept(ours)), ("model", *side_intercept(theirs))]
    if sides[1][1] is None and model_error:
        sides[1] = ("model", None, model_error)
    step, explained = kink(transistors, errors, sweep_slope)
    difference = sides[1][1]["iip3_dbm"] - sides[0][1]["iip3_dbm"] if sides[0][1] and sides[1][1] else None
    intercepts = [[name, two(found["iip3_dbm"]), str(found["im3_points"]), two(found["im3_slope"]), ""] if found
                  else [name, "none", "", "", reason] for name, found, reason in sides]
    intercepts.append(["model minus transistors", two(difference), "", "", "" if difference is not None
                       else "only one side has an intercept"])

    found = [f"the run at {power(pin)} dBm failed: {reason}" for pin, reason in sorted(errors.items())]
    if sides[0][1] is None and not explained:
        found.append(f"no transistor IIP3, and the Kink table does not explain it: {sides[0][2]}")
    if sides[1][1] is None:
        found.append(f"no model IIP3: {sides[1][2]}")
    elif table_iip3 is None or abs(table_iip3 - sides[1][1]["iip3_dbm"]) > AGREEMENT_DB:
        found.append(f"the model's values table holds iip3 at {CORNER} as {table_iip3}, its two-tone table gives"
                     f" {sides[1][1]['iip3_dbm']:.6g}")
    if theirs and set(theirs) != set(powers):
        found.append(f"the model ran at {', '.join(map(power, sorted(theirs)))} dBm, not at the powers asked for")
    if sweep_slope is None:
        found.append(f"no symmetry sweep: {sweep_error}")
    found += netlist_problems

    sections = [
        ("Netlists", netlists),
        ("Transistors", table(["Power (dBm)", "Tone (dBm)", "985 MHz (dBm)", "1015 MHz (dBm)",
                               "Slope to the next power (dB/dB)", "Used"], rows)),
        ("Model beside transistors", table(["Power (dBm)", "Transistor tone (dBm)", "Transistor product (dBm)",
                                            "Model tone (dBm)", "Model product (dBm)",
                                            "Product, model minus transistors (dB)", "Transistor estimate (dBm)",
                                            "Model estimate (dBm)", "Estimate, model minus transistors (dB)"], beside)),
        ("Intercept", table(["Side", "IIP3 (dBm)", "Powers used", "Slope (dB/dB)", "Why none"], intercepts)),
        ("Symmetry sweep", table(["Amplitude (mV)", "Third harmonic (dBc)"],
                                 [[str(mv), two(level)] for mv, level in harmonics.items()] or [["failed", sweep_error]])),
        ("Kink", table(["Products, two lowest powers (dB/dB)", "Sweep h3_slope (dB/dB)", "Kink at vds = 0 (dB/dB)",
                        "Smooth (dB/dB)", "Both show the kink"],
                       [[two(step), two(sweep_slope), f"{KINK_SLOPE:g} +- {SLOPE_TOLERANCE:g}",
                         f"{IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g}", "yes" if explained else "no"]])),
        ("Failures", table(["Failure"], [[each] for each in found])),
    ]
    return titled(sections), found


def powers_list(text):
    return [float(each) for each in text.split(",")]


def main(argv=None):
    option = (("--powers",), {"type": powers_list, "required": True, "help": "powers asked for, comma separated"})
    arguments, runs = command_line("review.iip3", "Write the record of the transistor IIP3 run.", RUNS, argv, [option])
    body, found = tables(runs, arguments.powers)
    return finish("review.iip3", arguments.record, [(BEGIN, body)], found)


if __name__ == "__main__":
    sys.exit(main())
