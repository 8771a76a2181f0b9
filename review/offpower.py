import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.offpower import figure_name
from review.iip3 import power
from review.run import (ISOLATION_LIMIT_DB, NETLIST_LINES, RecordError, cell, check_figures, failed_runs, join,
                        netlist_problem, parse_figures, short)

BENCH = "offpower"
# The levels of review/offpower.sp, which its post in review/offpower.toml states again.
POWERS_DBM = [0.0, 3.0, 7.0, 10.0, 13.0]
REFERENCE_DBM = POWERS_DBM[0]
HOLD_DB = 1.0
KINDS = ["isolation", "fund", "h2", "h3"]
RUN_FIGURES = [figure_name(kind, dbm) for dbm in POWERS_DBM for kind in KINDS] + ["isolation_settle_db", "points"]


@dataclass
class Corner:
    name: str
    figures: dict = field(default_factory=dict)
    error: str = ""

    def isolation(self, dbm):
        return self.figures[figure_name("isolation", dbm)]

    def change(self, dbm):
        return self.isolation(dbm) - self.isolation(REFERENCE_DBM)


# RUNS
def read_corners(folder, log, names):
    failures = {corner: reason for _, corner, reason in failed_runs(log, [BENCH], "|".join(map(re.escape, names)))}
    corners = []
    for name in names:
        corner = Corner(name)
        corners.append(corner)
        if name in failures:
            corner.error = failures[name]
            continue
        path = folder / "spec" / BENCH / name / "post.log"
        if not path.is_file():
            corner.error = "the run left no measurement log"
            continue
        try:
            corner.figures = parse_figures(path.read_text(errors="replace"), short(str(path)))
            check_figures(corner.figures, RUN_FIGURES)
        except RecordError as error:
            corner.figures, corner.error = {}, short(str(error))
    return corners


# RATING
def holds(corner, dbm):
    value = corner.isolation(dbm)
    return value >= ISOLATION_LIMIT_DB and abs(corner.change(dbm)) <= HOLD_DB


def rating(corners):
    # (rated power, first power missed, corners that miss it) over the corners that gave figures
    done = [corner for corner in corners if not corner.error]
    if not done:
        return None, None, []
    rated = None
    for dbm in POWERS_DBM:
        missed = [corner for corner in done if not holds(corner, dbm)]
        if missed:
            return rated, dbm, missed
        rated = dbm
    return rated, None, []


# RECORD
def netlist_lines(log):
    problem = netlist_problem(log)
    if problem:
        return [f"The netlists behind these figures are not the signed-off ones: {problem}."]
    return NETLIST_LINES


HEADINGS = ["Corner", "Power (dBm)", "Output (dBm)", "Isolation (dB)", "Change from 0 dBm (dB)",
            "Second harmonic (dBm)", "Third harmonic (dBm)"]


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def level_row(corner, dbm):
    isolation = f"{corner.isolation(dbm):.1f}"
    return table_row([
        corner.name,
        power(dbm),
        f"{corner.figures[figure_name('fund', dbm)]:.1f}",
        isolation if holds(corner, dbm) else f"**{isolation}**",
        f"{corner.change(dbm):+.2f}",
        f"{corner.figures[figure_name('h2', dbm)]:.1f}",
        f"{corner.figures[figure_name('h3', dbm)]:.1f}",
    ])


def results_rows(corners):
    lines = [table_row(HEADINGS), "|" + "---|" * len(HEADINGS)]
    for corner in corners:
        if corner.error:
            lines.append(table_row([corner.name, "all", "failed", "", "", "", cell(corner.error)]))
        else:
            lines += [level_row(corner, dbm) for dbm in POWERS_DBM]
    return lines


def rating_lines(corners):
    done = [corner for corner in corners if not corner.error]
    lines = [
        "We rate the off-state isolation up to the largest of these powers at which, at that power and every lower",
        f"one, the isolation at every corner run is at least {ISOLATION_LIMIT_DB:g} dB and within {HOLD_DB:g} dB of its"
        f" value at {power(REFERENCE_DBM)} dBm.",
        "",
    ]
    if not done:
        return lines + ["No corner gave figures, so there is no rating."]

    rated, missed_dbm, missed = rating(corners)
    if rated is None:
        lines.append(f"The isolation misses the rule at {power(missed_dbm)} dBm already, so no power is rated.")
    elif missed_dbm is None:
        lines.append(f"The isolation holds at every power run, so the rating is {power(rated)} dBm, the highest level of the bench.")
    else:
        lines.append(f"The rating is {power(rated)} dBm.")
    if missed:
        lines.append(miss_text(missed, missed_dbm))
    skipped = [corner.name for corner in corners if corner.error]
    if skipped:
        lines.append(f"The rating leaves out {join(skipped)}, which gave no figures.")
    return lines


def miss_text(missed, dbm):
    moved = [corner.name for corner in missed if abs(corner.change(dbm)) > HOLD_DB]
    under = [corner.name for corner in missed if corner.isolation(dbm) < ISOLATION_LIMIT_DB]
    parts = []
    if moved:
        parts.append(f"moves by more than {HOLD_DB:g} dB from its value at {power(REFERENCE_DBM)} dBm at {join(moved)}")
    if under:
        parts.append(f"is under {ISOLATION_LIMIT_DB:g} dB at {join(under)}")
    lowest = min(missed, key=lambda corner: corner.isolation(dbm))
    return (f"At {power(dbm)} dBm the isolation {' and '.join(parts)}. The lowest is {lowest.isolation(dbm):.1f} dB,"
            f" at {lowest.name}.")


def record(corners, log, problems):
    names = [corner.name for corner in corners]
    done = [corner for corner in corners if not corner.error]
    lines = [
        "Generated by review/offpower.py through `make offpower`, so edit the script rather than this file.",
        "",
        "# Off-state isolation at large signal",
        "",
        "The sensor applies its largest stimulus while mikro-throw is open, so the off-state isolation must hold at",
        "large signal as well as in the small-signal rows. Here we drive the open switch at 1 GHz with up to +13 dBm",
        "and measure the isolation and the harmonics that reach RF_OUT.",
        "",
        "## Bench",
        "",
        "A sine EMF at 1 GHz drives RF_IN through 50 ohm. RF_OUT is loaded by 50 ohm in parallel with 150 fF, and EN",
        "is held low through 1 kohm. In one run the available power steps through "
        f"{join(power(dbm) for dbm in POWERS_DBM)} dBm,",
        "each level held for 400 ns. That is three times the slowest p-well time constant of the extracted core at tt",
        "(about 130 ns) and 2.6 times the one at ss_hot (156 ns), and each level starts from the wells of the level below.",
        "Steps are at most 12.5 ps, 80 points a period, and reltol is 1e-4. The last 20 ns of each level, 20 periods,",
        "are measured.",
        "",
        "Isolation is the available input power less the fundamental power delivered into the 50 ohm load. The second",
        "and third harmonics are the power delivered at 2 and 3 GHz. The measurement checks each level's power at the",
        "source, and reads the isolation in 20 ns windows over the last third of each level to show that it had settled.",
        "Harmonics below about -105 dBm lie near the accuracy of the transient, so they bound the product rather than",
        "measure it.",
        "",
        "## Results",
        "",
        f"All figures come from `make offpower`, at {join(names)}.",
        *netlist_lines(log),
        "Isolation that misses the rule under Rating is in bold.",
        "",
        *results_rows(corners),
    ]
    if done:
        settle = join(f"{corner.figures['isolation_settle_db']:.3f} dB at {corner.name}" for corner in done)
        points = join(f"{corner.figures['points']:.0f}" for corner in done)
        lines += [
            "",
            f"Over the last third of a level the isolation moves by at most {settle}. The runs hold {points} time points.",
        ]
    lines += ["", "## Rating", "", *rating_lines(corners)]

    if problems:
        lines += ["", "## Failures", "", "These leave the record short, so `make offpower` fails.", ""]
        lines += [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def find_problems(corners, log):
    problems = [f"the run at {corner.name} failed: {corner.error}" for corner in corners if corner.error]
    problem = netlist_problem(log)
    if problem:
        problems.append(problem)
    return problems


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"not a list of distinct corners: {text}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.offpower", description="Write the record of the off-state isolation run.")
    parser.add_argument("runs", type=Path, help="--out folder of the runs")
    parser.add_argument("log", type=Path, help="what signoff printed for them")
    parser.add_argument("record", type=Path)
    parser.add_argument("--corners", type=corner_list, required=True, help="corners asked for, comma separated")
    arguments = parser.parse_args(argv)

    log = arguments.log.read_text(errors="replace") if arguments.log.is_file() else ""
    corners = read_corners(arguments.runs, log, arguments.corners)
    problems = find_problems(corners, log)

    arguments.record.write_text(record(corners, log, problems))
    print(f"wrote {arguments.record}")
    if problems:
        print("; ".join(problems), file=sys.stderr)
        return 1
    rated, _, _ = rating(corners)
    if rated is None:
        print("no power is rated")
    else:
        print(f"rating_dbm = {rated:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
