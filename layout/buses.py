import sys
from collections import defaultdict
from pathlib import Path

BUSES = ("GS", "GT", "VDNW", "VPW")
CELLS = ("mt_core", "mt_driver", "mt_well_bias")


def net_capacitance(path):
    # Every capacitor of an extracted netlist counts on both its nets
    total = defaultdict(float)
    lines = Path(path).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"buses: {path} holds no subcircuit")
    for line in lines:
        if line[:1] in "Cc":
            words = line.split()
            if len(words) < 4:
                raise SystemExit(f"buses: {path}: unparsed capacitor line: {line}")
            total[words[1].upper()] += float(words[3])
            total[words[2].upper()] += float(words[3])
    return total


def main(folder):
    macro = net_capacitance(Path(folder) / "mt_macro.spice")
    cells = [net_capacitance(Path(folder) / f"{cell}.spice") for cell in CELLS]
    print("bus macro_fF cells_fF bus_fF")
    for bus in BUSES:
        if bus not in macro:
            raise SystemExit(f"buses: the macro's extraction has no net {bus}")
        inside = sum(cell.get(bus, 0.0) for cell in cells)
        print(f"{bus} {macro[bus] * 1e15:.2f} {inside * 1e15:.2f} {(macro[bus] - inside) * 1e15:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted")
