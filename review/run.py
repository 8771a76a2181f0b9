import argparse
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from measure.peaks import DEVICES, OFF_SERIES, SPDT_DEVICES, worst
from review.record import ROOT, NETLIST_HEADINGS, Run, bold, failed_row, finish, marker, short, table, titled

RUNS = Path("build/review")
TIMEOUT_S = 900
REVIEW = "review/review.toml"
SPDT = "review/spdt.toml"

ISOLATION_LIMIT_DB = 35.0
GATE_RATING_V = 1.8
FORWARD_LIMIT_V = 0.4
DROP_LIMIT_DB = 1.0


@dataclass
class Case:
    bench: str
    corner: str
    params: dict
    expected: list
    configuration: str = REVIEW
    figures: dict = field(default_factory=dict)
    error: str = ""
    log: str = ""  # what signoff printed

    @property
    def tag(self):
        return "_".join([self.corner] + [f"{name}_{value}" for name, value in self.params.items()])

    @property
    def failed(self):
        return bool(self.error)

    def run(self):
        return Run(self.tag, self.configuration, ROOT / RUNS / self.bench / self.tag, self.log)

    def value(self, name):
        return float(self.params[name])


# SIMULATION
def failure_text(result):
    # Keep the line that carries the error
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    text = next((line for line in lines if "error" in line.lower() or "exited" in line), "")
    return short(text or (lines[0] if lines else f"signoff exited with {result.returncode} and printed nothing"))


def simulate(case):
    command = ["signoff", "sim", case.configuration, case.bench, "--corner", case.corner, "--samples", "0", "-j", "1",
               "--out", str(RUNS / case.bench / case.tag)]
    for name, value in case.params.items():
        command += ["--at", f"{name}={value}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        case.error = f"no result within {TIMEOUT_S} s"
        return case
    case.log = result.stdout
    run = case.run()
    _, problem = run.netlists()
    _, figures, error = run.single(case.bench, case.expected)
    if result.returncode != 0:
        case.error = failure_text(result)
    elif problem:
        case.error = problem
    else:
        case.figures, case.error = figures, error
    return case


def simulate_all(cases, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for case in pool.map(simulate, cases):
            print(f"{case.bench} {case.tag}: {f'failed: {case.error}' if case.failed else 'done'}", flush=True)
    return cases


# SHARED TABLES
def netlists_section(cases):
    # cases that ran on the same netlists share a row
    groups = {}
    for case in cases:
        row, _ = case.run().netlists()
        groups.setdefault(tuple(row[1:]), []).append(case)
    rows = [[f"{len(group)} of {len(cases)}", *key] for key, group in groups.items()]
    return "Netlists", table(["Runs", *NETLIST_HEADINGS[1:]], rows)


def problems(cases):
    return [f"{case.bench} {case.tag}: {case.error}" for case in cases if case.failed]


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
    return 20 * math.log10(50 / abs(complex(resistance, 2 * math.pi * freq * inductance)))


def returns_tables(cases):
    headings = ["Wiring", "R_ret (ohm)", "L_ret (pH)", "Isolation, worst (dB)", "At 1 GHz (dB)", "At 3 GHz (dB)",
                "Estimate at 3 GHz (dB)", "S11, worst (dB)", "35 dB"]
    rows = []
    for case in cases:
        apart, resistance, inductance = case.value("apart"), case.value("r_ret"), case.value("l_ret")
        estimate = "" if apart else f"{return_estimate_db(resistance, inductance):.1f}"
        head = ["apart" if apart else "shared", f"{resistance:g}", f"{inductance * 1e12:g}"]
        if case.failed:
            rows.append(failed_row(head, len(headings), case.error))
            continue
        figures = case.figures
        met = figures["iso_db"] >= ISOLATION_LIMIT_DB
        rows.append(head + [f"{figures[name]:.2f}" for name in ("iso_db", "iso_1g_db", "iso_3g_db")]
                    + [estimate, f"{figures['s11_db']:.2f}", "met" if met else "**missed**"])
    return [netlists_section(cases), ("Isolation", table(headings, rows))], problems(cases)


# LARGE SIGNAL BELOW 100 MHZ
LOWFREQ_CORNERS = ["tt", "ff_cold", "ff_hot"]
LOWFREQ_FREQS = [10e6, 100e6]
LOWFREQ_POWERS = [3, 7]
REFERENCE_DBM = -10


@dataclass(frozen=True)
class LowFrequency:
    name: str
    bench: str
    configuration: str
    devices: dict
    states: dict  # EN: state
    columns: tuple  # (heading, figure, sign, EN values that give it)
    off_series: bool = False  # the SPDT's off series device has a table of its own

    def expected(self, enable):
        figures = [f"{kind}_{device}_v" for kind in ("gate_channel", "forward_bias") for device in self.devices]
        figures += [figure for _, figure, _, states in self.columns if enable in states]
        figures += ["settle_drift_v", "points"]
        if self.off_series:
            figures += [f"{OFF_SERIES}_id_peak_ma", f"{OFF_SERIES}_fingers"]
        return list(dict.fromkeys(figures))

    def cases(self):
        cases = []
        for corner in LOWFREQ_CORNERS:
            for freq in LOWFREQ_FREQS:
                levels = [(REFERENCE_DBM, 1)] + [(power, enable) for power in LOWFREQ_POWERS for enable in (1, 0)]
                for power, enable in levels:
                    params = {"freq": f"{freq:g}", "pin": f"{power:g}", "enable": enable}
                    cases.append(Case(self.bench, corner, params, self.expected(enable), self.configuration))
        return cases

    def label(self, case):
        return [case.corner, f"{case.value('freq') / 1e6:g} MHz", f"{case.value('pin'):+g} dBm",
                self.states[int(case.params["enable"])]]


LOWFREQ = LowFrequency("lowfreq", "lowfreq", REVIEW, DEVICES, {1: "on", 0: "off"},
                       (("Gain (dB)", "gain_db", 1, (1,)), ("Isolation (dB)", "gain_db", -1, (0,))))
SPDT_LOWFREQ = LowFrequency(
    "spdt-lowfreq", "spdt_lowfreq", SPDT, SPDT_DEVICES, {1: "throw 1 on", 0: "both off"},
    (("Gain at RF_OUT1 (dB)", "gain_db", 1, (1,)), ("Isolation at RF_OUT1 (dB)", "isolation_out1_db", 1, (0,)),
     ("Isolation at RF_OUT2 (dB)", "isolation_out2_db", 1, (0, 1))),
    off_series=True,
)


def gain_drops(cases):
    references = {(case.corner, case.params["freq"]): case for case in cases if case.value("pin") == REFERENCE_DBM}
    drops = {}
    for case in cases:
        reference = references.get((case.corner, case.params["freq"]))
        if case.failed or not int(case.params["enable"]) or case is reference or not reference or reference.failed:
            continue
        drops[case.tag] = reference.figures["gain_db"] - case.figures["gain_db"]
    return drops


def stress(case, devices):
    gate = worst({device: case.figures[f"gate_channel_{device}_v"] for device in devices})
    forward = worst({device: case.figures[f"forward_bias_{device}_v"] for device in devices})
    return gate, forward


def device_label(device):
    cell, name = device.rsplit("_", 1)
    return f"{cell.replace('_', ' ')} {name.upper()}"


def over(value, limit):
    # Judge a voltage as shown, so that 1.80002 V reads 1.800 and is within 1.8 V
    return float(f"{value:.3f}") > limit


def volts(value, limit):
    return bold(f"{value:.3f}", over(value, limit))


def ratings_table(sweep, cases, drops):
    # For each frequency and rule, the highest power up to which every run held it, over the
    # corners whose runs all gave figures; the corners with a failed run are shown apart.
    rules = [("gate-channel", f"{GATE_RATING_V:g} V", lambda case: over(stress(case, sweep.devices)[0][1], GATE_RATING_V)),
             ("junction forward bias", f"{FORWARD_LIMIT_V:g} V",
              lambda case: over(stress(case, sweep.devices)[1][1], FORWARD_LIMIT_V)),
             ("gain drop", f"{DROP_LIMIT_DB:g} dB", lambda case: drops.get(case.tag, 0) > DROP_LIMIT_DB)]
    rules.append(("every rule", "all three", lambda case: any(breaks(case) for _, _, breaks in rules[:3])))
    powers = sorted({case.value("pin") for case in cases})
    rows = []
    for freq in LOWFREQ_FREQS:
        runs = [case for case in cases if case.value("freq") == freq]
        failed = sorted({case.corner for case in runs if case.failed}, key=LOWFREQ_CORNERS.index)
        covered = [corner for corner in LOWFREQ_CORNERS if corner not in failed and any(c.corner == corner for c in runs)]
        for name, limit, breaks in rules:
            held, missed, where = None, None, []
            for power in powers:
                where = [case.corner for case in runs if case.value("pin") == power and not case.failed and breaks(case)]
                if where:
                    missed = power
                    break
                held = power
            rows.append([f"{freq / 1e6:g} MHz", name, limit, "none" if held is None else f"{held:+g}",
                         "none" if missed is None else f"{missed:+g}", ", ".join(dict.fromkeys(where)),
                         ", ".join(covered) or "none", ", ".join(failed) or "none"])
    headings = ["Frequency", "Rule", "Limit", "Held up to (dBm)", "First missed at (dBm)", "Corners that miss there",
                "Corners covered", "Corners with a failed run"]
    return table(headings, rows)


def lowfreq_tables(sweep, cases):
    drops = gain_drops(cases)
    label = sweep.label

    def rows(headings, cells):
        return table(headings, [failed_row(label(case), len(headings), case.error) if case.failed
                                else label(case) + cells(case) for case in cases])

    head = ["Corner", "Frequency", "Power", "State"]
    runs = rows(head + ["Time points", "Settle drift (mV)"],
                lambda case: [f"{case.figures['points']:.0f}", f"{case.figures['settle_drift_v'] * 1e3:.3f}"])

    def stress_cells(case):
        (gate_device, gate_v), (forward_device, forward_v) = stress(case, sweep.devices)
        enable = int(case.params["enable"])
        columns = [f"{sign * case.figures[figure]:.2f}" if enable in states else ""
                   for _, figure, sign, states in sweep.columns]
        drop = drops.get(case.tag)
        return [device_label(gate_device), volts(gate_v, GATE_RATING_V), device_label(forward_device),
                volts(forward_v, FORWARD_LIMIT_V), "" if drop is None else bold(f"{drop:.2f}", drop > DROP_LIMIT_DB),
                *columns]

    stresses = rows(head + ["Worst gate-channel", "Peak (V)", "Worst junction", "Forward bias (V)", "Gain drop (dB)",
                            *[heading for heading, *_ in sweep.columns]], stress_cells)
    sections = [netlists_section(cases), ("Runs", runs), ("Stress, gain and isolation", stresses),
                ("Ratings", ratings_table(sweep, cases, drops))]
    if sweep.off_series:
        sections.append(("Throw 2 series device", rows(
            head + ["Peak drain current (mA)", "Fingers", "Gate-channel (V)", "Forward bias (V)"],
            lambda case: [f"{case.figures[f'{OFF_SERIES}_id_peak_ma']:.3f}", f"{case.figures[f'{OFF_SERIES}_fingers']:.0f}",
                          volts(case.figures[f"gate_channel_{OFF_SERIES}_v"], GATE_RATING_V),
                          volts(case.figures[f"forward_bias_{OFF_SERIES}_v"], FORWARD_LIMIT_V)])))
    for title, kind, limit in (("Gate-channel voltage per device (V)", "gate_channel", GATE_RATING_V),
                               ("Junction forward bias per device (V)", "forward_bias", FORWARD_LIMIT_V)):
        headings = head + [device_label(device) for device in sweep.devices]
        sections.append((title, table(headings, [
            label(case) + (["failed"] * len(sweep.devices) if case.failed else
                           [volts(case.figures[f"{kind}_{device}_v"], limit) for device in sweep.devices])
            for case in cases])))
    return sections, problems(cases)


# COMMAND LINE
SWEEPS = {
    "returns": ("returns", returns_cases, returns_tables, "doc/review_returns.md"),
    "lowfreq": ("lowfreq", LOWFREQ.cases, lambda cases: lowfreq_tables(LOWFREQ, cases), "doc/review_lowfreq.md"),
    "spdt-lowfreq": ("spdt_lowfreq", SPDT_LOWFREQ.cases, lambda cases: lowfreq_tables(SPDT_LOWFREQ, cases),
                     "doc/review_spdt_lowfreq.md"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.run", description="Run a design-review sweep and write its tables.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("-j", "--jobs", type=int, default=3, help="signoff sim calls at once, one core each")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        parser.error("use 1 to 3 jobs")

    bench, make_cases, make_tables, record = SWEEPS[arguments.sweep]
    shutil.rmtree(ROOT / RUNS / bench, ignore_errors=True)
    cases = simulate_all(make_cases(), arguments.jobs)
    sections, found = make_tables(cases)
    begin = marker("review/run.py", arguments.sweep)
    return finish("review.run", ROOT / record, [(begin, titled(sections))], found)


if __name__ == "__main__":
    sys.exit(main())
