import pytest

from layout.wireloads import port_loads, read_cell, spdt_loads, write_spdt


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


# KRON REDUCTION
def test_floating_inner_net_leaves_the_series_capacitance(tmp_path):
    ports, capacitors = read_cell(netlist(tmp_path, ".subckt cell A B\nC1 A n1 3e-15\nC2 n1 B 6e-15\nC3 A B 1e-15\n.ends\n"))
    loads = port_loads(ports, capacitors)
    assert loads[("A", "B")] == pytest.approx(1e-15 + 2e-15, rel=1e-6)


def test_ports_continue_on_plus_lines(tmp_path):
    ports, _ = read_cell(netlist(tmp_path, ".subckt cell A B\n+ C D\nC1 A D 1e-15\n.ends\n"))
    assert ports == ["A", "B", "C", "D"]


@pytest.mark.parametrize("text", [".subckt cell A B\n.ends\n", "C1 A B 1e-15\n", ".subckt cell A B\nC1 A B\n.ends\n", ".subckt cell A B\nC1 A B 1f\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        read_cell(netlist(tmp_path, text))


# SPDT MAPPING
def test_each_kind_of_net_lands_where_the_spdt_has_it():
    loads = spdt_loads({
        ("RFA", "VSS"): 4e-15,
        ("RFI", "RFA"): 3e-15,
        ("VDNW", "VSS"): 5e-15,
        ("VSST", "PWT1"): 7e-15,
        ("GT", "VSST"): 1e-15,
    })
    assert loads[("RFA1", "VSS1")] == loads[("RFA2", "VSS2")] == 4e-15
    assert loads[("RFA1", "RFI")] == loads[("RFA2", "RFI")] == 3e-15
    assert loads[("VDNW", "VSS")] == 10e-15
    assert loads[("PWT1", "VSST")] == 7e-15
    assert loads[("GTT", "VSST")] == 1e-15
    assert ("RFA", "VSS") not in loads and ("GT1", "VSST") not in loads


def test_unknown_net_fails():
    with pytest.raises(SystemExit):
        spdt_loads({("RFC", "VSS"): 1e-15})


def test_small_loads_are_left_out_of_the_subcircuit():
    text = write_spdt({("RFA1", "VSS1"): 2e-15, ("RFA2", "VSS2"): 0.2e-15}, "extracted.spice", 0.5)
    assert "C1 RFA1 VSS1 2.00f" in text
    assert "RFA2 VSS2" not in text
    assert text.rstrip().endswith(".ends mt_wires_spdt")
