import numpy as np
import pytest

from measure.report import MeasureError
from model import bench

NETLIST = """* The cells of bench model
.subckt mt_core RFI RFA RFB GS GT VDNW VPW VSS VSST PWS
Cw0 RFI VSS 3f
Cw1 RFA RFI 11.25f
Cw2 VSS RFA 2e-15
Cw3 RFA xshunt1_mida 9.5f
Cw4 RFA xshunt1_midb 9.5f
Cw5 GT RFB 2.3f
Cw6 PWS RFI 1.8f
Cw7 PWS VSS 5.7f
Cw8 xseries_g1 GS 3.5f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_wiring_lands_on_the_model_nodes(tmp_path):
    values, dropped = bench.wiring(write(tmp_path, NETLIST))
    assert values["wire_rfi"] == pytest.approx(3e-15)
    assert values["wire_rfa"] == pytest.approx(2e-15)
    assert values["wire_rfb"] == pytest.approx(2.3e-15)
    assert values["wire_rfi_rfa"] == pytest.approx(11.25e-15)
    assert values["wire_shunt1_top"] == pytest.approx(19e-15)
    assert dropped == 0


def test_wells_keep_only_their_ground_wiring(tmp_path):
    grounded = bench.well_wiring(write(tmp_path, NETLIST))
    assert grounded["PWS"] == pytest.approx(5.7e-15)
    assert grounded["PWT1"] == 0


def test_wiring_refuses_a_garbled_capacitor(tmp_path):
    with pytest.raises(MeasureError):
        bench.wiring(write(tmp_path, NETLIST.replace("Cw0 RFI VSS 3f", "Cw0 RFI VSS")))
    with pytest.raises(MeasureError):
        bench.wiring(write(tmp_path, NETLIST.replace("3f", "3q")))


def test_wiring_refuses_a_large_unpaired_capacitor(tmp_path):
    with pytest.raises(MeasureError):
        bench.wiring(write(tmp_path, NETLIST + "Cw9 RFI xterm_mid 2f\n"))
    values, dropped = bench.wiring(write(tmp_path, NETLIST + "Cw9 RFI xterm_mid 0.03f\n"))
    assert dropped == pytest.approx(0.03e-15)


def test_wiring_refuses_a_netlist_without_rf_capacitors(tmp_path):
    with pytest.raises(MeasureError):
        bench.wiring(write(tmp_path, ".subckt mt_core RFI\nCw0 GS VSS 1f\n.ends\n"))


def test_insertion_loss_reads_the_point_at_one_gigahertz():
    frequency = np.linspace(10e6, 3e9, 300)
    out = np.full(frequency.size, 0.5 + 0j)
    out[np.argmin(np.abs(frequency - 1e9))] = 0.25
    loss = bench.insertion_loss({"frequency": frequency + 0j, "v(rf_out)": out}, "test")
    assert loss == pytest.approx(-20 * np.log10(0.5), abs=1e-9)


def test_insertion_loss_needs_the_point():
    frequency = np.linspace(10e6, 0.9e9, 100)
    with pytest.raises(MeasureError):
        bench.insertion_loss({"frequency": frequency + 0j, "v(rf_out)": np.ones(100) + 0j}, "test")


def test_device_widths_add_up_each_first_device(tmp_path):
    lines = [".subckt mt_core RFI RFA"]
    lines += [f"X{index} RFI xseries_g1 RFA PWS sky130_fd_pr__nfet_01v8 w=5 l=0.15" for index in range(24)]
    lines += [f"X{index + 30} xterm_t xterm_g1 xterm_mid PWT1 sky130_fd_pr__nfet_01v8 w=5 l=0.15" for index in range(32)]
    for well in ("PW1A1", "PW1B1"):
        lines += [f"X{well}{index} RFA g mid {well} sky130_fd_pr__nfet_01v8 w=5 l=0.15" for index in range(12)]
    lines += [f"X2A{index} RFB g mid PW2A1 sky130_fd_pr__nfet_01v8 w=5 l=0.15" for index in range(24)]
    lines.append(".ends")
    widths = bench.device_widths(write(tmp_path, "\n".join(lines) + "\n"))
    assert widths == {"series": 120.0, "term": 160.0, "shunt1": 120.0, "shunt2": 120.0}


def test_device_widths_refuse_a_missing_path(tmp_path):
    text = ".subckt mt_core\nX0 RFI g RFA PWS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n"
    with pytest.raises(MeasureError):
        bench.device_widths(write(tmp_path, text))
