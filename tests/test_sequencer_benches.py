# Sequencer bench and reset test runners

import pytest

from conftest import ROOT, parse_figures
from sequencer import simulate



def test_count_after():
    assert simulate.count_after("x\nrun failures = 3\n", "run failures") == 3
    with pytest.raises(simulate.RunError):
        simulate.count_after("run failures = 3\nrun failures = 0\n", "run failures")
    with pytest.raises(simulate.RunError):
        simulate.count_after("run failures = x\n", "run failures")


def test_reset_clean_rtl(tmp_path, run_module):
    result = run_module("sequencer.reset", "--rtl-only", "--work", tmp_path)
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"unknown_outputs": 0}


def test_reset_finds_a_flop_without_clear(tmp_path, run_module):
    # move READY out of the cleared block into a flop of its own
    source = (ROOT / "rtl" / "korlin_sequencer.sv").read_text()
    edited = source.replace("            ready   <= 1'b0;\n", "").replace(
        "            if (first_trip) ready <= 1'b1;\n", "").replace(
        "    // Count pump clocks until the first trip\n",
        "    always_ff @(posedge clk_gated) begin\n        if (first_trip) ready <= 1'b1;\n    end\n\n"
        "    // Count pump clocks until the first trip\n")
    assert edited.count("ready <= 1'b1") == 1 and "ready   <= 1'b0" not in edited
    rtl = tmp_path / "korlin_sequencer.sv"
    rtl.write_text(edited)
    result = run_module("sequencer.reset", "--rtl", rtl, "--rtl-only", "--work", tmp_path)
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"unknown_outputs": 1}


def test_reset_finds_boost_without_clear(tmp_path, run_module):
    source = (ROOT / "rtl" / "korlin_sequencer.sv").read_text()
    cleared = ("    always_ff @(posedge clk_gated or negedge clear_n) begin\n"
               "        if (!clear_n)                                    boost <= 1'b0;\n"
               "        else if (first_trip")
    assert source.count(cleared) == 1
    rtl = tmp_path / "korlin_sequencer.sv"
    rtl.write_text(source.replace(cleared, "    always_ff @(posedge clk_gated) begin\n        if (first_trip"))
    result = run_module("sequencer.reset", "--rtl", rtl, "--rtl-only", "--work", tmp_path)
    assert result.returncode == 0
    assert "boost unknown" in result.stdout
    assert parse_figures(result.stdout) == {"unknown_outputs": 1}


def test_reset_fails_without_rtl(tmp_path, run_module):
    result = run_module("sequencer.reset", "--rtl", tmp_path / "missing.sv", "--work", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_fails_without_routed_netlist(tmp_path, run_module):
    result = run_module("sequencer.reset", "--netlist", tmp_path / "none.v", "--work", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_bench_fails_without_model(tmp_path, run_module):
    result = run_module("sequencer.bench", "--model", tmp_path / "missing.sv", "--work", tmp_path)
    assert result.returncode != 0
    assert "failures" not in parse_figures(result.stdout)


def test_bench_fails_with_a_model_without_boost(tmp_path, run_module):
    model = tmp_path / "korlin_boost_model.sv"
    source = (ROOT / "model" / "korlin_boost_model.sv").read_text()
    assert "    input  logic boost,\n" in source
    model.write_text(source.replace("    input  logic boost,\n", ""))
    result = run_module("sequencer.bench", "--model", model, "--work", tmp_path)
    assert result.returncode != 0
    assert "failures" not in parse_figures(result.stdout)


# BOOST left high past READY fails four checks of its level after READY, and
# in both the startup and the boost run the READY edge time and the per-clock
# comparison. Past FAULT it fails the FAULT edge time, the hold after it, the
# edge count and the comparison.
@pytest.mark.parametrize("clear, failures", [("counting && count_done", 8), ("first_trip", 4)])
def test_bench_catches_boost_held_high(tmp_path, run_module, clear, failures):
    source = (ROOT / "rtl" / "korlin_sequencer.sv").read_text()
    original = "else if (first_trip || (counting && count_done)) boost <= 1'b0;"
    assert source.count(original) == 1
    rtl = tmp_path / "korlin_sequencer.sv"
    rtl.write_text(source.replace(original, f"else if ({clear}) boost <= 1'b0;"))
    result = run_module("sequencer.bench", "--rtl", rtl, "--work", tmp_path)
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"failures": failures}


def test_bench_counts_a_single_edge_trip(tmp_path, run_module):
    rtl = tmp_path / "korlin_sequencer.sv"
    source = (ROOT / "rtl" / "korlin_sequencer.sv").read_text()
    rtl.write_text(source.replace("trip_sync[1] & trip_last;", "trip_sync[1];"))
    result = run_module("sequencer.bench", "--rtl", rtl, "--work", tmp_path)
    assert result.returncode == 0

    # READY one edge early, and each of the three short pulses
    assert parse_figures(result.stdout) == {"failures": 4}


def test_bench_passes_the_design(tmp_path, run_module):
    result = run_module("sequencer.bench", "--work", tmp_path)
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"failures": 0}
