# Routed netlist converter tests

import pytest

from conftest import ROOT
from sequencer import netlist

CASES = ROOT / "tests" / "cases"
VERILOG = (CASES / "sequencer_routed.v").read_text()
CELLS = (CASES / "sequencer_cells.spice").read_text()

EXPECTED = """\
.subckt korlin_sequencer clk en trip pump_en ready fault boost VDD VSS
Xcount_0___DFF_PN0_ clk n__00_ en VSS VSS VDD VDD n_count_0_ sky130_fd_sc_hd__dfrtp_1
X_10_ n_count_0_ VSS VSS VDD VDD n__00_ sky130_fd_sc_hd__inv_1
X_11_ n_count_0__ VSS VSS VDD VDD pump_en sky130_fd_sc_hd__inv_1
X_12_ trip VSS VSS VDD VDD nc__12__Y sky130_fd_sc_hd__inv_1
X_13_ clk VDD en VSS VSS VDD VDD ready sky130_fd_sc_hd__dfrtp_1
X_14_ ready VSS VSS VDD VDD boost sky130_fd_sc_hd__inv_1
Vtie0 fault VSS 0
.ends korlin_sequencer
"""


def test_known_netlist():
    text, count, skipped = netlist.convert(VERILOG, CELLS)
    print(text)
    assert text == EXPECTED
    assert (count, skipped) == (6, 1)


def test_pin_order_follows_the_kit():
    pins = netlist.read_cell_pins(CELLS)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_swapped_pins_change_the_line():
    swapped = VERILOG.replace(".A(trip)", ".A(ready)")
    text, _, _ = netlist.convert(swapped, CELLS)
    assert "X_12_ ready VSS VSS VDD VDD" in text


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="not in the kit"):
        netlist.convert(VERILOG.replace("sky130_fd_sc_hd__inv_1 _12_", "sky130_fd_sc_hd__buf_1 _12_"), CELLS)


def test_unknown_pin_fails():
    with pytest.raises(netlist.NetlistError, match="lacks"):
        netlist.convert(VERILOG.replace(".A(trip)", ".B(trip)"), CELLS)


def test_missing_port_fails():
    without_boost = VERILOG.replace("(boost,\n    clk,", "(clk,").replace(" output boost;\n", "")
    assert "boost," not in without_boost
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.convert(without_boost, CELLS)
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.convert(VERILOG.replace("(boost,", "(boots,"), CELLS)


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.convert(VERILOG.replace(" (.A(count_0_),", " (.A(count_0_,"), CELLS)
    with pytest.raises(netlist.NetlistError, match="no module"):
        netlist.convert("module other (); endmodule", CELLS)
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.convert(VERILOG, "* empty\n")


def test_main_writes_and_fails_loudly(tmp_path, run_module):
    output = tmp_path / "korlin_sequencer.spice"
    result = run_module("sequencer.netlist", CASES / "sequencer_routed.v", CASES / "sequencer_cells.spice", output)
    assert result.returncode == 0
    written = output.read_text()
    assert EXPECTED in written
    assert written.endswith(netlist.cell_definitions(CELLS, ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]))

    result = run_module("sequencer.netlist", tmp_path / "missing.v", CASES / "sequencer_cells.spice", output)
    assert result.returncode != 0


def test_cell_definitions_copied_in_order():
    text, _, _ = netlist.convert(VERILOG, CELLS)
    kinds = netlist.used_cells(text)
    assert kinds == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]
    copied = netlist.cell_definitions(CELLS, kinds)
    assert copied.index(".subckt sky130_fd_sc_hd__dfrtp_1") < copied.index(".subckt sky130_fd_sc_hd__inv_1")
    assert copied.count(".ends") == 2


def test_missing_cell_definition_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit for sky130_fd_sc_hd__buf_1"):
        netlist.cell_definitions(CELLS, ["sky130_fd_sc_hd__buf_1"])
    unended = CELLS[:CELLS.rindex(".ends")]
    last = netlist.read_cell_pins(CELLS)
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.cell_definitions(unended, [list(last)[-1]])


def test_escaped_name_with_a_dot():
    # a flattened submodule port keeps its dot inside an escaped name
    dotted = VERILOG.replace(" _12_ (.A(trip),\n    .Y());", " _12_ (.A(trip),\n    .Y(\\gate.enable ));")
    assert dotted != VERILOG
    text, _, _ = netlist.convert(dotted, CELLS)
    assert "X_12_ trip VSS VSS VDD VDD n_gate_enable sky130_fd_sc_hd__inv_1" in text
