import argparse
import sys
from dataclasses import dataclass, field

from measure.offpower import figure_name
from review.record import bold, command_line, failed_row, finish, marker, netlists_table, power, table, titled
from review.run import ISOLATION_LIMIT_DB

BENCH = "offpower"
CONFIG = "review/offpower.toml"
BEGIN = marker("review/offpower.py", "offpower")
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


def read_corners(run, names):
    found = run.results(BENCH, RUN_FIGURES)
    return [Corner(name, *found.get(name, ({}, "signoff printed no line for it"))) for name in names]


# RATING
def holds(corner, dbm):
    return corner.isolation(dbm) >= ISOLATION_LIMIT_DB and abs(corner.change(dbm)) <= HOLD_DB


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


def rating_row(corners):
    rated, missed_dbm, missed = rating(corners)
    lowest = min(missed, key=lambda corner: corner.isolation(missed_dbm)) if missed else None
    return [f"{ISOLATION_LIMIT_DB:g}", f"{HOLD_DB:g}", "none" if rated is None else power(rated),
            "none" if missed_dbm is None else power(missed_dbm), ", ".join(corner.name for corner in missed),
            f"{lowest.isolation(missed_dbm):.1f} at {lowest.name}" if lowest else "",
            ", ".join(corner.name for corner in corners if not corner.error) or "none",
            ", ".join(corner.name for corner in corners if corner.error) or "none"]


# RECORD
def tables(corners, run):
    netlists, found = netlists_table([run])
    found = [f"the run at {corner.name} failed: {corner.error}" for corner in corners if corner.error] + found
    runs = [failed_row([corner.name], 3, corner.error) if corner.error else
            [corner.name, f"{corner.figures['isolation_settle_db']:.3f}", f"{corner.figures['points']:.0f}"]
            for corner in corners]
    levels = []
    for corner in corners:
        if corner.error:
            levels.append(failed_row([corner.name, "all"], 8, corner.error))
            continue
        for dbm in POWERS_DBM:
            figures = [corner.figures[figure_name(kind, dbm)] for kind in ("fund", "h2", "h3")]
            levels.append([corner.name, power(dbm), f"{figures[0]:.1f}", f"{corner.isolation(dbm):.1f}",
                           f"{corner.change(dbm):+.2f}", f"{figures[1]:.1f}", f"{figures[2]:.1f}",
                           "yes" if holds(corner, dbm) else bold("no", True)])
    sections = [
        ("Netlists", netlists),
        ("Runs", table(["Corner", "Isolation settling (dB)", "Time points"], runs)),
        ("Levels", table(["Corner", "Power (dBm)", "Output (dBm)", "Isolation (dB)", "Change from 0 dBm (dB)",
                          "Second harmonic (dBm)", "Third harmonic (dBm)", "Holds the rule"], levels)),
        ("Rating", table(["Isolation at least (dB)", "Change at most (dB)", "Rated power (dBm)",
                          "First power missed (dBm)", "Corners that miss there", "Lowest isolation there (dB)",
                          "Corners covered", "Corners with a failed run"], [rating_row(corners)])),
    ]
    return titled(sections), found


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"not a list of distinct corners: {text}")
    return names


def main(argv=None):
    corners_option = (("--corners",), {"type": corner_list, "required": True, "help": "corners asked for"})
    arguments, runs = command_line("review.offpower", "Write the record of the off-state isolation run.",
                                   [(BENCH, CONFIG)], argv, [corners_option])
    corners = read_corners(runs[BENCH], arguments.corners)
    body, found = tables(corners, runs[BENCH])
    return finish("review.offpower", arguments.record, [(BEGIN, body)], found)


if __name__ == "__main__":
    sys.exit(main())
