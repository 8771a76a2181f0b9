from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.report import MeasureError


@dataclass
class Plot:
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags.split()


def read_plots(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"no raw file {path}") from None
    except IsADirectoryError:
        raise MeasureError(f"{path} is a folder, not a raw file") from None

    lines = text.splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = _parse_plot(lines, position, path)
        plots.append(plot)

    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def read(path, plot=None):
    plots = read_plots(path)
    if plot is None:
        return plots[-1].vectors
    if isinstance(plot, int):
        try:
            return plots[plot].vectors
        except IndexError:
            raise MeasureError(f"{path} has {len(plots)} plots, no plot {plot}") from None

    matches = [each for each in plots if each.name.lower() == plot.lower()]
    if not matches:
        names = ", ".join(each.name for each in plots)
        raise MeasureError(f"{path} has no plot '{plot}' (has {names})")
    return matches[-1].vectors


def vector(vectors, name, source="raw file"):
    # ngspice writes node voltages as v(node); take a node named either way.
    key = name.strip().lower()
    candidates = [key]
    if key.startswith("v(") and key.endswith(")"):
        candidates.append(key[2:-1])
    else:
        candidates.append(f"v({key})")

    for candidate in candidates:
        if candidate in vectors:
            values = vectors[candidate]
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"vector '{name}' in {source} holds NaN or infinite values")
            return values

    names = sorted(vectors)
    shown = ", ".join(names[:12]) + (", ..." if len(names) > 12 else "")
    raise MeasureError(f"no vector '{name}' in {source} (has {shown})")


# WRITING
def write(path, vectors, plotname="Transient Analysis", title="measure.rawfile", append=False):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = columns[0].size
    if any(column.shape != (points,) for column in columns):
        raise MeasureError("vectors to write differ in length")
    is_complex = any(np.iscomplexobj(column) for column in columns)

    def number(value):
        if is_complex:
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    kinds = {"time": "time", "frequency": "frequency"}
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{number(columns[0][point])}")
        lines += [f"\t{number(column[point])}" for column in columns[1:]]
        lines.append("")

    with open(path, "a" if append else "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# PARSING
def _parse_plot(lines, position, path):
    header = {}
    while True:
        if position >= len(lines):
            raise MeasureError(f"{path} ends inside a header")
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path} line {position}: not a raw file header line: {line.strip()[:60]}")
        key = key.strip().lower()
        if key == "binary":
            raise MeasureError(f"{path} is a binary raw file; write it after 'set filetype=ascii'")
        if key == "variables":
            break
        header[key] = value.strip()

    try:
        name = header.get("plotname", "")
        flags = header.get("flags", "real").lower()
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} line {position}: header lacks a valid variable or point count") from None
    if count < 1 or points < 0:
        raise MeasureError(f"{path} line {position}: header counts {count} variables and {points} points")

    names = []
    for _ in range(count):
        if position >= len(lines):
            raise MeasureError(f"{path} ends inside the variable list")
        fields = lines[position].split()
        position += 1
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path} line {position}: bad variable line")
        names.append(fields[1].lower())

    if position >= len(lines) or lines[position].strip().lower() != "values:":
        raise MeasureError(f"{path} line {position + 1}: expected 'Values:'")
    position += 1

    # Values up to the next plot
    end = position
    while end < len(lines) and not _is_header(lines[end]):
        end += 1

    plot = Plot(name=name, flags=flags)
    plot.vectors = _parse_values(lines[position:end], names, points, plot.complex, path, name)
    return plot, end


def _is_header(line):
    return line[:1].isalpha()


def _parse_values(lines, names, points, is_complex, path, plot_name):
    count = len(names)
    width = 1 + count * (2 if is_complex else 1)
    text = " ".join(lines)
    if is_complex:
        text = text.replace(",", " ")
    tokens = text.split()
    where = f"{path} plot '{plot_name}'"

    if len(tokens) != width * points:
        found = len(tokens) / width
        raise MeasureError(
            f"{where} is cut short or garbled: header promises {points} points, values hold {found:g}"
        )
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise MeasureError(f"{where} holds a value that is not a number") from None

    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{where} has point indices out of order")

    values = table[:, 1:]
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]

    vectors = {}
    for column, vector_name in enumerate(names):
        vectors.setdefault(vector_name, values[:, column].copy())
    return vectors
