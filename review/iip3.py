import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.report import MeasureError
from measure.twotone import IM3_SLOPE, SLOPE_TOLERANCE, accepted, intercept
from review.run import (NETLIST_LINES, ROOT, RecordError, cell, failed_runs, netlist_problem, parse_figures, read_values,
                        short)

BENCH = "twotone"
MODEL_BENCH = "model"
MODEL_ROW = "iip3"
MODEL_FIGURE = "iip3_dbm"
MODEL_TABLE = "twotone.csv"
MODEL_COLUMNS = ["pin_dbm", "fundamental_dbm", "im3_dbm"]
SWEEP_BENCH = "symmetry"
HARMONIC = re.compile(r"^h3_(\d+)mv_dbc$")
KINK_SLOPE = 2.0  # third harmonic of a term shaped like x|x|
CORNER = "tt"
RUN_FIGURES = ["pin_dbm", "fund_dbm", "im3_dbm", "f1_dbm", "f2_dbm", "im3_low_dbm", "im3_high_dbm"]
# Printed values carry six significant figures, so two copies of one figure can differ by this much.
AGREEMENT_DB = 0.01


@dataclass
class Run:
    pin_dbm: float
    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass
class Model:
    iip3_dbm: float | None = None
    error: str = ""
    figures: dict = field(default_factory=dict)  # as its bench printed them
    points: dict = field(default_factory=dict)  # pin: (tone, product)
    points_error: str = ""


@dataclass
class Sweep:
    harmonics: dict  # amplitude in mV: third harmonic in dBc
    slope: float


# TRANSISTOR RUNS
def failed_lines(log):
    # failures by input power; a run is named as in "twotone tt pin=-16.0"
    failures = failed_runs(log, [BENCH], rf"{CORNER} pin=\S+?(?: \S+=\S+)*")
    return {float(re.search(r"pin=(\S+)", where)[1]): reason for _, where, reason in failures}


def read_runs(folder, log, powers):
    runs = {pin: Run(pin) for pin in powers}
    for path in sorted((folder / "spec" / BENCH).glob("*/post.log")):
        # signoff names each run's folder after its parameters, as in tt_pin_-6.0
        named = re.search(r"pin_(-?[\d.]+)", path.parent.name)
        try:
            figures = parse_figures(path.read_text(errors="replace"), short(str(path)))
        except (RecordError, OSError) as error:
            if named and float(named[1]) in runs:
                runs[float(named[1])].error = short(str(error))
            continue
        if "pin_dbm" not in figures:
            continue
        pin = figures["pin_dbm"]
        if pin not in runs:
            runs[pin] = Run(pin, error=f"a run at {pin:g} dBm that was not asked for")
            continue
        runs[pin].figures = figures

    failures = failed_lines(log)
    for pin, run in runs.items():
        if run.error:
            continue
        if pin in failures:
            run.error = failures[pin]
            continue
        missing = [name for name in RUN_FIGURES if name not in run.figures]
        if missing and run.figures:
            run.error = "no figure " + ", ".join(missing)
        elif missing:
            run.error = "no figures" + (f", {first_error(log)}" if first_error(log) else "")
    return [runs[pin] for pin in sorted(runs)]


def transistor_intercept(runs):
    done = [run for run in runs if not run.error]
    if len(done) < 2:
        return None, f"{len(done)} of {len(runs)} powers gave figures, and an intercept needs two"
    try:
        return intercept(*zip(*[(run.pin_dbm, run.figures["fund_dbm"], run.figures["im3_dbm"]) for run in done])), ""
    except MeasureError as error:
        return None, str(error)


def used_powers(runs):
    done = [run for run in runs if not run.error]
    try:
        mask = accepted([run.pin_dbm for run in done], [run.figures["im3_dbm"] for run in done])
    except MeasureError:
        return set()
    return {run.pin_dbm for run, used in zip(done, mask) if used}


# MODEL
def read_model(folder, log):
    model = Model()
    model.iip3_dbm, model.error = model_intercept(folder, log)
    command_log = folder / "spec" / "model" / CORNER / "command.log"
    if model.iip3_dbm is not None and command_log.is_file():
        try:
            model.figures = parse_figures(command_log.read_text(errors="replace"), short(str(command_log)))
        except RecordError as error:
            model.iip3_dbm, model.error = None, short(str(error))
        printed = model.figures.get(MODEL_FIGURE)
        if printed is not None and abs(printed - model.iip3_dbm) > AGREEMENT_DB:
            model.error = f"the model bench printed {MODEL_FIGURE} = {printed:g}, but its values table holds {model.iip3_dbm:g}"
            model.iip3_dbm = None
    model.points, model.points_error = model_powers(folder, log)
    return model


def model_intercept(folder, log):
    # (value, reason): row iip3 at tt of the model run's values table
    table = folder / "spec" / "values.csv"
    failure = bench_failure(log, MODEL_BENCH)
    if not table.is_file():
        return None, failure or "the model run wrote no values table"
    try:
        values, _ = read_values(table)
    except (OSError, ValueError, csv.Error) as error:
        return None, f"the model's values table cannot be read: {error}"
    found = values.get(MODEL_ROW, {})
    if CORNER not in found:
        return None, failure or f"the model's values table holds 0 rows {MODEL_ROW} at {CORNER}, not one"
    return found[CORNER], ""


def model_powers(folder, log):
    # ({pin: (tone, product)}, reason) from the model bench's two-tone table
    table = folder / "spec" / "model" / CORNER / MODEL_TABLE
    if not table.is_file():
        return {}, bench_failure(log, MODEL_BENCH) or "the model run wrote no two-tone table"
    points = {}
    try:
        with open(table, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                return {}, f"the model's two-tone table has no column {', '.join(missing)}"
            for number, row in enumerate(reader, 2):
                pin, tone, product = (float(row[name]) for name in MODEL_COLUMNS)
                if not all(math.isfinite(value) for value in (pin, tone, product)):
                    return {}, f"line {number} of the model's two-tone table is not finite"
                if pin in points:
                    return {}, f"the model's two-tone table holds {power(pin)} dBm twice"
                points[pin] = (tone, product)
    except (TypeError, ValueError, csv.Error) as error:
        return {}, f"the model's two-tone table cannot be read: {error}"
    if not points:
        return {}, "the model's two-tone table is empty"
    return points, ""


# SYMMETRY SWEEP
def read_sweep(folder, log):
    # (Sweep, reason): third harmonics of the drain current by amplitude in mV, and their slope
    logs = sorted((folder / "spec" / SWEEP_BENCH).glob("*/post.log"))
    failure = bench_failure(log, SWEEP_BENCH)
    if len(logs) != 1:
        return None, failure or f"the symmetry sweep left {len(logs)} measurement logs, not one"
    try:
        figures = parse_figures(logs[0].read_text(errors="replace"), short(str(logs[0])))
    except RecordError as error:
        return None, short(str(error))
    harmonics = {int(match[1]): value for name, value in figures.items() if (match := HARMONIC.match(name))}
    if "h3_slope" not in figures or len(harmonics) < 2:
        return None, failure or "the symmetry sweep printed no h3_slope, or fewer than two harmonics"
    return Sweep(dict(sorted(harmonics.items())), figures["h3_slope"]), ""


def near(slope, target):
    return abs(slope - target) <= SLOPE_TOLERANCE


# LOGS
def bench_failure(log, bench):
    # The line signoff printed for a bench at tt when it gave no figures, else the log's first error.
    for line in log.splitlines():
        match = re.match(rf"^{bench} {CORNER}: (.*)$", line)
        if match and not re.match(r"\w+=\S", match[1]):
            return short(match[1])
    return first_error(log)


def first_error(log):
    lines = [line for line in log.splitlines() if line.strip()]
    return short(next((line for line in lines if "error" in line.lower()), ""))


# RECORD
def fmt(value, digits=2):
    return f"{value:.{digits}f}"


def estimate(pin, tone, product):
    return pin + (tone - product) / 2


def unexplained(runs, sweep):
    # A missing transistor IIP3 is a finding, not a failure, when every power ran, the products
    # rise at 2 dB/dB between the lowest two, and the sweep shows the kink that causes it.
    # Returns why that does not hold, or "" when it does.
    if any(run.error for run in runs) or len(runs) < 2:
        return "as not every power ran, the record cannot tell why"
    if sweep is None:
        return "as the symmetry sweep gave no figures, the record cannot tell why"
    step = (runs[1].figures["im3_dbm"] - runs[0].figures["im3_dbm"]) / (runs[1].pin_dbm - runs[0].pin_dbm)
    if not (near(step, KINK_SLOPE) and near(sweep.slope, KINK_SLOPE)):
        return (f"and the slope of {fmt(step)} dB/dB between the lowest two powers and the sweep's"
                f" {fmt(sweep.slope)} dB/dB below do not both show the {KINK_SLOPE:g} dB/dB of a kink at vds = 0")
    return ""


def power(pin):
    return f"{pin:+g}" if pin else "0"


def powers(pins):
    return ", ".join(power(pin) for pin in sorted(pins))


def transistor_rows(runs):
    used = used_powers(runs)
    done = [run for run in runs if not run.error]
    lines = [
        "| Power (dBm) | Tone (dBm) | 985 MHz (dBm) | 1015 MHz (dBm) | Slope to the next power (dB/dB) | Used |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        if run.error:
            lines.append(f"| {power(run.pin_dbm)} | failed | | | | {cell(run.error)} |")
            continue
        values = run.figures
        later = [other for other in done if other.pin_dbm > run.pin_dbm]
        slope = ""
        if later:
            slope = fmt((later[0].figures["im3_dbm"] - values["im3_dbm"]) / (later[0].pin_dbm - run.pin_dbm))
        lines.append(
            f"| {power(run.pin_dbm)} | {fmt(values['fund_dbm'])} | {fmt(values['im3_low_dbm'])} |"
            f" {fmt(values['im3_high_dbm'])} | {slope} | {'yes' if run.pin_dbm in used else 'no'} |"
        )
    return lines


def comparison_rows(runs, model):
    lines = [
        "| Power (dBm) | Transistor tone (dBm) | Transistor product (dBm) | Model tone (dBm) | Model product (dBm)"
        " | Product, model minus transistors (dB) | Transistor estimate (dBm) | Model estimate (dBm)"
        " | Estimate, model minus transistors (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        ours = None if run.error else (run.figures["fund_dbm"], run.figures["im3_dbm"])
        theirs = model.points.get(run.pin_dbm)
        estimates = [estimate(run.pin_dbm, *pair) if pair else None for pair in (ours, theirs)]
        cells = [power(run.pin_dbm)]
        cells += [fmt(ours[0]), fmt(ours[1])] if ours else ["failed", ""]
        cells += [fmt(theirs[0]), fmt(theirs[1])] if theirs else ["missing", ""]
        cells.append(fmt(theirs[1] - ours[1]) if ours and theirs else "")
        cells += [fmt(value) if value is not None else "" for value in estimates]
        cells.append(fmt(estimates[1] - estimates[0]) if ours and theirs else "")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def intercept_lines(runs, figures, intercept_error, model, sweep):
    lines = []
    if figures:
        lines.append(
            f"- Transistors: iip3_dbm = {fmt(figures['iip3_dbm'])}, from {figures['im3_points']} powers,"
            f" with im3_slope = {fmt(figures['im3_slope'])} dB/dB."
        )
    else:
        lines.append(f"- Transistors: no IIP3, because {lowercase(intercept_error)}.")
    if model.iip3_dbm is None:
        lines.append(f"- Model at {CORNER}: the figure is missing, because {lowercase(model.error)}.")
    elif "im3_slope" in model.figures and "im3_points" in model.figures:
        lines.append(
            f"- Model at {CORNER}: iip3_dbm = {fmt(model.iip3_dbm)}, from {model.figures['im3_points']:g} powers,"
            f" with im3_slope = {fmt(model.figures['im3_slope'])} dB/dB."
        )
    else:
        lines.append(f"- Model at {CORNER}: iip3_dbm = {fmt(model.iip3_dbm)}.")
    if figures and model.iip3_dbm is not None:
        lines.append(f"- Model minus transistors: {fmt(model.iip3_dbm - figures['iip3_dbm'])} dB.")
    else:
        lines.append("- Model minus transistors: not taken, as only one side has an IIP3.")

    if figures:
        return lines
    lines.append("")
    gap = unexplained(runs, sweep)
    if not gap:
        lines += [
            "The transistor IIP3 is therefore not measured under the slope rule. At low power the transistor",
            "products rise at about 2 dB/dB, not 3, because the kit's nfet_01v8 current is not smooth at",
            "vds = 0, as the symmetry sweep below shows. A product that rises at 2 dB/dB gives a single-power",
            "estimate that grows by half a dB for every dB of input power, so the transistor estimates above",
            "depend on the power chosen and none of them is an intercept.",
        ]
        if model.iip3_dbm is not None:
            lines += [
                "The Verilog-A model is smooth at vds = 0, so its products rise at 3 dB/dB and it has an IIP3",
                "under the same rule.",
            ]
    else:
        lines.append(f"The transistor IIP3 is not measured under the slope rule, {gap}.")
    return lines


def sweep_lines(sweep, sweep_error):
    lines = [
        "The kit models nfet_01v8 with BSIM4. One finger, W=5 L=0.15 with nf=1 and the diffusion sizes that",
        "the xschem leaves give, has its gate at vdd and its source and body at 0, while its drain is driven",
        "directly by a 1 MHz sine about 0 V. At 1 MHz the junction and gate charge carry a negligible current,",
        "so the third harmonic of the drain current is that of the static characteristic. Two periods run in",
        "1 ns steps with reltol 1e-9, and the second is measured. A current that is smooth at vds = 0 gives a",
        "third harmonic that rises at 3 dB/dB with the amplitude, while a term shaped like vds|vds| gives",
        "2 dB/dB.",
        "",
    ]
    if sweep is None:
        return lines + [f"The sweep gave no figures, because {lowercase(sweep_error)}."]
    lines += ["| Amplitude (mV) | Third harmonic (dBc) |", "|---|---|"]
    lines += [f"| {amplitude} | {fmt(level)} |" for amplitude, level in sweep.harmonics.items()]
    lines.append("")
    shown = f"h3_slope = {fmt(sweep.slope)} dB/dB"
    if near(sweep.slope, KINK_SLOPE):
        lines.append(f"The third harmonic rises at {shown}, so the current holds a term shaped like vds|vds| and is not smooth at vds = 0.")
    elif near(sweep.slope, IM3_SLOPE):
        lines.append(f"The third harmonic rises at {shown}, as a current that is smooth at vds = 0 does.")
    else:
        lines.append(f"The third harmonic rises at {shown}, which fits neither a smooth current nor one shaped like vds|vds|.")
    return lines


def record(runs, figures, intercept_error, model, sweep, sweep_error, problems):
    # The timing and tolerances below are those of review/twotone.sp and review/symmetry.sp.
    asked = powers(run.pin_dbm for run in runs)
    lines = [
        "Generated by review/iip3.py through `make iip3-transistors`, so edit the script rather than this file.",
        "",
        "# Third-order intercept on transistors",
        "",
        "The specification judges the input IIP3 at 1 GHz, with tones 10 MHz apart, on the Verilog-A model.",
        "Here the whole switch runs the same two tones on transistors at tt, at the powers of the model bench,",
        "and at each power its tone and third-order product stand beside the model's.",
        "",
        "## Bench",
        "",
        "Two sine EMFs in series, at 995 and 1005 MHz and each with the stated available power, drive RF_IN",
        "through 50 ohm. RF_OUT is loaded by 50 ohm in parallel with 150 fF, and EN is driven high (on) through",
        "1 kohm. Each run settles for 400 ns, three times the slowest p-well time constant at tt, and the last",
        "200 ns, one common period of the two tones, is measured. Steps are at most 5 ps and reltol is 1e-5.",
        "The products at 985 and 1015 MHz are read from that window, and at each power the one that stands",
        "higher against the tone beside it counts.",
        "",
        f"The model side is the sign-off configuration's model bench at {CORNER}, which the same target runs. It",
        "drives the fitted model from the same source and load at the same powers, and picks its product the",
        f"same way, as well as giving its IIP3 (row {MODEL_ROW}).",
        "",
        "At each power the single-power estimate is Pin + (Pfund - PIM3)/2. The intercept uses the lowest run",
        f"of neighbouring powers, at least two, between which the product rises at {IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g} dB/dB.",
        "IIP3 is the mean of the estimates over those powers, and the slope is the least-squares slope of PIM3",
        "against Pin over them. Both sides follow this rule.",
        "",
        "## Results",
        "",
        f"All figures come from `make iip3-transistors`, at {CORNER}, with {asked} dBm per tone.",
        *NETLIST_LINES,
        "Powers are available source power per tone, and output powers are delivered into the 50 ohm load.",
        "",
        "### Transistors",
        "",
        *transistor_rows(runs),
        "",
        "### Model beside transistors",
        "",
        *comparison_rows(runs, model),
    ]
    if model.points_error:
        lines += ["", f"The model's powers are missing, because {lowercase(model.points_error)}."]
    lines += ["", "## Intercept", "", *intercept_lines(runs, figures, intercept_error, model, sweep)]
    lines += ["", "## Symmetry of the kit's nfet_01v8", "", *sweep_lines(sweep, sweep_error)]

    if problems:
        lines += ["", "## Failures", "", "These leave the record short, so `make iip3-transistors` fails.", ""]
        lines += [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


def lowercase(text):
    return text[:1].lower() + text[1:] if text[1:2].islower() else text


# COMMAND LINE
def powers_list(text):
    try:
        return [float(each) for each in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of powers: {text}") from None


def find_problems(runs, figures, intercept_error, model, sweep, sweep_error, log):
    problems = [f"the run at {power(run.pin_dbm)} dBm failed: {run.error}" for run in runs if run.error]
    if figures is None and unexplained(runs, sweep):
        problems.append(f"no transistor IIP3: {intercept_error}")
    if model.iip3_dbm is None:
        problems.append(f"no model IIP3: {model.error}")
    if model.points_error:
        problems.append(f"no model powers: {model.points_error}")
    elif model.points:
        asked = {run.pin_dbm for run in runs}
        if asked - set(model.points):
            problems.append(f"the model has no run at {powers(asked - set(model.points))} dBm")
        if set(model.points) - asked:
            problems.append(f"the model ran at {powers(set(model.points) - asked)} dBm, which the transistors did not")
    if sweep is None:
        problems.append(f"no symmetry sweep: {sweep_error}")
    problem = netlist_problem(log)
    if problem:
        problems.append(problem)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.iip3", description="Write the record of the transistor IIP3 run.")
    parser.add_argument("runs", type=Path, help="--out folder of the transistor runs")
    parser.add_argument("log", type=Path, help="what signoff printed for them")
    parser.add_argument("model", type=Path, help="--out folder of the model run")
    parser.add_argument("model_log", type=Path, help="what signoff printed for it")
    parser.add_argument("sweep", type=Path, help="--out folder of the symmetry sweep")
    parser.add_argument("sweep_log", type=Path, help="what signoff printed for it")
    parser.add_argument("record", type=Path)
    parser.add_argument("--powers", type=powers_list, required=True, help="powers asked for, comma separated")
    arguments = parser.parse_args(argv)

    log = read_text(arguments.log)
    runs = read_runs(arguments.runs, log, arguments.powers)
    figures, intercept_error = transistor_intercept(runs)
    model = read_model(arguments.model, read_text(arguments.model_log))
    sweep, sweep_error = read_sweep(arguments.sweep, read_text(arguments.sweep_log))
    problems = find_problems(runs, figures, intercept_error, model, sweep, sweep_error, log)

    arguments.record.write_text(record(runs, figures, intercept_error, model, sweep, sweep_error, problems))
    print(f"wrote {arguments.record}")
    if figures:
        for name in ("iip3_dbm", "im3_slope", "im3_points"):
            print(f"{name} = {figures[name]:.6g}")
    if model.iip3_dbm is not None:
        print(f"model_iip3_dbm = {model.iip3_dbm:.6g}")
    if sweep is not None:
        print(f"h3_slope = {sweep.slope:.6g}")
    if problems:
        print("; ".join(problems), file=sys.stderr)
        return 1
    return 0


def read_text(path):
    return path.read_text(errors="replace") if path.is_file() else ""


if __name__ == "__main__":
    sys.exit(main())
