# d_cosim view tests

import pytest

from conftest import ROOT
from sequencer import cosim
from sequencer.netlist import NetlistError

CASES = ROOT / "tests" / "cases"
VERILOG = (CASES / "sequencer_routed.v").read_text()
BUFFER = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_ports_follow_the_port_list():
    assert cosim.port_order(VERILOG) == (["clk", "en", "trip"], ["boost", "fault", "pump_en", "ready"])
    swapped = VERILOG.replace("(boost,\n    clk,\n    en,", "(boost,\n    en,\n    clk,")
    assert cosim.port_order(swapped)[0] == ["en", "clk", "trip"]
    moved = VERILOG.replace("(boost,\n    clk,", "(clk,").replace("    trip);", "    trip,\n    boost);")
    assert cosim.port_order(moved)[1] == ["fault", "pump_en", "ready", "boost"]


def test_view_wires_the_vectors_in_port_order(tmp_path):
    outputs = ["boost", "fault", "pump_en", "ready"]
    text = cosim.view(tmp_path / "seq.vvp", BUFFER, ["clk", "en", "trip"], outputs)
    assert text.startswith(".subckt korlin_sequencer clk en trip pump_en ready fault boost VDD VSS\n")
    assert "Asample [clk en trip] [clk_d en_d trip_d]" in text
    assert "Alogic [clk_d en_d trip_d] [boost_d fault_d pump_en_d ready_d] null" in text
    assert "Adrive [boost_d fault_d pump_en_d ready_d] [boost_l fault_l pump_en_l ready_l]" in text
    assert "Xbuf_boost boost_l VSS VSS VDD VDD boost sky130_fd_sc_hd__buf_2" in text
    assert f'sim_args=["{tmp_path / "seq.vvp"}"]' in text
    assert "Xbuf_pump_en pump_en_l VSS VSS VDD VDD pump_en sky130_fd_sc_hd__buf_2" in text
    assert text.rstrip().endswith(".ends")


def test_wrong_ports_fail():
    with pytest.raises(NetlistError, match="ports"):
        cosim.port_order(VERILOG.replace("ready", "done"))
    with pytest.raises(NetlistError, match="ports"):
        cosim.port_order(VERILOG.replace("(boost,\n    clk,", "(clk,").replace(" output boost;\n", ""))
    with pytest.raises(NetlistError, match="ports"):
        cosim.port_order(VERILOG.replace(" output boost;\n", ""))
    with pytest.raises(NetlistError, match="no module"):
        cosim.port_order("module other (a); input a; endmodule")


def test_main_writes_and_fails_loudly(tmp_path, run_module):
    image = tmp_path / "seq.vvp"
    image.write_text("image")
    cells = tmp_path / "cells.spice"
    cells.write_text(BUFFER)
    output = tmp_path / "view.spice"
    result = run_module("sequencer.cosim", CASES / "sequencer_routed.v", image, cells, output)
    assert result.returncode == 0
    assert "Asample [clk en trip]" in output.read_text()

    result = run_module("sequencer.cosim", CASES / "sequencer_routed.v", tmp_path / "none.vvp", cells, output)
    assert result.returncode != 0
    cells.write_text("* no cells\n")
    result = run_module("sequencer.cosim", CASES / "sequencer_routed.v", image, cells, output)
    assert result.returncode != 0
