"""Gate netlist to SPICE on a small netlist"""

import os
from pathlib import Path

import pytest

from postherm import gate_netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cells():
    return gate_netlist.read_cells((CASES / "gate_cells.spice").read_text())


@pytest.fixture
def verilog():
    return (CASES / "gate_small.v").read_text()


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_cell_library(cells):
    assert cells["cell_nand2"] == (["Y", "A", "B", "VDD", "VSS"], 4)
    assert cells["cell_fill"] == (["VDD", "VSS"], 0)
    assert cells["cell_dff"][0] == ["Q", "QN", "CLK", "D", "VDD", "VSS"]


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        gate_netlist.read_cells(".subckt cell_inv Y A VDD VSS\nXN0 Y A VSS VSS nmos\n")


def test_ports_in_channel_order(cells, verilog):
    text, count, skipped = gate_netlist.write_netlist(verilog, cells, "gate_small.v")
    header = " ".join(line[1:] if line.startswith("+") else line
                      for line in text.splitlines() if line.startswith((".subckt", "+")))
    ports = header.split()[2:]
    assert ports[:9] == ["VDD", "VSS", "clk", "rst_n", "cmp", "preset", "cal", "eq", "strobe"]
    assert ports[9:40] == [f"therm{bit}" for bit in range(31)]
    assert ports[40:] == ["half", "done"]


def test_pins_follow_the_cell_order(cells, verilog):
    text, count, skipped = gate_netlist.write_netlist(verilog, cells, "gate_small.v")
    found = instances(text)
    # connections are named in another order than the subcircuit's
    assert found["Xu1"] == ["n1", "code_0_", "rst_n", "VDD", "VSS", "cell_nand2"]
    assert found["Xcode_0___DFF_"] == ["code_0_", "open_code_0___DFF__QN", "clk", "cmp", "VDD", "VSS", "cell_dff"]
    assert found["Xdrive_therm_7"] == ["therm7", "n1", "VDD", "VSS", "cell_inv"]


def test_assigned_port_keeps_its_name(cells, verilog):
    text, count, skipped = gate_netlist.write_netlist(verilog, cells, "gate_small.v")
    assert instances(text)["Xdrive_done"] == ["done", "n2", "VDD", "VSS", "cell_inv"]
    assert "n_done" not in text


def test_fill_is_left_out_with_a_note(cells, verilog):
    text, count, skipped = gate_netlist.write_netlist(verilog, cells, "gate_small.v")
    assert count == 40
    assert skipped == {"cell_fill": 1}
    assert "* left out: 1 x cell_fill, which has no devices" in text
    assert "fill_1" not in instances(text)


def test_unknown_cell_or_pin_fails(cells, verilog):
    with pytest.raises(ValueError, match="not in the cell library"):
        gate_netlist.write_netlist(verilog.replace("cell_nand2 u1", "cell_nor2 u1"), cells, "case")
    with pytest.raises(ValueError, match="pins"):
        gate_netlist.write_netlist(verilog.replace(".B(rst_n)", ".C(rst_n)"), cells, "case")


def test_missing_port_fails(cells, verilog):
    with pytest.raises(ValueError, match="missing"):
        gate_netlist.write_netlist(verilog.replace(" input cmp;\n", ""), cells, "case")


def test_undriven_port_fails(cells, verilog):
    with pytest.raises(ValueError, match="reach no cell"):
        gate_netlist.write_netlist(verilog.replace(".Y(therm[30])", ".Y(n9)"), cells, "case")


def test_garbled_statement_fails(cells, verilog):
    with pytest.raises(ValueError, match="unread"):
        gate_netlist.write_netlist(verilog.replace(".A(n1));", ".A(n1) extra);"), cells, "case")
    with pytest.raises(ValueError, match="not found"):
        gate_netlist.write_netlist("module other (a); input a; endmodule", cells, "case")


def test_kit_library_parses():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    kit = gate_netlist.read_cells(path.read_text())
    assert kit["sg13g2_dfrbpq_1"][0] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_fill_1"][1] == 0
    assert kit["sg13g2_inv_1"][1] == 2
