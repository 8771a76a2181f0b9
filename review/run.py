import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from review.peaks import DEVICES, worst

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/mikro_throw.limits.toml"
RUNS = Path("build/review")
TIMEOUT_S = 900

ISOLATION_LIMIT_DB = 35.0
GATE_RATING_V = 1.8
FORWARD_LIMIT_V = 0.4
DROP_LIMIT_DB = 1.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
# A models run with no cell on its schematic closes with "Configured netlists"
CLOSING_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of ([^;]*)|Extracted netlists|Configured netlists);",
                          re.MULTILINE)
DRAWN_CELLS = ("mt_core", "mt_driver", "mt_well_bias")
NETLIST_LINES = [
    "The core, the driver and the well bias are simulated from their extracted netlists, which hold capacitance only",
    "and so leave out substrate coupling.",
]


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Configuration:
    path: str
    drawn: tuple  # cells that must not run from their schematics


REVIEW = Configuration("review/review.toml", DRAWN_CELLS)


@dataclass
class Case:
    bench: str
    corner: str
    params: dict
    expected: list
    figures: dict = field(default_factory=dict)
    error: str = ""
    configuration: Configuration = REVIEW
    schematic: list = field(default_factory=list)  # cells named by signoff's closing line

    @property
    def tag(self):
        return "_".join([self.corner] + [f"{name}_{value}" for name, value in self.params.items()])

    @property
    def failed(self):
        return bool(self.error)


# FIGURES FROM A RUN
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


def read_figures(folder, bench):
    runs = sorted((folder / "spec" / bench).glob("*/post.log"))
    if len(runs) != 1:
        raise RecordError(f"expected one post.log under {folder / 'spec' / bench}, found {len(runs)}")
    return parse_figures(runs[0].read_text(errors="replace"), str(runs[0]))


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


def schematic_cells(text):
    # None when signoff printed no closing line, as then the netlists it ran are unknown
    match = CLOSING_LINE.search(text)
    if not match:
        return None
    return re.findall(r"\w+", match[1] or "")


def short(text):
    # A record must not name this machine's paths, so the folder an error points to goes.
    text = re.sub(r";? see \S+$", "", text.strip())
    return text.replace(f"{ROOT}/", "")


def failed_runs(log, benches, where=r"\S+"):
    # signoff prints one line for each run, "BENCH WHERE: " and its figures as name=value, or in
    # their place the reason why the run gave none. Gives (bench, where, reason) of each failure.
    pattern = re.compile(rf"^({'|'.join(map(re.escape, benches))}) ({where}): (.*)$")
    failures = []
    for line in log.splitlines():
        match = pattern.match(line)
        if match and not re.match(r"\w+=\S", match[3]):
            failures.append((match[1], match[2], short(match[3])))
    return failures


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


def netlist_problem(text, drawn_cells=DRAWN_CELLS):
    # A configuration that lost a layout key would fall back to the schematic without a word.
    cells = schematic_cells(text)
    if cells is None:
        return "signoff printed no closing line"
    drawn = [name for name in drawn_cells if name in cells]
    if len(drawn) == 1:
        return f"{drawn[0]} ran from its schematic, not from its layout"
    if drawn:
        return f"{join(drawn)} ran from their schematics, not from their layouts"
    return None


def failure_text(result):
    # Keep the line that carries the error
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    text = next((line for line in lines if "error" in line.lower() or "exited" in line), "")
    return short(text or (lines[0] if lines else f"signoff exited with {result.returncode} and printed nothing"))


# SIMULATION
def simulate(case):
    folder = RUNS / case.bench / case.tag
    command = [
        "signoff", "sim", case.configuration.path, case.bench, "--corner", case.corner,
        "--samples", "0", "-j", "1", "--out", str(folder),
    ]
    for name, value in case.params.items():
        command += ["--at", f"{name}={value}"]

    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        case.error = f"no result within {TIMEOUT_S} s"
        return case
    if result.returncode != 0:
        case.error = failure_text(result)
        return case
    problem = netlist_problem(result.stdout, case.configuration.drawn)
    if problem:
        case.error = problem
        return case
    case.schematic = schematic_cells(result.stdout)

    try:
        case.figures = read_figures(ROOT / folder, case.bench)
        check_figures(case.figures, case.expected)
    except (RecordError, OSError) as error:
        case.error = str(error).replace(f"{ROOT}/", "")
    return case


def simulate_all(cases, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for case in pool.map(simulate, cases):
            state = f"failed: {case.error}" if case.failed else "done"
            print(f"{case.bench} {case.tag}: {state}", flush=True)
    return cases


# SHARED RETURN
RETURN_FIGURES = ["iso_db", "iso_1g_db", "iso_3g_db", "s11_db"]
RETURN_RESISTANCES = [0.1, 0.5, 1.0]
RETURN_INDUCTANCES = [0.0, 40e-12, 100e-12]


def returns_cases():
    return [
        Case("returns", "tt", {"apart": apart, "l_ret": f"{inductance:g}", "r_ret": f"{resistance:g}"}, RETURN_FIGURES)
        for apart in (0, 1)
        for inductance in RETURN_INDUCTANCES
        for resistance in RETURN_RESISTANCES
    ]


def return_estimate_db(resistance, inductance, freq=3e9):
    impedance = abs(complex(resistance, 2 * math.pi * freq * inductance))
    return 20 * math.log10(50 / impedance)


def returns_record(cases):
    lines = [
        "Generated by review/run.py through `make returns`, so edit the script rather than this file.",
        "",
        "# Shared ground return",
        "",
        "The termination of mikro-throw returns to its own pin VSST, and the shunt sections return to VSS.",
        "The two are joined off the chip. When the switch is open the termination carries the input current,",
        "so any return impedance Z that VSST shares with VSS lifts the shunt ground by about Z/50 of the input.",
        "That voltage reaches RF_OUT through the on shunts and sets a floor under the isolation.",
        "",
        "We ran the switch-off S-parameter bench with the DUT's VSS and VSST returned to the bench ground",
        "through R_ret in series with L_ret. In the shared wiring both pins are joined and then go through one",
        "R+L. In the apart wiring each pin has its own R+L. Port 1 is at RF_IN and port 2 at RF_OUT, both 50 ohm,",
        "with 150 fF on RF_OUT, EN low through 1 kohm, and a linear sweep of 400 points from 10 MHz to 3 GHz.",
        "",
        "## Results",
        "",
        "All figures are at corner tt and come from `make returns`.",
        *NETLIST_LINES,
        f"The limit is {ISOLATION_LIMIT_DB:g} dB of isolation over the band. The estimate column is",
        "20 log(50/|R_ret + j 2 pi 3 GHz L_ret|), which applies to the shared wiring only.",
        "",
        "| Wiring | R_ret (ohm) | L_ret (pH) | Isolation, worst (dB) | At 1 GHz (dB) | At 3 GHz (dB) | Estimate at 3 GHz (dB) | S11, worst (dB) | 35 dB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        apart = int(case.params["apart"])
        resistance = float(case.params["r_ret"])
        inductance = float(case.params["l_ret"])
        estimate = "" if apart else f"{return_estimate_db(resistance, inductance):.1f}"
        head = f"| {'apart' if apart else 'shared'} | {resistance:g} | {inductance * 1e12:g} |"
        if case.failed:
            lines.append(f"{head} failed | | | {estimate} | | {cell(case.error)} |")
            continue
        figures = case.figures
        verdict = "met" if figures["iso_db"] >= ISOLATION_LIMIT_DB else "**missed**"
        lines.append(
            f"{head} {figures['iso_db']:.2f} | {figures['iso_1g_db']:.2f} | {figures['iso_3g_db']:.2f} |"
            f" {estimate} | {figures['s11_db']:.2f} | {verdict} |"
        )

    lines += ["", "## Findings", ""]
    missed = [case for case in cases if not case.failed and case.figures["iso_db"] < ISOLATION_LIMIT_DB]
    if missed:
        lines.append(f"These combinations miss the {ISOLATION_LIMIT_DB:g} dB isolation limit.")
        lines.append("")
        for case in missed:
            lines.append(f"- {describe_return(case)}, {case.figures['iso_db']:.2f} dB")
    else:
        lines.append(f"Every combination that ran meets the {ISOLATION_LIMIT_DB:g} dB isolation limit.")
    lines.append("")

    forty = [
        case for case in cases
        if not case.failed and not int(case.params["apart"]) and math.isclose(float(case.params["l_ret"]), 40e-12)
    ]
    if forty:
        readings = join(f"{case.figures['iso_3g_db']:.2f} dB with {float(case.params['r_ret']):g} ohm" for case in forty)
        kept = [f"{float(case.params['r_ret']):g} ohm" for case in forty if case.figures["iso_3g_db"] >= ISOLATION_LIMIT_DB]
        verdict = f"The estimate holds with {join(kept)} in series." if kept else "The estimate does not hold."
        lines += [
            "By hand, 40 pH is the largest shared inductance that keeps 35 dB at 3 GHz. With 40 pH shared the",
            f"bench gives {readings} at 3 GHz. {verdict}",
            "",
        ]

    apart_missed = [case for case in missed if int(case.params["apart"])]
    if not apart_missed and any(not case.failed and int(case.params["apart"]) for case in cases):
        lines += [
            "With the returns apart, every combination that ran keeps the limit, so it is the impedance that",
            "VSST and VSS share, not the impedance of each return, that sets the floor.",
            "",
        ]
    lines += failures_section(cases)
    return "\n".join(lines).rstrip() + "\n"


def describe_return(case):
    wiring = "apart" if int(case.params["apart"]) else "shared"
    return f"{wiring}, {float(case.params['r_ret']):g} ohm, {float(case.params['l_ret']) * 1e12:g} pH"


# LARGE SIGNAL BELOW 100 MHZ
LOWFREQ_CORNERS = ["tt", "ff_cold", "ff_hot"]
LOWFREQ_FREQS = [10e6, 100e6]
LOWFREQ_POWERS = [3, 7]
REFERENCE_DBM = -10
LOWFREQ_FIGURES = (
    [f"gate_channel_{device}_v" for device in DEVICES]
    + [f"forward_bias_{device}_v" for device in DEVICES]
    + ["gain_db", "settle_drift_v"]
)


def lowfreq_case(corner, freq, power, enable):
    params = {"freq": f"{freq:g}", "pin": f"{power:g}", "enable": enable}
    return Case("lowfreq", corner, params, LOWFREQ_FIGURES)


def lowfreq_cases(make_case=lowfreq_case):
    cases = []
    for corner in LOWFREQ_CORNERS:
        for freq in LOWFREQ_FREQS:
            cases.append(make_case(corner, freq, REFERENCE_DBM, 1))
            for power in LOWFREQ_POWERS:
                for enable in (1, 0):
                    cases.append(make_case(corner, freq, power, enable))
    return cases


def gain_drop_db(reference_db, gain_db):
    return reference_db - gain_db


def device_label(device):
    cell, name = device.rsplit("_", 1)
    return f"{cell.replace('_', ' ')} {name.upper()}"


def case_label(case):
    state = "on" if int(case.params["enable"]) else "off"
    return f"{case.corner} | {mhz(case)} | {dbm(case)} | {state}"


def mhz(case):
    return f"{float(case.params['freq']) / 1e6:g} MHz"


def dbm(case):
    return f"{float(case.params['pin']):+g} dBm"


def stress(case, devices=DEVICES):
    gate = worst({device: case.figures[f"gate_channel_{device}_v"] for device in devices})
    forward = worst({device: case.figures[f"forward_bias_{device}_v"] for device in devices})
    return gate, forward


def gain_drops(cases):
    references = {
        (case.corner, case.params["freq"]): case
        for case in cases
        if float(case.params["pin"]) == REFERENCE_DBM
    }
    drops = {}
    for case in cases:
        if not int(case.params["enable"]) or float(case.params["pin"]) == REFERENCE_DBM or case.failed:
            continue
        reference = references.get((case.corner, case.params["freq"]))
        if reference is None or reference.failed:
            continue
        drops[case.tag] = gain_drop_db(reference.figures["gain_db"], case.figures["gain_db"])
    return drops


def lowfreq_record(cases):
    drops = gain_drops(cases)
    measured = [case for case in cases if float(case.params["pin"]) != REFERENCE_DBM]
    references = [case for case in cases if float(case.params["pin"]) == REFERENCE_DBM]

    lines = [
        "Generated by review/run.py through `make lowfreq`, so edit the script rather than this file.",
        "",
        "# Large signals below 100 MHz",
        "",
        "At 1 GHz the gates and p-wells of the RF devices ride on the signal, because their resistors isolate",
        "them from the bias. At the corners below, the gate time constants are 3 to 8 ns and the p-well time",
        "constants 75 to 130 ns, so below about 100 MHz both stop following. The full RF swing then lands",
        "across the gate oxide and the p-well junctions of each device. Here we find how much input power the",
        "switch can take there.",
        "",
        "## Bench",
        "",
        "The bench follows the compression bench. A sine EMF drives RF_IN through 50 ohm, RF_OUT is loaded by",
        "50 ohm in parallel with 150 fF, and EN is driven high (on) or low (off) through 1 kohm. Each run settles",
        "for 400 ns, over three times the slowest p-well time constant at tt, and three periods more. The next",
        "four periods are measured, with 200 time points a period. We compare the peaks of the two halves of",
        "that window to show the wells had settled.",
        "",
        "For each RF device we take, over the measured periods, these peaks.",
        "",
        "- Gate-channel voltage, the larger of |V(gate) - V(drain)| and |V(gate) - V(source)|, with the gate",
        "  node after the gate resistor.",
        "- Junction forward bias, the larger of V(p-well) - V(drain) and V(p-well) - V(source).",
        "",
        "The gain drop compares the gain at +3 and +7 dBm with the gain at -10 dBm at the same frequency and",
        "corner, switch on. In the off state we give the isolation at the stated power instead.",
        "",
        "## Results",
        "",
        "All figures come from `make lowfreq`.",
        *NETLIST_LINES,
        "Powers are available source power.",
        f"Values over {GATE_RATING_V:g} V of gate-channel voltage, {FORWARD_LIMIT_V:g} V of forward bias or"
        f" {DROP_LIMIT_DB:g} dB of gain drop are in bold.",
        "",
        "| Corner | Frequency | Power | State | Worst gate-channel | Peak (V) | Worst junction | Forward bias (V) | Gain drop (dB) | Isolation (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in measured:
        if case.failed:
            lines.append(f"| {case_label(case)} | failed | | | | | {cell(case.error)} |")
            continue
        (gate_device, gate_v), (forward_device, forward_v) = stress(case)
        on = int(case.params["enable"])
        if on:
            drop = drops.get(case.tag)
            drop_text = "no reference" if drop is None else bold(f"{drop:.2f}", drop > DROP_LIMIT_DB)
            isolation_text = ""
        else:
            drop_text = ""
            isolation_text = f"{-case.figures['gain_db']:.1f}"
        lines.append(
            f"| {case_label(case)} | {device_label(gate_device)} | {bold(f'{gate_v:.3f}', gate_v > GATE_RATING_V)} |"
            f" {device_label(forward_device)} | {bold(f'{forward_v:.3f}', forward_v > FORWARD_LIMIT_V)} |"
            f" {drop_text} | {isolation_text} |"
        )

    lines += [
        "",
        "The gain at -10 dBm, switch on, is the reference for the gain drop.",
        "",
        "| Corner | Frequency | Gain at -10 dBm (dB) |",
        "|---|---|---|",
    ]
    for case in references:
        value = f"failed, {cell(case.error)}" if case.failed else f"{case.figures['gain_db']:.3f}"
        lines.append(f"| {case.corner} | {mhz(case)} | {value} |")

    settled = [case.figures["settle_drift_v"] for case in cases if not case.failed]
    if settled:
        lines += [
            "",
            f"The peaks of the two halves of each window differ by at most {max(settled) * 1e3:.2g} mV over all runs.",
        ]

    lines += ["", "## Ratings", ""]
    lines += ratings_paragraph(measured, drops, corner_supplies())

    lines += ["", "## Peaks per device", ""]
    header = "| Corner | Frequency | Power | State | " + " | ".join(device_label(device) for device in DEVICES) + " |"
    rule = "|---|---|---|---|" + "---|" * len(DEVICES)
    for title, kind, limit in (
        ("Gate-channel voltage (V)", "gate_channel", GATE_RATING_V),
        ("Junction forward bias (V)", "forward_bias", FORWARD_LIMIT_V),
    ):
        lines += [f"### {title}", "", header, rule]
        for case in measured:
            if case.failed:
                lines.append(f"| {case_label(case)} |" + " failed |" * len(DEVICES))
                continue
            values = [case.figures[f"{kind}_{device}_v"] for device in DEVICES]
            lines.append(f"| {case_label(case)} | " + " | ".join(bold(f"{value:.3f}", value > limit) for value in values) + " |")
        lines.append("")

    lines += failures_section(cases)
    return "\n".join(lines).rstrip() + "\n"


def cell(text):
    return " ".join(text.split()).replace("|", "\\|")


def bold(text, flagged):
    return f"**{text}**" if flagged else text


def ratings_paragraph(measured, drops, supplies):
    done = [case for case in measured if not case.failed]
    lines = [
        f"The nfet_01v8 devices have a nominal rating of {GATE_RATING_V:g} V across the gate oxide. We hold the"
        f" p-well junctions to {FORWARD_LIMIT_V:g} V of forward bias and the gain to {DROP_LIMIT_DB:g} dB of drop.",
        "",
    ]

    shown = [f"{supplies[corner]:g} V at {corner}" for corner in LOWFREQ_CORNERS if corner in supplies]
    over = [corner for corner in LOWFREQ_CORNERS if supplies.get(corner, 0) > GATE_RATING_V]
    if shown:
        text = f"An on device has the supply across its gate oxide before any signal arrives, {join(shown)}."
        if over:
            text += f" At {join(over)} every on device is over {GATE_RATING_V:g} V with no signal at all."
        lines += [text, ""]

    for name, limit, unit, kind in (
        ("gate-channel voltage", GATE_RATING_V, "V", 0),
        ("junction forward bias", FORWARD_LIMIT_V, "V", 1),
    ):
        found = False
        for state, enable in (("on", 1), ("off", 0)):
            hits = [case for case in done if int(case.params["enable"]) == enable and stress(case)[kind][1] > limit]
            if not hits:
                continue
            found = True
            devices = list(dict.fromkeys(device_label(stress(case)[kind][0]) for case in hits))
            worst_text = f"{join(devices)} {'is the worst device' if len(devices) == 1 else 'are the worst devices'}"
            lines += [f"In the {state} state, {name} exceeds {limit:g} {unit} {where_text(hits)}. {capital(worst_text)} there.", ""]
        if not found and done:
            lines += [f"No case takes {name} over {limit:g} {unit}.", ""]

    on = [case for case in done if case.tag in drops]
    if on:
        largest = max(on, key=lambda case: drops[case.tag])
        over_drop = [case for case in on if drops[case.tag] > DROP_LIMIT_DB]
        if over_drop:
            lines.append(f"The gain drops by more than {DROP_LIMIT_DB:g} dB {where_text(over_drop)}.")
        else:
            lines.append(f"The gain drop stays within {DROP_LIMIT_DB:g} dB in every case.")
        lines.append(
            f"The largest is {drops[largest.tag]:.2f} dB, at {largest.corner}, {mhz(largest)} and {dbm(largest)}."
        )
    return lines


def where_text(cases):
    by_corner = {}
    for case in cases:
        by_freq = by_corner.setdefault(case.corner, {})
        by_freq.setdefault(mhz(case), []).append(f"{float(case.params['pin']):+g}")

    def spots(by_freq):
        powers = list(by_freq.values())
        if len(by_freq) == len(LOWFREQ_FREQS) and all(each == powers[0] for each in powers):
            if len(powers[0]) == len(LOWFREQ_POWERS):
                return "at both frequencies and powers"
            return f"for {join(powers[0])} dBm at both frequencies"
        return "for " + join(f"{freq} at {join(each)} dBm" for freq, each in by_freq.items())

    groups = {}
    for corner, by_freq in by_corner.items():
        groups.setdefault(spots(by_freq), []).append(corner)
    return join(f"at {join(corners)} {text}" for text, corners in groups.items())


def join(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def capital(text):
    return text[:1].upper() + text[1:]


def corner_supplies(path=ROOT / LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle).get("corner", [])}


# FAILURES
def failures_section(cases):
    failed = [case for case in cases if case.failed]
    if not failed:
        return []
    lines = ["## Failed runs", "", "These combinations gave no result, and their figures are missing above.", ""]
    lines += [f"- {case.corner}, {format_params(case.params)}: {case.error}" for case in failed]
    return lines + [""]


def format_params(params):
    return ", ".join(f"{name}={value}" for name, value in params.items())


# COMMAND LINE
RUNS_BY_NAME = {
    "returns": (returns_cases, returns_record, "doc/review_returns.md"),
    "lowfreq": (lowfreq_cases, lowfreq_record, "doc/review_lowfreq.md"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.run", description="Run a design-review sweep through signoff sim.")
    parser.add_argument("run", choices=sorted(RUNS_BY_NAME))
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff sim calls at once, one core each")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        parser.error("use 1 to 3 jobs")

    make_cases, make_record, record = RUNS_BY_NAME[arguments.run]
    shutil.rmtree(ROOT / RUNS / arguments.run, ignore_errors=True)
    cases = simulate_all(make_cases(), arguments.jobs)

    (ROOT / record).write_text(make_record(cases))
    failed = [case for case in cases if case.failed]
    print(f"wrote {record}: {len(cases) - len(failed)} of {len(cases)} runs complete")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
