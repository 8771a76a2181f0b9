import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
END_MARKER = "<!-- END GENERATED -->"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
# A run with no cell on its schematic closes with "Configured netlists" or "Extracted netlists"
CLOSING_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of ([^;]*)|Extracted netlists|Configured netlists);",
                          re.MULTILINE)
NETLIST_HEADINGS = ["Run", "Configuration", "Drawn in the configuration", "Extracted netlists", "Schematic netlists",
                    "Check"]


class RecordError(Exception):
    pass


# FIGURES
def parse_figures(text, source="log"):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{source} line {number}: {name} is not a number: {value[:40]}") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{source} line {number}: {name} is {value}")
    return figures


def check_figures(figures, expected):
    missing = [name for name in expected if name not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise RecordError(f"no figure {shown}")


def read_values(path):
    # signoff's spec/values.csv as {row: {where: value}} and {row: unit}
    values, units = defaultdict(dict), {}
    with open(path, newline="") as table:
        for number, row in enumerate(csv.DictReader(table), 2):
            if any(row.get(column) is None for column in ("row", "where", "value", "unit")):
                raise ValueError(f"{path} line {number}: no row, where, value or unit")
            name, where, unit = row["row"], row["where"], row["unit"]
            value = float(row["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is {row['value']}")
            if where in values[name]:
                raise ValueError(f"{path} line {number}: {name} at {where} a second time")
            if units.setdefault(name, unit) != unit:
                raise ValueError(f"{path} line {number}: {name} in {unit}, above in {units[name]}")
            values[name][where] = value
    return values, units


# SIGNOFF OUTPUT
def short(text):
    # A record must not name this machine's paths, so the folder an error points to goes.
    text = re.sub(r";? see \S+$", "", text.strip())
    return text.replace(f"{ROOT}/", "")


def failed_runs(log, benches, where=r"\S+(?: \S+=\S+)*"):
    # signoff prints one line for each run, "BENCH WHERE: " and its figures as name=value, or in
    # their place the reason why the run gave none. Gives (bench, where, reason) of each failure.
    pattern = re.compile(rf"^({'|'.join(map(re.escape, benches))}) ({where}): (.*)$")
    failures = []
    for line in log.splitlines():
        match = pattern.match(line)
        if match and not re.match(r"\w+=\S", match[3]):
            failures.append((match[1], match[2], short(match[3])))
    return failures


def schematic_cells(log):
    # None when signoff printed no closing line, as then the netlists it ran are unknown
    match = CLOSING_LINE.search(log)
    if not match:
        return None
    return re.findall(r"\w+", match[1] or "")


def extracted_cells(folder):
    # signoff copies each netlist it ran into netlists/, a schematic one as CELL.schematic.spice
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        return None
    return sorted(path.name[: -len(".spice")] for path in netlists.glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


# CONFIGURATIONS
def load_configs(path):
    # each file after the files it includes, so the file itself comes last
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    configs = []
    for other in [included] if isinstance(included, str) else included:
        configs += load_configs(ROOT / other)
    return configs + [config]


def layout_cells(path):
    # cells that the configuration gives a layout, which must not run from their schematics
    library, own = {}, {}
    for config in load_configs(path):
        library |= config.get("library", {})
        own |= {cell["name"]: cell for cell in config.get("cell", [])}
    names = library.get("cells", []) + [name for name in own if name not in library.get("cells", [])]
    return tuple(name for name in names if own.get(name, {}).get("layout", library.get("layout", "")))


# RUNS
@dataclass
class Run:
    name: str
    config: str  # relative to the root
    folder: Path  # signoff's --out folder
    log: str  # what signoff printed

    def post(self, bench, where):
        # signoff names a run's folder after its corner and parameters, as in tt_pin_-6.0
        return self.folder / "spec" / bench / re.sub(r"[ =]", "_", where) / "post.log"

    def results(self, bench, expected):
        # {where: (figures, reason they are missing)} of each run of the bench that signoff printed
        failures = {where: reason for _, where, reason in failed_runs(self.log, [bench])}
        results = {}
        for where in re.findall(rf"^{re.escape(bench)} (\S+(?: \S+=\S+)*): ", self.log, re.MULTILINE):
            path = self.post(bench, where)
            try:
                if where in failures:
                    raise RecordError(failures[where])
                figures = parse_figures(path.read_text(errors="replace"), short(str(path)))
                check_figures(figures, expected)
                results[where] = (figures, "")
            except OSError:
                results[where] = ({}, "the run left no measurement log")
            except RecordError as error:
                results[where] = ({}, short(str(error)))
        return results

    def single(self, bench, expected):
        # (where, figures, reason they are missing) of a bench that signoff must have run once
        found = self.results(bench, expected)
        if len(found) != 1:
            return "", {}, f"signoff printed {len(found)} lines for bench {bench}, not one"
        where, (figures, error) = next(iter(found.items()))
        return where, figures, error

    def netlists(self):
        # (row of the Netlists table, problem or None). A configuration that lost a layout key
        # would fall back to the schematic without a word, so a drawn cell on its schematic fails.
        drawn = layout_cells(ROOT / self.config)
        extracted, schematic = extracted_cells(self.folder), schematic_cells(self.log)
        lost = [name for name in drawn if name in (schematic or [])]
        problem = None
        if schematic is None:
            problem = "signoff printed no closing line"
        elif lost:
            problem = f"{', '.join(lost)} ran from the schematic, not from the layout"
        row = [self.name, self.config, ", ".join(drawn) or "none",
               "not known" if extracted is None else ", ".join(extracted) or "none",
               "not known" if schematic is None else ", ".join(schematic) or "none",
               problem or "drawn cells as configured"]
        return row, problem


def netlists_table(runs):
    checked = [run.netlists() for run in runs]
    return table(NETLIST_HEADINGS, [row for row, _ in checked]), [problem for _, problem in checked if problem]


# GENERATED BLOCK
def marker(generator, target):
    return f"<!-- GENERATED by {generator} through make {target}; edit the generator, not the table -->"


def replace_generated(text, begin, body):
    # Only the lines between the two markers change, so the written paragraphs stay as they are.
    lines = text.splitlines(keepends=True)
    starts = [number for number, line in enumerate(lines) if line.rstrip("\n") == begin]
    if len(starts) != 1:
        raise RecordError(f"{len(starts)} lines read {begin!r}, and the record needs exactly one")
    start = starts[0]
    ends = [number for number in range(start + 1, len(lines)) if lines[number].rstrip("\n") == END_MARKER]
    if not ends:
        raise RecordError(f"no line {END_MARKER!r} after {begin!r}")
    return "".join(lines[: start + 1]) + body.strip("\n") + "\n" + "".join(lines[ends[0]:])


def cell(text):
    return " ".join(str(text).split()).replace("|", "\\|")


def bold(text, flagged):
    return f"**{text}**" if flagged else text


def power(dbm):
    return f"{dbm:+g}" if dbm else "0"


def failed_row(head, width, error):
    # a run that gave no figures: its label, "failed" and the reason, then empty cells
    return head + ["failed", error] + [""] * (width - len(head) - 2)


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for row in rows:
        if len(row) != len(headings):
            raise RecordError(f"a row of {len(row)} cells under {len(headings)} headings: {row[:3]}")
        lines.append("| " + " | ".join(cell(item) for item in row) + " |")
    return lines


def titled(sections, level="###"):
    lines = []
    for title, rows in sections:
        lines += ["", f"{level} {title}", "", *rows]
    return "\n".join(lines + [""])


# COMMAND LINE
def command_line(prog, description, runs, argv, options=()):
    # runs: (name, configuration) of each signoff run, given as its --out folder and its log
    parser = argparse.ArgumentParser(prog=prog, description=description)
    for name, _ in runs:
        parser.add_argument(f"{name}_runs", type=Path, help=f"--out folder of the {name} run")
        parser.add_argument(f"{name}_log", type=Path, help="what signoff printed for it")
    parser.add_argument("record", type=Path)
    for flags, settings in options:
        parser.add_argument(*flags, **settings)
    arguments = parser.parse_args(argv)
    read = {}
    for name, config in runs:
        log = getattr(arguments, f"{name}_log")
        read[name] = Run(name, config, getattr(arguments, f"{name}_runs"), log.read_text(errors="replace")
                         if log.is_file() else "")
    return arguments, read


def finish(prog, path, blocks, problems):
    # Writes every generated block, then fails on the problems that the tables show.
    try:
        if not Path(path).is_file():
            raise RecordError(f"no record {path}; it must exist with its markers")
        text = Path(path).read_text()
        for begin, body in blocks:
            text = replace_generated(text, begin, body)
    except RecordError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    Path(path).write_text(text)
    print(f"wrote {path}")
    if problems:
        print("; ".join(problems), file=sys.stderr)
        return 1
    return 0
