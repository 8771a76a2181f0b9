import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import rawfile
from measure.report import MeasureError

PORTS = ["RFI", "RFA", "RFB", "GS", "GT", "VDNW", "VPW", "VSS", "VSST", "PWS", "PWT1", "PWT2",
         "PW1A1", "PW1A2", "PW1B1", "PW1B2", "PW2A1", "PW2A2", "PW2B1", "PW2B2"]
CHANNEL_PORTS = ["RFI", "RFA", "RFB", "VSS", "VSST"]
GATE_PORTS = ["GS", "GT"]
WELLS = ["PWS", "PWT1", "PWT2", "PW1A1", "PW1A2", "PW1B1", "PW1B2", "PW2A1", "PW2A2", "PW2B1", "PW2B2"]

SMALL_SIGNAL_HZ = 100e3
DRAIN_START = 0.05
DRAIN_STEP = 0.1
DRAIN_STOP = 0.55
GATE_POINTS = 19
BODY_BIASES = [0.0, -0.5]
RB_BIAS = -0.3
JUNCTION_LEVELS = np.round(np.arange(-0.6, 1.5 + 1e-9, 0.15), 3)
GATE_SWEEP = "dec 10 1meg 3g"
RUN_LIMIT_S = 1800


@dataclass
class RFPath:
    name: str
    drive: str
    sense: str
    gate: str
    tracked: list
    wells: list                 # well ports of device 1, then device 2 (a stack), one for each leg

    @property
    def devices(self):
        return len(self.wells)

    @property
    def legs(self):
        return len(self.wells[0])


PATHS = {
    "series": RFPath("series", "RFI", "RFA", "GS", [], [["PWS"]]),
    "term": RFPath("term", "RFI", "VSST", "GT", ["RFA"], [["PWT1"], ["PWT2"]]),
    "shunt1": RFPath("shunt1", "RFA", "VSS", "GT", ["RFI"], [["PW1A1", "PW1B1"], ["PW1A2", "PW1B2"]]),
    "shunt2": RFPath("shunt2", "RFB", "VSS", "GT", [], [["PW2A1", "PW2B1"], ["PW2A2", "PW2B2"]]),
}


# DECKS
@dataclass
class Core:
    header: Path
    netlist: Path
    vdd: float
    folder: Path

    def bias(self, **levels):
        values = {port: 0.0 for port in PORTS}
        values["VDNW"] = self.vdd
        values.update(levels)
        return values

    def deck(self, title, levels, control, tracked=None):
        tracked = tracked or {}
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        for port in PORTS:
            if port in tracked:
                lines.append(f"E{port} {port} 0 {tracked[port]} 0 1")
            else:
                lines.append(f"V{port} {port} 0 dc {levels[port]:.6g}")
        lines.append("XCORE " + " ".join(PORTS) + " mt_core")
        lines += [".control", "set filetype=ascii", "set appendwrite"] + control + [".endc", ".end"]
        return "\n".join(lines) + "\n"


def spiceinit(folder, osdi=None):
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    if osdi is not None:
        lines.append(f"osdi '{Path(osdi).resolve()}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, outputs):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran past {RUN_LIMIT_S} s on {deck}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    for pattern in (r"^\s*Error", r"no such vector", r"simulation\(s\) aborted", r"doAnalyses:", r"singular matrix"):
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if found:
            line = text[found.start():].splitlines()[0]
            raise MeasureError(f"{log}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"ngspice wrote no {output} for {deck}")
    return log


def source(port):
    return f"i(v{port.lower()})"


# CHANNEL SWEEPS
def channel_sweeps(core, path):
    info = PATHS[path]
    levels = core.bias()
    tracked = {port: info.drive for port in info.tracked}
    gate_step = core.vdd / (GATE_POINTS - 1)
    control = []
    for body in BODY_BIASES:
        for wells in info.wells:
            for well in wells:
                control.append(f"alter @v{well.lower()}[dc]={body}")
        control.append(f"dc v{info.drive.lower()} {DRAIN_START} {DRAIN_STOP} {DRAIN_STEP}"
                       f" v{info.gate.lower()} 0 {core.vdd:.6g} {gate_step:.6g}")
        # the gate level is not written: ngspice reads v(gt) as a comparison
        control.append(f"write dc_{path}.raw v({info.drive.lower()}) {source(info.sense)}")
    simulate(core.folder, f"dc_{path}", core.deck(f"mt_core {path} channel", levels, control, tracked),
             [f"dc_{path}.raw"])

    plots = rawfile.read_plots(core.folder / f"dc_{path}.raw")
    if len(plots) != len(BODY_BIASES):
        raise MeasureError(f"dc_{path}.raw holds {len(plots)} sweeps, expected {len(BODY_BIASES)}")
    drains = round((DRAIN_STOP - DRAIN_START) / DRAIN_STEP) + 1
    gates = np.repeat(np.arange(GATE_POINTS) * gate_step, drains)
    drive, gate, current, body = [], [], [], []
    for bias, plot in zip(BODY_BIASES, plots):
        drive.append(rawfile.vector(plot.vectors, f"v({info.drive.lower()})"))
        current.append(rawfile.vector(plot.vectors, source(info.sense)))
        if drive[-1].size != gates.size:
            raise MeasureError(f"dc_{path}.raw sweep has {drive[-1].size} points, expected {gates.size}")
        gate.append(gates)
        body.append(np.full(gates.size, bias))
    return {"drain": np.real(np.concatenate(drive)), "gate": np.real(np.concatenate(gate)),
            "body": np.concatenate(body), "current": np.real(np.concatenate(current))}


# P-WELL RESISTORS
def well_resistors(core):
    levels = core.bias(**{well: RB_BIAS for well in WELLS})
    control = ["op", "write rb.raw " + " ".join(source(well) for well in WELLS)]
    simulate(core.folder, "rb", core.deck("mt_core p-well resistors", levels, control), ["rb.raw"])
    vectors = rawfile.read(core.folder / "rb.raw")
    # the well sits below VPW, so its source takes the resistor current in at its + terminal
    return {well: float(-RB_BIAS / np.real(rawfile.vector(vectors, source(well)))[0]) for well in WELLS}


# JUNCTION CAPACITANCE
def junction_capacitance(core):
    levels = core.bias()
    omega = 2 * np.pi * SMALL_SIGNAL_HZ
    sensed = " ".join(source(port) for port in CHANNEL_PORTS + GATE_PORTS)

    def each_well():
        lines = []
        for well in WELLS:
            lines += [f"alter @v{well.lower()}[acmag]=1",
                      f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}",
                      f"write junction.raw {source(well)} {sensed}",
                      f"alter @v{well.lower()}[acmag]=0"]
        return lines

    # every device off, channel terminals swept, then every device on at zero level
    control = []
    for level in JUNCTION_LEVELS:
        control += [f"alter @v{port.lower()}[dc]={level}" for port in CHANNEL_PORTS] + each_well()
    control += [f"alter @v{port.lower()}[dc]=0" for port in CHANNEL_PORTS]
    control += [f"alter @v{gate}[dc]={core.vdd:.6g}" for gate in ("gs", "gt")] + each_well()
    simulate(core.folder, "junction", core.deck("mt_core junction capacitance", levels, control), ["junction.raw"])

    plots = rawfile.read_plots(core.folder / "junction.raw")
    runs = (len(JUNCTION_LEVELS) + 1) * len(WELLS)
    if len(plots) != runs:
        raise MeasureError(f"junction.raw holds {len(plots)} runs, expected {runs}")

    # total capacitance of each well, and the shares that reach the channel terminals and the gates
    total = np.zeros((len(JUNCTION_LEVELS) + 1, len(WELLS)))
    channel = np.zeros_like(total)
    gate = np.zeros_like(total)
    for index, plot in enumerate(plots):
        level, well = divmod(index, len(WELLS))

        def share(ports):
            return sum(np.imag(rawfile.vector(plot.vectors, source(port))[0]) for port in ports) / omega

        total[level, well] = -np.imag(rawfile.vector(plot.vectors, source(WELLS[well]))[0]) / omega
        channel[level, well] = share(CHANNEL_PORTS)
        gate[level, well] = share(GATE_PORTS)

    def by_well(array, row):
        return {well: array[row, index] for index, well in enumerate(WELLS)}

    return {"level": JUNCTION_LEVELS.astype(float),
            "capacitance": by_well(total, slice(None, -1)), "channel": by_well(channel, slice(None, -1)),
            "gate": by_well(gate, slice(None, -1)),
            "on_capacitance": by_well(total, -1), "on_channel": by_well(channel, -1), "on_gate": by_well(gate, -1)}


# GATE CAPACITANCE AND GATE RESISTORS
def gate_network(core, gate):
    levels = core.bias()
    omega = 2 * np.pi * SMALL_SIGNAL_HZ
    gate_levels = np.linspace(0.0, core.vdd, GATE_POINTS)
    sensed = [source(port) for port in CHANNEL_PORTS]
    control = [f"alter @v{gate.lower()}[acmag]=1"]
    for level in gate_levels:
        control += [f"alter @v{gate.lower()}[dc]={level:.6g}",
                    f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}",
                    f"write gate_{gate.lower()}.raw " + " ".join(sensed)]
    control += [f"ac {GATE_SWEEP}", f"write gate_{gate.lower()}_sweep.raw {source(gate)}"]
    name = f"gate_{gate.lower()}"
    simulate(core.folder, name, core.deck(f"mt_core gate {gate}", levels, control),
             [f"{name}.raw", f"{name}_sweep.raw"])

    plots = rawfile.read_plots(core.folder / f"{name}.raw")
    if len(plots) != GATE_POINTS:
        raise MeasureError(f"{name}.raw holds {len(plots)} runs, expected {GATE_POINTS}")
    channel = [sum(np.imag(rawfile.vector(plot.vectors, source(port))[0]) for port in CHANNEL_PORTS) / omega
               for plot in plots]
    sweep = rawfile.read(core.folder / f"{name}_sweep.raw")
    return {"level": gate_levels, "channel": np.array(channel),
            "frequency": np.real(rawfile.vector(sweep, "frequency")),
            "admittance": -rawfile.vector(sweep, source(gate))}
