import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from review.record import drawn_cells, marker, replace_generated, table
from review.run import ROOT, RecordError, layout_cells, load_configs, netlist_problem, read_values, schematic_cells
from review.run import failed_runs as run_failures

CONFIG = ROOT / "review" / "crossings.toml"
CORNERS = ["ss_reslow_hot", "ss_reslow_cold", "ff_reshigh_hot", "ff_reshigh_cold", "ff_hot"]
BENCHES = ["sparam_on", "sparam_off", "sparam_off_return", "switching", "idle", "time_constants"]


@dataclass(frozen=True)
class Crossing:
    name: str
    config: Path
    benches: tuple
    level: str  # heading of the record's sections

    @property
    def begin(self):
        return marker(f"review/crossings.py from {self.config.relative_to(ROOT)}", "crossings")


SINGLE = Crossing("mikro_throw", CONFIG, tuple(BENCHES), "##")
SPDT = Crossing("mikro_throw_spdt", ROOT / "review" / "crossings_spdt.toml", ("sparam", "idle"), "###")


# LIMITS
def load_rows(path=CONFIG):
    rows = {}
    for config in load_configs(path):
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def margin(spec, value):
    sides = []
    if "min" in spec:
        sides.append((value - spec["min"], spec["min"]))
    if "max" in spec:
        sides.append((spec["max"] - value, spec["max"]))
    return min(sides)


def relative(spec, value):
    distance, limit = margin(spec, value)
    return distance / abs(limit) if limit else distance


def limit_text(spec):
    words = []
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
    return " and ".join(words)


def missed(spec, value):
    return not spec.get("stretch") and margin(spec, value)[0] < 0


# RUN OUTPUT
def failed_runs(log, benches=BENCHES):
    return [f"{bench} at {corner}: {reason}" for bench, corner, reason in run_failures(log, benches)]


def expected_rows(rows, benches):
    # mismatch rows are left out, as the crossings run no samples
    return [name for name, spec in rows.items()
            if spec.get("figure", "").split(".")[0] in benches and "samples" not in spec]


def netlists(folder, log):
    # (drawn, schematic) as the run reports them; a text in place of a list when it cannot tell
    try:
        drawn = drawn_cells(folder)
    except RecordError as error:
        drawn = f"not known, {error}"
    schematic = schematic_cells(log)
    if schematic is None:
        schematic = "not known, signoff printed no closing line"
    return drawn, schematic


# RECORD
def sections(values, units, log, rows, benches=BENCHES, cells=None):
    names = sorted(set(values) | set(expected_rows(rows, benches)))
    result = []

    if cells is not None:
        shown = [item if isinstance(item, str) else ", ".join(item) or "none" for item in cells]
        result.append(("Netlists", [
            "Extracted cells are those whose extracted netlists the run copied, and schematic ones those that",
            "signoff's closing line names.",
            "",
            *table(["Netlist", "Cells"], [["extracted layout", shown[0]], ["schematic", shown[1]]]),
        ]))

    lines = [
        "Values that miss their limit are in bold.",
        "",
        "| Row | Unit | Limit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for name in names:
        spec = rows.get(name, {})
        unit = units.get(name, spec.get("unit", ""))
        cells_text = []
        for corner in CORNERS:
            if corner not in values.get(name, {}):
                cells_text.append("no value")
                continue
            value = values[name][corner]
            text = f"{value:.4g}"
            cells_text.append(f"**{text}**" if name in rows and missed(spec, value) else text)
        lines.append(f"| {name} | {unit} | {limit_text(spec)} | " + " | ".join(cells_text) + " |")
    result.append(("Rows", lines))

    lines = [
        "The two smallest margins of each crossing, each taken against the size of its limit so that rows in",
        "different units compare. Stretch rows gate nothing and are left out.",
        "",
        "| Corner | Row | Value | Limit | Margin | Margin of the limit |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        judged = {
            name: relative(rows[name], by_corner[corner])
            for name, by_corner in values.items()
            if corner in by_corner and name in rows and not rows[name].get("stretch")
        }
        if not judged:
            lines.append(f"| {corner} | no value | | | | |")
            continue
        for name in sorted(judged, key=judged.get)[:2]:
            value = values[name][corner]
            distance, _ = margin(rows[name], value)
            shown = f"{distance:.3g} {units[name]}"
            shown = f"**{shown}**" if distance < 0 else shown
            lines.append(
                f"| {corner} | {name} | {value:.4g} {units[name]} | {limit_text(rows[name])} | {shown} |"
                f" {100 * judged[name]:.1f}% |"
            )
    result.append(("Margins", lines))

    lines = [
        "The sign-off tool's verdict on each row over these corners, as it printed it. It says a row is met on the",
        "schematic whenever any cell of its bench ran from its schematic.",
        "",
    ]
    verdicts = [f"- {line.strip()}" for line in log.splitlines() if line.startswith("row ")]
    result.append(("Verdicts", lines + (verdicts or ["No verdicts were printed."])))

    failed = failed_runs(log, benches)
    if failed:
        result.append(("Failed runs", ["These runs gave no figures, so their rows read no value above.", "",
                                       *[f"- {line}" for line in failed]]))
    return result


def record(values, units, log, rows, benches=BENCHES, cells=None, level="##"):
    lines = []
    for title, body in sections(values, units, log, rows, benches, cells):
        lines += ["", f"{level} {title}", "", *body]
    return "\n".join(lines + [""])


def problems(crossing, values, rows, log, table_path):
    names = set(values) | set(expected_rows(rows, crossing.benches))
    found = [f"{name} at {corner}" for name in sorted(names) for corner in CORNERS
             if corner not in values.get(name, {})]
    found = ["no value for " + ", ".join(found)] if found else []
    if not values:
        found.append(f"no figures in {table_path}")
    problem = netlist_problem(log, layout_cells(crossing.config))
    if problem:
        found.append(problem)
    if failed_runs(log, crossing.benches):
        found.append("runs failed")
    return found


# COMMAND LINE
def read_run(crossing, folder, log_path):
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    table_path = folder / "spec" / "values.csv"
    # a run that wrote no table still gets its record, which lists every row as failed
    values, units = read_values(table_path) if table_path.exists() else (defaultdict(dict), {})
    rows = load_rows(crossing.config)
    body = record(values, units, log, rows, crossing.benches, netlists(folder, log), crossing.level)
    return body, problems(crossing, values, rows, log, table_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.crossings", description="Write the record of the corner crossings.")
    parser.add_argument("runs", type=Path, help="--out folder of the single throw's crossings")
    parser.add_argument("log", type=Path, help="what signoff printed for it")
    parser.add_argument("spdt_runs", type=Path, help="--out folder of the SPDT's crossings")
    parser.add_argument("spdt_log", type=Path)
    parser.add_argument("record", type=Path)
    arguments = parser.parse_args(argv)

    found = []
    text = arguments.record.read_text() if arguments.record.is_file() else ""
    try:
        if not text:
            raise RecordError(f"no record {arguments.record}; it must exist with its markers")
        for crossing, folder, log in ((SINGLE, arguments.runs, arguments.log),
                                      (SPDT, arguments.spdt_runs, arguments.spdt_log)):
            body, problems_found = read_run(crossing, folder, log)
            text = replace_generated(text, crossing.begin, body)
            found += [f"{crossing.name}: {problem}" for problem in problems_found]
    except RecordError as error:
        sys.exit(f"review.crossings: {error}")
    arguments.record.write_text(text)
    if found:
        sys.exit("; ".join(found))


if __name__ == "__main__":
    main(sys.argv[1:])
