import argparse
import csv
import os
import re
from pathlib import Path

import numpy as np

from measure import rawfile
from measure.report import MeasureError, Parser, emit, run
from measure.twotone import intercept, tone_powers, worse_product
from measure.waveform import emf_for_dbm
from model import fit, runs

ROOT = Path(__file__).resolve().parents[1]
STANDINS = ROOT / "spice" / "mt_pwell.spice"
INDUCTOR = ROOT / "spice" / "mt_inductor.spice"

LINE_L = 0.75e-9
SOURCE_OHM = 50.0
LOAD_F = 150e-15
IL_POINT_HZ = 1e9
SWEEP = "lin 300 10meg 3g"

TONE_LOW = 995e6
TONE_HIGH = 1005e6
TONE_POWERS_DBM = [-16.0, -12.0, -8.0, -4.0, 0.0, 4.0, 8.0]
TONE_WINDOW_S = 200e-9      # the tone pair repeats every 200 ns
TONE_SETTLE_S = 400e-9      # three of the slowest p-well time constants
TONE_STEP_S = 4e-12

GATE_REFERENCE = "series"
# below this level of the channel terminals the off devices begin to invert
JUNCTION_LOWEST_V = -0.3
# rounding left after subtracting netlist wiring from a fitted constant
BODY_SLACK_F = 2e-15

# extracted net names that stand for nodes of the model
MODEL_NODES = {"RFI": "rfi", "RFA": "rfa", "RFB": "rfb", "xterm_t": "term_t", "xterm_mid": "term_mid",
               "xshunt1_mida": "shunt1_mid", "xshunt1_midb": "shunt1_mid",
               "xshunt2_mida": "shunt2_mid", "xshunt2_midb": "shunt2_mid"}
STATIC_NETS = {"GS", "GT", "VDNW", "VPW", "VSS", "VSST", "0"}
WIRE_PARAMETERS = {("rfi",): "wire_rfi", ("rfa",): "wire_rfa", ("rfb",): "wire_rfb",
                   ("rfa", "rfi"): "wire_rfi_rfa", ("rfa", "rfb"): "wire_rfa_rfb", ("rfb", "rfi"): "wire_rfi_rfb",
                   ("term_t",): "wire_term_t", ("term_mid",): "wire_term_mid",
                   ("shunt1_mid",): "wire_shunt1_mid", ("shunt2_mid",): "wire_shunt2_mid",
                   ("rfi", "term_t"): "wire_term_rt", ("term_mid", "term_t"): "wire_term_top",
                   ("rfa", "shunt1_mid"): "wire_shunt1_top", ("rfb", "shunt2_mid"): "wire_shunt2_top"}
DROPPED_LIMIT_F = 0.5e-15
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# WIRING FROM THE NETLIST
def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MeasureError(f"capacitor value {text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(netlist):
    for line in Path(netlist).read_text().splitlines():
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed capacitor line in {netlist}: {line.strip()[:60]}")
        first, second, value = match.groups()
        yield first, second, number(value)


def wiring(netlist):
    # Capacitors from an RF node to a static net, or between RF nodes, become the model's wiring.
    # Those that reach a gate or p-well are already in the gate and junction runs.
    values = {name: 0.0 for name in WIRE_PARAMETERS.values()}
    counted = 0
    dropped = 0.0
    for first, second, value in capacitors(netlist):
        nodes = [MODEL_NODES.get(net) for net in (first, second)]
        static = [net in STATIC_NETS for net in (first, second)]
        if nodes[0] and nodes[1]:
            key = tuple(sorted(set(nodes)))
        elif (nodes[0] and static[1]) or (nodes[1] and static[0]):
            key = (nodes[0] or nodes[1],)
        else:
            continue
        if key in WIRE_PARAMETERS:
            values[WIRE_PARAMETERS[key]] += value
            counted += 1
        else:
            dropped += value
    if counted == 0:
        raise MeasureError(f"no wiring capacitor of an RF node in {netlist}")
    # a few aF between nodes the model does not pair, such as RFI to the termination's middle
    if dropped > DROPPED_LIMIT_F:
        raise MeasureError(f"{dropped * 1e15:.3g} fF of wiring falls between nodes the model does not pair")
    return values, dropped


def well_wiring(netlist):
    grounded = {well: 0.0 for well in runs.WELLS}
    for first, second, value in capacitors(netlist):
        for well, other in ((first, second), (second, first)):
            if well in grounded and other in ("VSS", "VSST", "0"):
                grounded[well] += value
    return grounded


def device_widths(netlist):
    # drawn width of each path's first device, legs of a section taken together, in um
    per_well = {well: 0.0 for well in runs.WELLS}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[5] != "sky130_fd_pr__nfet_01v8":
            continue
        width = re.search(r"\bw=(\S+)", line, re.IGNORECASE)
        if fields[4] not in per_well or not width:
            raise MeasureError(f"unparsed RF device line in {netlist}: {line.strip()[:60]}")
        per_well[fields[4]] += number(width.group(1))
    widths = {}
    for path, info in runs.PATHS.items():
        widths[path] = sum(per_well[well] for well in info.wells[0])
        if widths[path] <= 0:
            raise MeasureError(f"no {path} device in {netlist}")
    return widths


# P-WELL STAND-INS
def standins(core):
    lines = ["mt_pwell stand-ins", f".include {core.header}", f".include {STANDINS}"]
    for well in runs.WELLS:
        lines.append(f"V{well} {well} 0 dc 0 ac 1")
    lines += [f"VVDNW VDNW 0 dc {core.vdd:.6g}", "XPWELL " + " ".join(runs.WELLS) + " VDNW mt_pwell",
              ".control", "set filetype=ascii",
              f"ac lin 1 {runs.SMALL_SIGNAL_HZ:g} {runs.SMALL_SIGNAL_HZ:g}",
              "write standins.raw " + " ".join(runs.source(well) for well in runs.WELLS), ".endc", ".end"]
    runs.simulate(core.folder, "standins", "\n".join(lines) + "\n", ["standins.raw"])
    vectors = rawfile.read(core.folder / "standins.raw")
    omega = 2 * np.pi * runs.SMALL_SIGNAL_HZ
    return {well: float(-np.imag(rawfile.vector(vectors, runs.source(well))[0]) / omega) for well in runs.WELLS}


# PARAMETERS
def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def parameters(data, ut, vdd):
    values = {"vdd": vdd}
    residuals = {}

    # Every path is the same device in the same fingers. The series device alone shows its
    # leakage, which in a stack hides under the drain-source resistors, so its threshold
    # parameters serve all four paths.
    channels = {}
    shared = None
    for path, info in runs.PATHS.items():
        sweep = data["channel"][path]
        channels[path] = fit.fit_channel(sweep["drain"], sweep["gate"], sweep["body"], sweep["current"], ut,
                                         stacked=info.devices == 2, resistor=path == "term", shared=shared)
        if shared is None:
            shared = {name: channels[path][name] for name in fit.THRESHOLD}
        residuals[f"channel_{path}"] = channels[path]["residual"]
        for name in fit.DEVICE:
            values[f"{path}_{name}"] = channels[path][name]
    values["term_rt"] = channels["term"]["rt"]
    for path in ("term", "shunt1", "shunt2"):
        values[f"{path}_rd"] = channels[path]["rd"]

    # gate charge, per um of width of the series device
    gate = data["gate"]["GS"]
    charge = fit.fit_gate_charge(gate["level"], gate["channel"])
    residuals["gate_charge"] = charge["residual"]
    widths = data["widths"]
    reference = widths[GATE_REFERENCE]
    for path, width in widths.items():
        scale = width / reference
        values[f"{path}_cov"] = charge["cov"] * scale
        values[f"{path}_cch"] = charge["cch"] * scale
        values[f"{path}_vtc"] = charge["vtc"]
        values[f"{path}_vsm"] = charge["vsm"]

    # Gate resistors from each bus's pole. Every gate resistor was sized to the same time
    # constant, so the GT bus is one pole and each path takes its share of the gate capacitance.
    series_pole = fit.fit_gate_pole(gate["frequency"], gate["admittance"])
    shunt_gate = data["gate"]["GT"]
    shunt_pole = fit.fit_gate_pole(shunt_gate["frequency"], shunt_gate["admittance"])
    residuals["gate_pole_gs"] = series_pole["residual"]
    residuals["gate_pole_gt"] = shunt_pole["residual"]
    gate_per_um = series_pole["gate"] / reference
    values["series_rg"] = series_pole["tau"] / series_pole["gate"]
    for path in ("term", "shunt1", "shunt2"):
        values[f"{path}_rg"] = shunt_pole["tau"] / (gate_per_um * widths[path])

    # Junctions from the share of each well's capacitance that reaches the channel terminals,
    # over the levels where no channel forms. Each well keeps a fixed part, which the model
    # places between body and channel, less the well's wiring to the grounds in the netlist.
    # The gate-to-body capacitance is the share that reaches the gates when the well is driven,
    # which in an on device is several times what the gate drives into the well.
    groups = {path: [well for wells in info.wells for well in wells] for path, info in runs.PATHS.items()}
    sweep = data["junction"]
    used = sweep["level"] >= JUNCTION_LOWEST_V
    junction = fit.fit_junctions(sweep["level"][used], {well: curve[used] for well, curve in sweep["channel"].items()},
                                 groups)
    residuals["junction"] = junction["residual"]
    values["junction_vbi"] = junction["vbi"]
    values["junction_m"] = junction["m"]
    reverse = sweep["level"] >= 0
    grounded = data["well_wiring"]
    for path, info in runs.PATHS.items():
        cj = junction["cj"][path]
        values[f"{path}_cj"] = cj * info.legs
        gate_body = {"off": [], "on": []}
        for index, wells in enumerate(info.wells, 1):
            split = {"cbx_off": 0.0, "cbx_on": 0.0, "cb_off": 0.0, "cb_on": 0.0}
            gate_off = sum(np.median(sweep["gate"][well][reverse]) for well in wells)
            gate_on = sum(sweep["on_gate"][well] for well in wells)
            gate_body["off"].append(gate_off)
            gate_body["on"].append(gate_on)
            for well in wells:
                # what is neither channel nor gate goes to ground, with the stand-in outside the core
                rest_off = np.median((sweep["capacitance"][well] - sweep["channel"][well] - sweep["gate"][well])[reverse])
                rest_on = sweep["on_capacitance"][well] - sweep["on_channel"][well] - sweep["on_gate"][well]
                outside = data["standins"][well] + grounded[well]
                split["cbx_off"] += junction["fixed"][well] - grounded[well]
                split["cbx_on"] += sweep["on_channel"][well] - 2 * cj - grounded[well]
                split["cb_off"] += rest_off + outside
                split["cb_on"] += rest_on + outside
            prefix = path if info.devices == 1 else f"{path}_{index}"
            for name, value in split.items():
                if value < -BODY_SLACK_F:
                    raise MeasureError(f"{prefix}_{name} comes out at {value * 1e15:.3g} fF")
                values[f"{prefix}_{name}"] = max(value, 0.0)
            suffix = "" if info.devices == 1 else str(index)
            values[f"{path}_rb{suffix}"] = parallel(*(data["rb"][well] for well in wells))
        values[f"{path}_cgb_off"] = float(np.mean(gate_body["off"]))
        values[f"{path}_cgb_on"] = float(np.mean(gate_body["on"]))

    values.update(data["wiring"])
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
    negative = [name for name, value in values.items() if value < 0 and not name.endswith(("vto", "vtc"))]
    if negative:
        raise MeasureError("negative model parameters: " + ", ".join(negative))
    return values, residuals


def model_card(values, en):
    text = " ".join(f"{name}={value:.8g}" for name, value in sorted(values.items()))
    return f".model switch mt_switch en={en} {text}"


# INSERTION LOSS
def insertion_loss(vectors, source):
    frequency = np.real(rawfile.vector(vectors, "frequency", source))
    gain = 2 * rawfile.vector(vectors, "v(rf_out)", source)
    loss = -20 * np.log10(np.abs(gain))
    index = int(np.argmin(np.abs(frequency - IL_POINT_HZ)))
    if abs(frequency[index] - IL_POINT_HZ) > 1.0:
        raise MeasureError(f"{source} has no point at {IL_POINT_HZ:g} Hz")
    return float(loss[index])


def port_lines(sources=("VSRC SRC 0 dc 0 ac 1",)):
    return list(sources) + [f"RSRC SRC RFI {SOURCE_OHM:g}", f"RLOAD RF_OUT 0 {SOURCE_OHM:g}",
                            f"CLOAD RF_OUT 0 {LOAD_F:g}"]


def core_loss(core):
    levels = core.bias(GS=core.vdd)
    lines = [f"mt_core on, source and load", f".include {core.header}", f".include {core.netlist}",
             f".include {STANDINS}", f".include {INDUCTOR}"]
    lines += [f"V{port} {port} 0 dc {levels[port]:.6g}" for port in ("GS", "GT", "VDNW", "VPW", "VSS", "VSST")]
    lines += ["XCORE " + " ".join(runs.PORTS) + " mt_core",
              "XPWELL " + " ".join(runs.WELLS) + " VDNW mt_pwell",
              f"XL1 RFA RFB mt_inductor l={LINE_L:g}", f"XL2 RFB RF_OUT mt_inductor l={LINE_L:g}"]
    lines += port_lines()
    lines += [".control", "set filetype=ascii", f"ac {SWEEP}", "write core_on.raw v(rf_out)", ".endc", ".end"]
    runs.simulate(core.folder, "core_on", "\n".join(lines) + "\n", ["core_on.raw"])
    return insertion_loss(rawfile.read(core.folder / "core_on.raw"), "core_on.raw")


def model_deck(title, core, card, control, sources=("VSRC SRC 0 dc 0 ac 1",)):
    lines = [title, f".include {core.header}", card, "NSWITCH RFI RF_OUT 0 switch"] + port_lines(sources)
    lines += [".control", "set filetype=ascii"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_loss(core, card):
    control = [f"ac {SWEEP}", "write model_on.raw v(rf_out)"]
    runs.simulate(core.folder, "model_on", model_deck("mt_switch model on", core, card, control), ["model_on.raw"])
    return insertion_loss(rawfile.read(core.folder / "model_on.raw"), "model_on.raw")


# TWO TONES
def two_tones(core, card):
    points = []
    for index, pin in enumerate(TONE_POWERS_DBM):
        amplitude = emf_for_dbm(pin)
        stop = TONE_SETTLE_S + TONE_WINDOW_S
        sources = [f"VSRC SRC TONE dc 0 sin(0 {amplitude:.8g} {TONE_LOW:g})",
                   f"VTONE TONE 0 dc 0 sin(0 {amplitude:.8g} {TONE_HIGH:g})"]
        control = ["option reltol=1e-6 abstol=1e-15 vntol=1e-9",
                   f"tran {TONE_STEP_S:g} {stop:g} 0 {TONE_STEP_S:g}",
                   f"write twotone_{index}.raw v(rf_out)"]
        deck = model_deck(f"mt_switch model two tones at {pin:g} dBm", core, card, control, sources)
        runs.simulate(core.folder, f"twotone_{index}", deck, [f"twotone_{index}.raw"])
        vectors = rawfile.read(core.folder / f"twotone_{index}.raw")
        powers = tone_powers(rawfile.vector(vectors, "time"), rawfile.vector(vectors, "v(rf_out)"),
                             TONE_LOW, TONE_HIGH, TONE_WINDOW_S)
        points.append((pin, *worse_product(powers)))

    with open(core.folder / "twotone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "fundamental_dbm", "im3_dbm"])
        writer.writerows(points)
    pin, fundamental, im3 = (np.array(column) for column in zip(*points))
    return intercept(pin, fundamental, im3)


# BENCH
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = Parser(prog="model.bench", description="Fits the switch model to the extracted core and runs it.")
    parser.add_argument("--osdi", required=True)
    arguments = parser.parse_args(argv)

    osdi = Path(arguments.osdi).resolve()
    if not osdi.is_file():
        raise MeasureError(f"no compiled model {osdi}")
    folder = Path(environment("SIGNOFF_DIR"))
    core = runs.Core(Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
                     float(environment("SIGNOFF_VDD")), folder)
    ut = fit.thermal_voltage(float(environment("SIGNOFF_TEMP")))
    runs.spiceinit(folder, osdi)

    # BLOCK RUNS ON THE EXTRACTED CORE
    data = {"channel": {path: runs.channel_sweeps(core, path) for path in runs.PATHS},
            "rb": runs.well_resistors(core),
            "junction": runs.junction_capacitance(core),
            "gate": {"GS": runs.gate_network(core, "GS"), "GT": runs.gate_network(core, "GT")},
            "standins": standins(core),
            "wiring": wiring(core.netlist)[0],
            "well_wiring": well_wiring(core.netlist),
            "widths": device_widths(core.netlist)}

    # FIT
    values, residuals = parameters(data, ut, core.vdd)
    card = model_card(values, en=1)
    (folder / "model.params").write_text(card + "\n" + model_card(values, en=0) + "\n")

    # MODEL AGAINST THE CORE
    core_il = core_loss(core)
    model_il = model_loss(core, card)
    tones = two_tones(core, card)

    figures = {"il_core_db": core_il, "il_model_db": model_il, "il_error_db": abs(model_il - core_il)}
    figures.update(tones)
    for name, value in residuals.items():
        figures[f"fit_{name}_pct"] = 100 * value
    figures["fit_residual_pct"] = 100 * max(residuals.values())
    emit(figures)


if __name__ == "__main__":
    run("model.bench", main)
