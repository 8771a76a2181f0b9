import argparse
import csv
import json
import math
import re
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import rawfile
from measure.compression import level_gains, level_label, stepped_levels
from measure.report import MeasureError
from measure.sparam import network_from_raw
from measure.switching import enable_edges
from measure.waveform import Waveform, delivered_dbm
from review.record import load_configs
from review.record import read_values as run_values

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc/datasheet.md"
PLOTS = ROOT / "doc/plots"
LAYOUT_PNG = PLOTS / "layout.png"
LAYOUT_SPDT_PNG = PLOTS / "layout_spdt.png"
DPI = 90
MAKER = "make datasheet"

SOURCES = {
    "sparam_on": "extracted",
    "sparam_off": "extracted",
    "sparam_off_return": "extracted",
    "compression": "extracted",
    "time_constants": "extracted core",
    "switching": "whole circuit, extracted",
    "feedthrough": "whole circuit, extracted",
    "idle": "whole circuit, extracted",
    "model": "model",
    "core_off": "extracted core alone",
    "driver_delay": "extracted driver",
    "well_settling": "extracted well bias",
    "macro_off_return": "extracted macro",
    "core_spdt_on": "extracted SPDT core alone",
    "driver_spdt_break": "extracted SPDT driver",
    "sparam": "extracted",
    "return_on": "extracted",
    "return_open": "extracted",
}
DRAWN_CELLS = ("mt_core", "mt_driver", "mt_well_bias")
SPDT_DRAWN_CELLS = ("mt_core_spdt", "mt_driver_spdt", "mt_well_bias")
MACRO_BUDGET_UM2 = 40000
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}

# Tones and products of the model bench
TONES = (995e6, 1005e6)
PRODUCTS = (985e6, 1015e6)
TONE_PERIOD = 200e-9                    # both tones repeat together every 1 / 5 MHz
SPECTRUM_RATE = 8e9


# RUN FILES
def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def need(path):
    if not path.is_file():
        raise MeasureError(f"no {shown(path)}")
    return path


def load_config(path):
    # corners, rows and benches of a configuration and of the files it includes, theirs first
    merged = {"corner": [], "spec": [], "bench": []}
    for config in load_configs(need(ROOT / path)):
        for key in merged:
            merged[key] += config.get(key, [])
    return merged


def read_values(run):
    try:
        return run_values(need(run / "spec/values.csv"))
    except ValueError as error:
        raise MeasureError(str(error)) from None


def printed(path):
    # Figures as a bench prints them, "name = number", whether from .meas or echo
    figures = {}
    pattern = r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
    for name, value in re.findall(pattern, need(path).read_text(errors="replace"), re.M | re.I):
        figures[name.lower()] = float(value)
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{shown(path)} prints no {name}")
    return figures[name]


def post_options(folder, *names):
    # The options that the run's own post command was given, so the plots read the raw
    # exactly as the bench's figures were read.
    words = shlex.split(need(folder / "post.log.cmd").read_text())
    command = shlex.split(words[words.index("-c") + 1])
    parser = argparse.ArgumentParser(add_help=False, allow_abbrev=False)
    for name in names:
        parser.add_argument(f"--{name}")
    options, _ = parser.parse_known_args(command)
    missing = [name for name in names if getattr(options, name.replace("-", "_")) is None]
    if missing:
        raise MeasureError(f"{shown(folder)}/post.log.cmd lacks --{', --'.join(missing)}")
    return {name.replace("-", "_"): getattr(options, name.replace("-", "_")) for name in names}


def check_extracted(report, run, drawn_cells=DRAWN_CELLS):
    for note in report["checks"]["spec"].get("notes", []):
        cells, colon, text = note.partition(":")
        if colon and "simulated from the SPICE netlist" in text:
            drawn = [name for name in cells.replace(",", " ").split() if name in drawn_cells]
            if drawn:
                raise MeasureError(f"{shown(run)} simulated {', '.join(drawn)} from the schematic, not the layout")


# NUMBERS
SCALES = {"uA": [(1, "uA"), (1e3, "nA"), (1e6, "pA")], "V": [(1, "V"), (1e3, "mV"), (1e6, "uV")]}


def scaled(unit, values):
    largest = max((abs(value) for value in values if value is not None), default=0)
    for factor, name in SCALES.get(unit, [(1, unit)]):
        if largest * factor >= 0.1:
            return factor, name
    return SCALES[unit][-1] if unit in SCALES else (1, unit)


def number(value, unit):
    if value is None:
        return ""
    if unit in ("dB", "dBm"):
        text = f"{value:.2f}"
        return f"+{text}" if unit == "dBm" and value > 0 else text
    if unit == "um2":
        return f"{value:,.0f}"
    return np.format_float_positional(value, precision=3, unique=False, fractional=False, trim="-")


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    sign = "+" if unit == "dBm" else ""
    if low is not None and high is not None:
        text = f"{low:{sign}g} to {high:{sign}g} {unit}"
    elif low is not None:
        text = f"at least {low:{sign}g} {unit}"
    else:
        text = f"at most {high:{sign}g} {unit}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# ROWS
def row_status(name, report):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            if item["status"] == "pass":
                return "met"
            return "pending" if item.get("pending") else "missed"
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith(f"stretch row {name}, "):
            verdict = note[len(f"stretch row {name}, "):].split(":")[0]
            return "met (stretch)" if verdict.startswith("met") else "missed (stretch)"
    raise MeasureError(f"report.json has no status for row {name}")


def summarize(spec, readings, corners, report, missing, sources=SOURCES):
    name = spec["name"]
    bench = spec["figure"].split(".")[0]
    if bench not in sources:
        raise MeasureError(f"no source is known for bench {bench} (row {name})")
    values, units = readings
    entries = values.get(name, {})
    parameter = spec.get("about", name)
    status = row_status(name, report)

    if not entries:
        if bench != "model":
            raise MeasureError(f"values.csv has no row {name}")
        missing.append(f"values.csv row {name} (bench model)")
        return [name, parameter, "", "not yet filled", "", spec.get("unit", ""), limit_text(spec), "", "model", status]

    unit = spec.get("unit", "")
    if units[name] != unit:
        raise MeasureError(f"row {name} has values in {units[name]}, not {unit}")

    if spec.get("samples"):
        samples = [value for where, value in entries.items() if " sample " in where]
        if len(samples) < spec["samples"]:
            raise MeasureError(f"row {name} has {len(samples)} samples, not {spec['samples']}")
        judged = samples
        low, typical, high = min(samples), None, max(samples)
        at = sorted({where.split(" sample ")[0] for where in entries if " sample " in where})
        parameter += f", {len(samples)} mismatch samples at {', '.join(at)}"
    else:
        expected = spec.get("corners", corners)
        found = entries
        absent = [corner for corner in expected if corner not in found]
        if absent:
            raise MeasureError(f"row {name} has no value at {', '.join(absent)}")
        judged = [found[corner] for corner in expected]
        typical = found["tt"] if "tt" in expected else None
        if len(expected) > 1:
            low, high = min(found[c] for c in expected), max(found[c] for c in expected)
        else:
            low = high = None
            parameter += f", {', '.join(expected)} only"

    factor, display = scaled(unit, [low, typical, high])
    cells = [number(None if value is None else value * factor, display) for value in (low, typical, high)]
    return [name, parameter, *cells, display, limit_text(spec), number(margin(spec, judged) * factor, "dB" if display == "dBm" else display),
            sources[bench], status]


def margin(spec, values):
    # distance of the worst value to the limit, negative where it is missed
    distances = []
    if spec.get("min") is not None:
        distances.append(min(values) - spec["min"])
    if spec.get("max") is not None:
        distances.append(spec["max"] - max(values))
    return min(distances)


def area(report, run):
    name = run.name
    value = report["figures"].get(f"{name}.area_um2")
    if value is None:
        raise MeasureError(f"{shown(run)}/report.json has no {name}.area_um2")
    return value


ROW_HEADER = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Margin", "Source", "Status"]


def judged_rows(run, readings, corners, missing, sources=SOURCES, drawn_cells=DRAWN_CELLS):
    # Every row of a run's configuration, summarized, and the run's report
    config = load_config(f"signoff/{run.name}.toml")
    report = json.loads(need(run / "report.json").read_text())
    check_extracted(report, run, drawn_cells)
    return report, [summarize(spec, readings, corners, report, missing, sources) for spec in config["spec"]]


def characteristics(run, cell_runs, readings, corners, missing):
    report, rows = judged_rows(run, readings, corners, missing)

    text = [
        f"From `signoff run signoff/{run.name}.toml`, whose verdict is SIGNOFF {report['verdict']}."
        " Min and max are taken over the five corners, typ is tt, and the margin is the distance from the worst"
        " value to the limit.",
        "",
        table(ROW_HEADER, rows),
    ]
    if report.get("not_run"):
        text += ["", f"That run left out: {', '.join(report['not_run'])}."]
    unfilled = [row[0] for row in rows if row[3] == "not yet filled"]
    if unfilled:
        text += ["", f"The model rows ({', '.join(unfilled)}) are not yet filled, because the run holds no figures"
                 " from a bench named model."]

    reports = {}
    for cell_run in cell_runs:
        cell_report, cell_rows = judged_rows(cell_run, read_values(cell_run), corners, missing, drawn_cells=())
        cell_rows.append([f"{cell_run.name}.area_um2", f"Area of {cell_run.name}", "",
                          number(area(cell_report, cell_run), "um2"), "", "um2", "", "", "layout", "recorded"])
        text += [
            "",
            f"From `signoff run signoff/{cell_run.name}.toml`, whose verdict is SIGNOFF {cell_report['verdict']}:",
            "",
            table(ROW_HEADER, cell_rows),
        ]
        reports[cell_run.name] = (cell_run, cell_report)
    return "\n".join(text), reports


# FIGURES THAT NO ROW JUDGES
FEEDTHROUGH_EDGES = [("rise", "EN rising"), ("fall", "EN falling")]
SPDT_FEEDTHROUGH_EDGES = [("en_rise", "EN rising"), ("sel_rise", "SEL rising"), ("sel_fall", "SEL falling"),
                          ("en_fall", "EN falling")]


def transients(ports, edges):
    # port, extreme, edge and the figure's name as the feedthrough benches print it
    for key, edge in edges:
        for port in ports:
            for extreme, short in (("highest", "max"), ("lowest", "min")):
                yield port, extreme, edge, f"{port.lower()}_{short}_{key}_mv"


def further_figures(run, corners):
    idle = {corner: printed(run / f"spec/idle/{corner}/run.log") for corner in corners}
    compression = {corner: printed(run / f"spec/compression/{corner}/post.log") for corner in corners}
    feedthrough = {corner: printed(run / f"spec/feedthrough/{corner}/run.log") for corner in corners}

    def spread(figures, name, folder, log):
        found = {corner: figure(figures[corner], name, run / f"spec/{folder}/{corner}/{log}") for corner in corners}
        return min(found.values()), found["tt"], max(found.values())

    rows = []
    for label, figures, name, folder, log, unit, source in (
        ("Static supply current, either state, every corner", idle, "idd_ua", "idle", "run.log", "uA", SOURCES["idle"]),
        ("P-well junction voltage at 1 uA, lowest well", compression, "forward_threshold_v", "compression",
         "post.log", "V", "extracted core"),
        *((f"{port}, {extreme} within 100 ns of {edge}", feedthrough, name, "feedthrough", "run.log", "mV",
           SOURCES["feedthrough"]) for port, extreme, edge, name in transients(("RF_IN", "RF_OUT"), FEEDTHROUGH_EDGES)),
    ):
        low, typical, high = spread(figures, name, folder, log)
        factor, display = scaled(unit, [low, typical, high])
        cells = [number(value * factor, display) for value in (low, typical, high)]
        rows.append([label, *cells, display, source, f"{folder}, {name}"])
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Source", "Bench, figure"], rows)


def input_power(run, corners):
    rows, crossings, below = [], {}, True
    for corner in corners:
        log = run / f"spec/compression/{corner}/post.log"
        figures = printed(log)
        text = log.read_text(errors="replace")
        power = figure(figures, "forward_bias_dbm", log)
        p1db = figure(figures, "p1db_dbm", log)
        reached = "forward_bias_dbm is the top level" not in text
        if reached:
            crossings[corner] = power
        below = below and p1db < power
        rows.append([
            corner,
            number(p1db, "dBm"),
            number(power, "dBm") if reached else f"not reached by {number(power, 'dBm')}",
            number(figure(figures, "forward_threshold_v", log), "V"),
        ])
    text = [table(["Corner", "P1dB (dBm)", "Forward-bias power (dBm)", "1 uA threshold (V)"], rows), ""]
    if crossings:
        corner = min(crossings, key=crossings.get)
        text.append(f"The lowest forward-bias power is {number(crossings[corner], 'dBm')} dBm at {corner}, which is"
                    " no input power rating, because device voltages are not read at these powers.")
        if below:
            text[-1] += " P1dB lies below the forward-bias power at every corner, so compression sets in first."
    else:
        text.append("No p-well reaches its threshold at any corner within the steps, so the compression bench"
                    " gives no forward-bias power and the input power at 1 GHz is not rated from it.")
    return "\n".join(text)


def conditions(corners):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}", corner.get("res", "typical")]
            for corner in corners]
    return table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], rows)


def layout_text(reports):
    rows = []
    for name, (run, report) in reports.items():
        checks = report["checks"]
        cells = [name]
        for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
            items = [item for item in checks[check]["items"] if item["name"] == name]
            if not items:
                raise MeasureError(f"the {name} run has no {label} item for {name}")
            cells.append(f"{items[0]['status']}, {items[0]['text']}")
        rows.append([cells[0], number(area(report, run), "um2"), *cells[1:]])
    text = [table(["Cell", "Area (um2)", "DRC", "LVS", "Extraction"], rows)]
    if "mt_macro" in reports:
        run, report = reports["mt_macro"]
        macro = area(report, run)
        text += ["", f"The macro covers {number(macro, 'um2')} um2 against a budget of {number(MACRO_BUDGET_UM2, 'um2')}"
                 " um2 (mt_macro.area_um2 of `signoff run signoff/mt_macro.toml`)."]
    spdt = [name for name in SPDT_DRAWN_CELLS if name in reports]
    if spdt:
        if len(spdt) != len(SPDT_DRAWN_CELLS):
            raise MeasureError(f"the SPDT's area needs the runs of {', '.join(SPDT_DRAWN_CELLS)}")
        total = sum(area(reports[name][1], reports[name][0]) for name in spdt)
        text += ["", f"The SPDT's drawn cells ({', '.join(spdt)}) cover {number(total, 'um2')} um2 together"
                 " (the sum of their area_um2 figures)."]
    return "\n".join(text)


# SPDT VARIANT
def spdt_characteristics(run, corners):
    report, rows = judged_rows(run, read_values(run), corners, [], drawn_cells=SPDT_DRAWN_CELLS)
    text = [
        f"From `signoff run signoff/{run.name}.toml`, whose verdict is SIGNOFF {report['verdict']}.",
        "",
        table(ROW_HEADER, rows),
    ]
    if report.get("not_run"):
        text += ["", f"That run left out: {', '.join(report['not_run'])}."]
    return "\n".join(text)


def spdt_further(run, corners):
    rows = []
    for label, bench, log, name, unit in (
        ("Static supply current, every state, every corner", "idle", "run.log", "idd_ua", "uA"),
        ("Break-before-make, SEL rising", "switching", "post.log", "bbm_sel_rise_ns", "ns"),
        ("Break-before-make, SEL falling", "switching", "post.log", "bbm_sel_fall_ns", "ns"),
        ("SEL rising to 90% at RF_OUT2", "switching", "post.log", "t_sel_rise_on_ns", "ns"),
        ("SEL falling to 90% at RF_OUT1", "switching", "post.log", "t_sel_fall_on_ns", "ns"),
        ("Highest p-well of throw 2's off series device over VDNW, +14 to +20 dBm", "compression", "post.log",
         "watch_well_peak_v", "V"),
        *((f"{port}, {extreme} within 100 ns of {edge}", "feedthrough", "run.log", name, "mV")
          for port, extreme, edge, name in transients(("RF_IN", "RF_OUT1", "RF_OUT2"), SPDT_FEEDTHROUGH_EDGES)),
    ):
        paths = {corner: run / f"spec/{bench}/{corner}/{log}" for corner in corners}
        found = {corner: figure(printed(path), name, path) for corner, path in paths.items()}
        low, typical, high = min(found.values()), found["tt"], max(found.values())
        factor, display = scaled(unit, [low, typical, high])
        cells = [number(value * factor, display) for value in (low, typical, high)]
        rows.append([label, *cells, display, SOURCES[bench], f"{bench}, {name}"])
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Source", "Bench, figure"], rows)


# PLOTS
def save(figure_, name):
    figure_.tight_layout()
    figure_.savefig(PLOTS / name, dpi=DPI)
    plt.close(figure_)


def sparam_plot(run, corners):
    figure_, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    entries = [(0, "on", (1, 0), "S21"), (0, "on", (0, 0), "S11"), (0, "on", (1, 1), "S22"),
               (1, "off", (1, 0), "S21"), (1, "off", (0, 0), "S11"), (1, "off", (1, 1), "S22")]
    limits = {("on", "S21"): -1.8, ("off", "S21"): -35, ("on", "S11"): -10, ("on", "S22"): -10, ("off", "S11"): -10}
    for corner in corners:
        networks = {state: network_from_raw(need(run / f"spec/sparam_{state}/{corner}/sparam.raw"))
                    for state in ("on", "off")}
        for index, (row, state, (out, into), label) in enumerate(entries):
            network = networks[state]
            axis = axes[row, index % 3]
            axis.plot(network.f / 1e9, network.s_db[:, out, into], color=COLORS[corner], label=corner,
                      linewidth=1.6 if corner == "tt" else 0.9, zorder=3 if corner == "tt" else 2)
    for index, (row, state, _, label) in enumerate(entries):
        axis = axes[row, index % 3]
        if (state, label) in limits:
            axis.axhline(limits[(state, label)], color="grey", linestyle=":")
        axis.set_title(f"{label}, {state}", fontsize=9)
        axis.set_ylabel("dB")
        if row == 1:
            axis.set_xlabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=7)
    figure_.suptitle(f"S-parameters, five corners (extracted core, {MAKER})", fontsize=10)
    save(figure_, "sparam_corners.png")


def compression_plot(run, corners):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        folder = run / f"spec/compression/{corner}"
        options = post_options(folder, "node", "freq", "reference-dbm", "reference-dwell", "start-dbm", "step-db",
                               "steps", "dwell", "window")
        levels, dwells = stepped_levels(float(options["start_dbm"]), float(options["step_db"]), int(options["steps"]),
                                        float(options["dwell"]), float(options["reference_dbm"]),
                                        float(options["reference_dwell"]))
        raw = need(folder / "compression.raw")
        vectors = rawfile.read(raw)
        time = rawfile.vector(vectors, "time", raw)
        out = rawfile.vector(vectors, options["node"], raw)
        power, gain = level_gains(time, out, float(options["freq"]), levels, dwells, float(options["window"]))
        left.plot(power[1:], gain[1:] - gain[0], marker=".", color=COLORS[corner], label=corner)

        # The bench prints the highest p-well over VDNW for every level
        log = folder / "post.log"
        figures = printed(log)
        peaks = [figure(figures, f"well_peak_{level_label(dbm)}_v", log) for dbm in power[1:]]
        right.plot(power[1:], peaks, marker=".", color=COLORS[corner], label=corner)
        right.axhline(figure(figures, "forward_threshold_v", log), color=COLORS[corner], linestyle=":", linewidth=0.9)
    left.axhline(-1, color="grey", linestyle=":")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("gain change at 1 GHz (dB)")
    left.legend(fontsize=7)
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("highest p-well over VDNW (V)")
    right.set_title("dotted: 1 uA junction voltage", fontsize=8)
    figure_.suptitle(f"Compression and p-well voltage at 1 GHz (extracted core, {MAKER})", fontsize=10)
    save(figure_, "compression_corners.png")


def switching_plot(run, corners):
    figure_, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for corner in corners:
        folder = run / f"spec/switching/{corner}"
        options = post_options(folder, "en", "out", "freq", "vemf")
        raw = need(folder / "switching.raw")
        vectors = rawfile.read(raw)
        time = rawfile.vector(vectors, "time", raw)
        rise, fall = enable_edges(time, rawfile.vector(vectors, options["en"], raw))
        out = Waveform(time, rawfile.vector(vectors, options["out"], raw), "output")
        centers, envelope = out.envelope(float(options["freq"]))
        with np.errstate(divide="ignore"):
            level = 20 * np.log10(2 * envelope / float(options["vemf"]))
        for axis, edge in zip(axes, (rise, fall)):
            axis.plot((centers - edge) * 1e9, level, color=COLORS[corner], label=corner,
                      linewidth=1.6 if corner == "tt" else 0.9, zorder=3 if corner == "tt" else 2)
    for axis, label in zip(axes, ("EN rising", "EN falling")):
        axis.axvline(0, color="grey", linestyle=":")
        axis.set_xlim(-10, 60)
        axis.set_xlabel(f"time from the 50% point of {label} (ns)")
        axis.set_title(label, fontsize=9)
    axes[0].set_ylim(-80, 5)
    axes[0].set_ylabel("RF_OUT envelope against the source (dB)")
    axes[1].legend(fontsize=7)
    figure_.suptitle(f"Switching at 1 GHz, -10 dBm (whole circuit, {MAKER})", fontsize=10)
    save(figure_, "switching_corners.png")


def feedthrough_plot(run):
    raw = need(run / "spec/feedthrough/tt/feedthrough.raw")
    vectors = rawfile.read(raw)
    time = rawfile.vector(vectors, "time", raw)
    rise, fall = enable_edges(time, rawfile.vector(vectors, "v(en)", raw))
    figure_, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, edge, label in zip(axes, (rise, fall), ("EN rising", "EN falling")):
        for node, port, style in (("v(rf_out)", "RF_OUT", "-"), ("v(rf_in)", "RF_IN", "--")):
            axis.plot((time - edge) * 1e9, rawfile.vector(vectors, node, raw) * 1e3, style, color="black",
                      linewidth=1.0, label=port)
        axis.axvline(0, color="grey", linestyle=":")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xlim(-5, 100)
        axis.set_xlabel(f"time from the 50% point of {label} (ns)")
        axis.set_title(label, fontsize=9)
    axes[0].set_ylabel("voltage (mV)")
    axes[1].legend(fontsize=7)
    figure_.suptitle(f"Switching transients with no RF signal, tt (whole circuit, {MAKER})", fontsize=10)
    save(figure_, "feedthrough.png")


def twotone_table(folder):
    path = need(folder / "twotone.csv")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"pin_dbm", "fundamental_dbm", "im3_dbm"}
        if not columns <= set(reader.fieldnames or []):
            raise MeasureError(f"{shown(path)} lacks a column of {', '.join(sorted(columns))}")
        rows = [{key: float(row[key]) for key in columns} for row in reader]
    if len(rows) < 2 or not all(math.isfinite(value) for row in rows for value in row.values()):
        raise MeasureError(f"{shown(path)} holds fewer than two runs or a value that is not finite")
    return rows


def spectrum(raw):
    vectors = rawfile.read(raw)
    wave = Waveform(rawfile.vector(vectors, "time", raw), rawfile.vector(vectors, "v(rf_out)", raw), "output")
    periods = math.floor((wave.stop - wave.start) / 2 / TONE_PERIOD)
    if periods < 1:
        raise MeasureError(f"{shown(raw)} is shorter than two tone periods of {TONE_PERIOD:g} s")
    window = periods * TONE_PERIOD
    count = math.ceil(window * SPECTRUM_RATE)
    _, samples = wave.sample(wave.stop - window, wave.stop, count)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    return np.fft.rfftfreq(count, window / count), delivered_dbm(np.maximum(amplitude, 1e-12))


def twotone_plot(run, corners, values, missing):
    folders = {corner: run / f"spec/model/{corner}" for corner in corners}
    absent = [str(shown(folder / "twotone.csv")) for folder in folders.values()
              if not (folder / "twotone.csv").is_file()]
    iip3 = values.get("iip3", {})
    if absent or "tt" not in iip3:
        missing += absent
        return False

    figure_, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    rows = twotone_table(folders["tt"])
    top = max(range(len(rows)), key=lambda index: rows[index]["pin_dbm"])
    freq, power = spectrum(need(folders["tt"] / f"twotone_{top}.raw"))
    near = (freq > 0.95e9) & (freq < 1.05e9)
    left.vlines(freq[near] / 1e6, -160, power[near], color="black", linewidth=0.8)
    for tone in TONES + PRODUCTS:
        index = int(np.argmin(np.abs(freq - tone)))
        left.annotate(f"{power[index]:.1f}", (freq[index] / 1e6, power[index]), fontsize=7,
                      textcoords="offset points", xytext=(0, 3), ha="center")
    left.set_ylim(-160, None)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("power into 50 ohm (dBm)")
    left.set_title(f"Two tones at {number(rows[top]['pin_dbm'], 'dBm')} dBm each, tt", fontsize=9)

    for corner in corners:
        rows = twotone_table(folders[corner])
        pin = np.array([row["pin_dbm"] for row in rows])
        right.plot(pin, [row["fundamental_dbm"] for row in rows], "o", color=COLORS[corner], markersize=3, label=corner)
        right.plot(pin, [row["im3_dbm"] for row in rows], "s", color=COLORS[corner], markersize=3)

    # Slope 1 and slope 3 through the reported intercept at tt
    rows = twotone_table(folders["tt"])
    gain = float(np.mean([row["fundamental_dbm"] - row["pin_dbm"] for row in rows]))
    span = np.linspace(min(row["pin_dbm"] for row in rows) - 5, iip3["tt"] + 3, 50)
    right.plot(span, span + gain, color="grey", linewidth=0.8)
    right.plot(span, 3 * (span - iip3["tt"]) + iip3["tt"] + gain, color="grey", linewidth=0.8)
    right.plot([iip3["tt"]], [iip3["tt"] + gain], "x", color="black")
    right.set_xlabel("input power per tone (dBm)")
    right.set_ylabel("output power (dBm)")
    right.set_title(f"IIP3 {number(iip3['tt'], 'dBm')} dBm at tt (circles tones, squares products)", fontsize=9)
    right.legend(fontsize=7)
    figure_.suptitle(f"Two-tone test at 995 and 1005 MHz (model, {MAKER})", fontsize=10)
    save(figure_, "twotone_model.png")
    return True


def curves(has_model):
    text = [
        "![S-parameters at the five corners](plots/sparam_corners.png)",
        "",
        "S21, S11 and S22, on and off, from 10 MHz to 3 GHz at the five corners (extracted core, sparam_on and"
        " sparam_off). The dotted lines are the limits.",
        "",
        "![Compression and p-well voltage at 1 GHz](plots/compression_corners.png)",
        "",
        "Gain change against the 0 dBm reference level and the highest p-well voltage over VDNW at each power"
        " step, at the five corners (extracted core, compression bench). The dotted lines on the right are each"
        " corner's 1 uA junction voltage.",
        "",
        "![Switching at 1 GHz](plots/switching_corners.png)",
        "",
        "Envelope of RF_OUT at 1 GHz and -10 dBm as EN rises and falls, at the five corners (whole circuit,"
        " switching bench).",
        "",
        "![Switching transients with no RF signal](plots/feedthrough.png)",
        "",
        "Voltage at RF_OUT and RF_IN as EN rises and falls with no RF signal, RF_IN on 50 ohm and RF_OUT on 50 ohm"
        " and 150 fF, at tt (whole circuit, feedthrough bench).",
        "",
    ]
    if has_model:
        text += [
            "![Two-tone test of the model](plots/twotone_model.png)",
            "",
            "Output spectrum at tt for the highest input power of the run, and the tones and third-order products"
            " against input power at the five corners (model bench).",
        ]
    else:
        text.append("The two-tone spectrum and the IIP3 curves of the model are not yet made, because the run has no"
                    " twotone.csv from a bench named model.")
    return "\n".join(text)


# DATASHEET TEXT
def fill(text, name, body, runs):
    begin = f"<!-- BEGIN GENERATED {name}: generated by {MAKER} from signoff run {runs}; do not edit -->"
    pattern = re.compile(rf"<!-- BEGIN GENERATED {name}:[^\n]*-->\n.*?<!-- END GENERATED {name} -->", re.S)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"doc/datasheet.md must hold exactly one marker pair for the generated block {name}")
    return pattern.sub(lambda _: f"{begin}\n{body}\n<!-- END GENERATED {name} -->", text)


def main():
    if len(sys.argv) < 3:
        raise MeasureError("usage: datasheet.py MIKRO_THROW_RUN CELL_RUN [CELL_RUN ...]")
    run, *cell_runs = (ROOT / argument for argument in sys.argv[1:])
    spdt_runs = [folder for folder in cell_runs if folder.name == "mikro_throw_spdt"]
    cell_runs = [folder for folder in cell_runs if folder.name != "mikro_throw_spdt"]
    if len(spdt_runs) != 1:
        raise MeasureError("give the run of signoff/mikro_throw_spdt.toml once among the runs")
    for folder in (run, *cell_runs, *spdt_runs):
        if not (folder / "report.json").is_file():
            raise MeasureError(f"no sign-off run in {shown(folder)}; make it with"
                               f" `signoff run signoff/{folder.name}.toml`")
    corner_list = load_config(f"signoff/{run.name}.toml")["corner"]
    corners = [corner["name"] for corner in corner_list]
    need(LAYOUT_PNG)
    need(LAYOUT_SPDT_PNG)
    missing = []

    sparam_plot(run, corners)
    compression_plot(run, corners)
    switching_plot(run, corners)
    feedthrough_plot(run)
    values, units = read_values(run)
    has_model = twotone_plot(run, corners, values, missing)

    electrical, reports = characteristics(run, cell_runs, (values, units), corners, missing)
    main_run = f"signoff/{run.name}.toml"
    cell_configs = ", ".join(f"signoff/{cell_run.name}.toml" for cell_run in cell_runs)
    text = need(DATASHEET).read_text()
    text = fill(text, "conditions", conditions(corner_list), main_run)
    text = fill(text, "input-power", input_power(run, corners), main_run)
    text = fill(text, "characteristics", electrical, f"{main_run}, {cell_configs}")
    text = fill(text, "further", further_figures(run, corners), main_run)
    text = fill(text, "curves", curves(has_model), main_run)
    text = fill(text, "layout", layout_text(reports), cell_configs)
    spdt_run = f"signoff/{spdt_runs[0].name}.toml"
    text = fill(text, "spdt-characteristics", spdt_characteristics(spdt_runs[0], corners), spdt_run)
    text = fill(text, "spdt-further", spdt_further(spdt_runs[0], corners), spdt_run)
    DATASHEET.write_text(text)

    if missing:
        raise MeasureError("the run lacks the model, so doc/datasheet.md marks its rows and plots as not yet filled."
                           " Missing: " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
