import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.compression import level_label
from review.record import drawn_cells, marker, table, titled, write_generated
from review.run import (ROOT, RecordError, check_figures, failed_runs, layout_cells, netlist_problem, parse_figures,
                        read_figures, schematic_cells, short)

BEGIN = marker("review/spdt_throw2.py", "spdt-throw2")
# The levels of benches/spdt_compression.sp, which both posts state again
LEVELS_DBM = [0.0] + [14.0 + 2.0 * step for step in range(4)]
# A run as signoff names it: the corner, then any --at parameters
WHERE = r"\S+(?: \S+=\S+)*"
SUMMARY_FIGURES = ["p1db_dbm", "gain_ss_db", "gain_settle_db", "forward_bias_dbm", "watch_well_peak_v",
                   "watch_forward_bias_dbm", "points"]


@dataclass
class Throw:
    number: int
    configuration: str
    bench: str
    watch: str  # p-well of the other throw's series device
    where: str = ""
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    schematic: list = field(default_factory=list)
    drawn: list = field(default_factory=list)
    error: str = ""

    @property
    def expected(self):
        return SUMMARY_FIGURES + [well_figure(dbm) for dbm in LEVELS_DBM]


def planned():
    return [
        Throw(1, "signoff/mikro_throw_spdt.toml", "compression", "pws_2"),
        Throw(2, "review/spdt.toml", "compression_throw2", "pws_1"),
    ]


def well_figure(dbm):
    return f"watch_well_peak_{level_label(dbm)}_v"


# RUNS
def run_lines(log, bench):
    return re.findall(rf"^{re.escape(bench)} ({WHERE}): ", log, flags=re.MULTILINE)


def read_throw(throw, folder, log):
    wheres = run_lines(log, throw.bench)
    if len(wheres) != 1:
        throw.error = f"signoff printed {len(wheres)} lines for bench {throw.bench}, not one"
        return throw
    throw.where = wheres[0]
    failures = failed_runs(log, [throw.bench], WHERE)
    if failures:
        throw.error = failures[0][2]
        return throw
    problem = netlist_problem(log, layout_cells(ROOT / throw.configuration))
    if problem:
        throw.error = problem
        return throw
    throw.schematic = schematic_cells(log)

    try:
        throw.drawn = drawn_cells(folder)
        throw.figures = read_figures(folder, throw.bench)
        check_figures(throw.figures, throw.expected)
        post = next((folder / "spec" / throw.bench).glob("*/post.log"))
        throw.notes = [line[len("note: "):] for line in post.read_text(errors="replace").splitlines()
                       if line.startswith("note: ")]
    except (RecordError, OSError) as error:
        throw.figures, throw.error = {}, short(str(error))
    return throw


def crossing(throw, figure):
    # measure.compression prints the top level, and a note, when no level passes the threshold
    value = throw.figures[figure]
    if any(f"so {figure} is the top level, not a crossing" in note for note in throw.notes):
        return f"not reached by {value:+g}"
    return f"{value:+.2f}"


# TABLES
def summary_table(throws):
    headings = ["Throw through", "Configuration", "Bench", "Run", "P1dB (dBm)", "Small-signal gain (dB)",
                "Gain settling (dB)", "Watched p-well", "Watched p-well forward-biased from (dBm)",
                "Any p-well forward-biased from (dBm)", "Time points", "Schematic", "Drawn"]
    rows = []
    for throw in throws:
        head = [str(throw.number), throw.configuration, throw.bench, throw.where or "none"]
        if throw.error:
            rows.append(head + ["failed", throw.error] + [""] * (len(headings) - 6))
            continue
        figures = throw.figures
        rows.append(head + [
            f"{figures['p1db_dbm']:+.2f}", f"{figures['gain_ss_db']:.3f}", f"{figures['gain_settle_db']:.4f}",
            throw.watch, crossing(throw, "watch_forward_bias_dbm"), crossing(throw, "forward_bias_dbm"),
            f"{figures['points']:.0f}",
            ", ".join(throw.schematic), ", ".join(throw.drawn),
        ])
    return table(headings, rows)


def well_table(throws):
    headings = ["Level (dBm)"] + [f"Throw {throw.number} through, {throw.watch} above VDNW (V)" for throw in throws]
    rows = []
    for dbm in LEVELS_DBM:
        row = [f"{dbm:+g}" if dbm else "0"]
        for throw in throws:
            row.append("failed" if throw.error else f"{throw.figures[well_figure(dbm)]:.3f}")
        rows.append(row)
    return table(headings, rows)


def generated(throws):
    return titled([("Compression", summary_table(throws)), ("Watched p-well peak per level", well_table(throws))])


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.spdt_throw2", description="Write the record of the SPDT's two throws in compression.")
    parser.add_argument("throw1_runs", type=Path, help="--out folder of signoff's compression run")
    parser.add_argument("throw1_log", type=Path, help="what signoff printed for it")
    parser.add_argument("throw2_runs", type=Path, help="--out folder of the mirror run")
    parser.add_argument("throw2_log", type=Path)
    parser.add_argument("record", type=Path)
    arguments = parser.parse_args(argv)

    throws = planned()
    runs = [(arguments.throw1_runs, arguments.throw1_log), (arguments.throw2_runs, arguments.throw2_log)]
    for throw, (folder, log) in zip(throws, runs):
        read_throw(throw, folder, log.read_text(errors="replace") if log.is_file() else "")

    try:
        write_generated(arguments.record, BEGIN, generated(throws))
    except RecordError as error:
        print(f"review.spdt_throw2: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.record}")
    failed = [throw for throw in throws if throw.error]
    for throw in failed:
        print(f"throw {throw.number} failed: {throw.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
