import sys
from collections import defaultdict
from dataclasses import dataclass

from review.record import (ROOT, bold, command_line, failed_runs, finish, load_configs, marker, netlists_table,
                           read_values, table, titled)

CORNERS = ["ss_reslow_hot", "ss_reslow_cold", "ff_reshigh_hot", "ff_reshigh_cold", "ff_hot"]
BENCHES = ["sparam_on", "sparam_off", "sparam_off_return", "switching", "idle", "time_constants"]


@dataclass(frozen=True)
class Crossing:
    name: str
    config: str
    benches: tuple
    level: str  # heading of the record's sections

    @property
    def begin(self):
        return marker(f"review/crossings.py from {self.config}", "crossings")


SINGLE = Crossing("mikro_throw", "review/crossings.toml", tuple(BENCHES), "##")
SPDT = Crossing("mikro_throw_spdt", "review/crossings_spdt.toml", ("sparam", "idle"), "###")


# LIMITS
def load_rows(config):
    return {spec["name"]: spec for each in load_configs(ROOT / config) for spec in each.get("spec", [])}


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
    words = [f"at least {spec['min']:g}"] if "min" in spec else []
    return " and ".join(words + ([f"at most {spec['max']:g}"] if "max" in spec else []))


def missed(spec, value):
    return not spec.get("stretch") and margin(spec, value)[0] < 0


def expected_rows(rows, benches):
    # mismatch rows are left out, as the crossings run no samples
    return [name for name, spec in rows.items()
            if spec.get("figure", "").split(".")[0] in benches and "samples" not in spec]


# RECORD
def tables(crossing, run, values, units, rows):
    names = sorted(set(values) | set(expected_rows(rows, crossing.benches)))
    netlists, found = netlists_table([run])

    def shown(name, corner):
        if corner not in values.get(name, {}):
            return "no value"
        value = values[name][corner]
        return bold(f"{value:.4g}", name in rows and missed(rows[name], value))

    by_row = [[name, units.get(name, rows.get(name, {}).get("unit", "")), limit_text(rows.get(name, {})),
               *[shown(name, corner) for corner in CORNERS]] for name in names]

    smallest = []
    for corner in CORNERS:
        judged = {name: relative(rows[name], by_corner[corner]) for name, by_corner in values.items()
                  if corner in by_corner and name in rows and not rows[name].get("stretch")}
        if not judged:
            smallest.append([corner, "no value", "", "", "", ""])
        for name in sorted(judged, key=judged.get)[:2]:
            value = values[name][corner]
            distance = f"{margin(rows[name], value)[0]:.3g} {units[name]}"
            smallest.append([corner, name, f"{value:.4g} {units[name]}", limit_text(rows[name]),
                             bold(distance, judged[name] < 0), f"{100 * judged[name]:.1f}%"])

    verdicts = [line[len("row "):].split(", ", 1) for line in run.log.splitlines() if line.startswith("row ")]
    failed = failed_runs(run.log, crossing.benches)
    missing = [f"{name} at {corner}" for name in names for corner in CORNERS if corner not in values.get(name, {})]
    found += ["no value for " + ", ".join(missing)] if missing else []
    found += ["no figures in its values table"] if not values else []
    found += ["runs failed"] if failed else []
    sections = [
        ("Netlists", netlists),
        ("Rows", table(["Row", "Unit", "Limit", *CORNERS], by_row)),
        ("Margins", table(["Corner", "Row", "Value", "Limit", "Margin", "Margin of the limit"], smallest)),
        ("Verdicts", table(["Row", "Verdict as signoff printed it"], [each for each in verdicts if len(each) == 2])),
        ("Failed runs", table(["Bench", "Corner", "Reason"], [list(each) for each in failed])),
    ]
    return titled(sections, crossing.level), [f"{crossing.name}: {problem}" for problem in found]


def read_run(crossing, run):
    path = run.folder / "spec" / "values.csv"
    # a run that wrote no table still gets its record, which lists every row as failed
    values, units = read_values(path) if path.exists() else (defaultdict(dict), {})
    return tables(crossing, run, values, units, load_rows(crossing.config))


def main(argv=None):
    arguments, runs = command_line("review.crossings", "Write the record of the corner crossings.",
                                   [(crossing.name, crossing.config) for crossing in (SINGLE, SPDT)], argv)
    blocks, found = [], []
    for crossing in (SINGLE, SPDT):
        body, problems = read_run(crossing, runs[crossing.name])
        blocks.append((crossing.begin, body))
        found += problems
    return finish("review.crossings", arguments.record, blocks, found)


if __name__ == "__main__":
    sys.exit(main())
