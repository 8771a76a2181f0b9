import sys
from dataclasses import dataclass, field

from measure.compression import level_label
from review.record import command_line, failed_row, finish, marker, netlists_table, power, table, titled

BEGIN = marker("review/spdt_throw2.py", "spdt-throw2")
# The levels of benches/spdt_compression.sp, which both posts state again
LEVELS_DBM = [0.0] + [14.0 + 2.0 * step for step in range(4)]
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
    error: str = ""

    @property
    def expected(self):
        return SUMMARY_FIGURES + [well_figure(dbm) for dbm in LEVELS_DBM]


def planned():
    return [Throw(1, "signoff/mikro_throw_spdt.toml", "compression", "pws_2"),
            Throw(2, "review/spdt.toml", "compression_throw2", "pws_1")]


def well_figure(dbm):
    return f"watch_well_peak_{level_label(dbm)}_v"


def read_throw(throw, run):
    throw.where, throw.figures, throw.error = run.single(throw.bench, throw.expected)
    if not throw.error:
        lines = run.post(throw.bench, throw.where).read_text(errors="replace").splitlines()
        throw.notes = [line[len("note: "):] for line in lines if line.startswith("note: ")]
    return throw


def crossing(throw, figure):
    # measure.compression prints the top level, and a note, when no level passes the threshold
    value = throw.figures[figure]
    if any(f"so {figure} is the top level, not a crossing" in note for note in throw.notes):
        return f"not reached by {value:+g}"
    return f"{value:+.2f}"


def tables(throws, runs):
    netlists, found = netlists_table(runs)
    headings = ["Throw through", "Configuration", "Bench", "Run", "P1dB (dBm)", "Small-signal gain (dB)",
                "Gain settling (dB)", "Watched p-well", "Watched p-well forward-biased from (dBm)",
                "Any p-well forward-biased from (dBm)", "Time points"]
    rows, wells = [], []
    for throw in throws:
        head = [str(throw.number), throw.configuration, throw.bench, throw.where or "none"]
        if throw.error:
            rows.append(failed_row(head, len(headings), throw.error))
            continue
        figures = throw.figures
        rows.append(head + [f"{figures['p1db_dbm']:+.2f}", f"{figures['gain_ss_db']:.3f}",
                            f"{figures['gain_settle_db']:.4f}", throw.watch, crossing(throw, "watch_forward_bias_dbm"),
                            crossing(throw, "forward_bias_dbm"), f"{figures['points']:.0f}"])
    for dbm in LEVELS_DBM:
        wells.append([power(dbm)] + ["failed" if throw.error else f"{throw.figures[well_figure(dbm)]:.3f}"
                                     for throw in throws])
    well_headings = ["Level (dBm)"] + [f"Throw {throw.number} through, {throw.watch} above VDNW (V)" for throw in throws]
    sections = [("Netlists", netlists), ("Compression", table(headings, rows)),
                ("Watched p-well peak per level", table(well_headings, wells))]
    found = [f"throw {throw.number} failed: {throw.error}" for throw in throws if throw.error] + found
    return titled(sections), found


def main(argv=None):
    throws = planned()
    arguments, runs = command_line("review.spdt_throw2", "Write the record of the SPDT's two throws in compression.",
                                   [(f"throw{throw.number}", throw.configuration) for throw in throws], argv)
    for throw in throws:
        read_throw(throw, runs[f"throw{throw.number}"])
    body, found = tables(throws, list(runs.values()))
    return finish("review.spdt_throw2", arguments.record, [(BEGIN, body)], found)


if __name__ == "__main__":
    sys.exit(main())
