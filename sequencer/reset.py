# Sequencer reset test in Icarus

import argparse
import os
import sys
from pathlib import Path

from sequencer.simulate import ROOT, RunError, count_after, require, run, work_folder

TESTBENCH = ROOT / "tb" / "korlin_sequencer_reset_tb.sv"
RTL = ROOT / "rtl" / "korlin_sequencer.sv"
ROUTED = ROOT / "build" / "sequencer" / "korlin_sequencer.v"


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RunError("PDK_ROOT is not set")
    folder = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [require(folder / "primitives.v", "cell primitives"),
            require(folder / "sky130_fd_sc_hd.v", "cell models")]


def unknown_outputs(name, sources, folder, defines=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", "korlin_sequencer_reset_tb", "-o", image,
         *sources, TESTBENCH], folder / f"{name}_build.log")
    output = run(["vvp", "-n", image], folder / f"{name}.log", timeout=120)
    count = count_after(output, "netlist unknown outputs")
    summary = [line for line in output.splitlines() if line.startswith("reset:")]
    print(f"{name}: {summary[0] if summary else ''} -> {count} unknown")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sequencer.reset")
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--netlist", default=ROUTED, help="routed netlist from make sequencer")
    parser.add_argument("--rtl-only", action="store_true", help="leave the routed netlist out")
    parser.add_argument("--work", default=None)
    arguments = parser.parse_args(argv)
    folder = work_folder("sequencer_reset", arguments.work)
    try:
        total = unknown_outputs("rtl", [require(arguments.rtl, "sequencer RTL")], folder)
        if arguments.rtl_only:
            print("routed: left out (--rtl-only)")
        else:
            # Run the kit's cells as functional models with unit delays.
            netlist = require(Path(arguments.netlist), "routed netlist (make sequencer)")
            total += unknown_outputs("routed", [*cell_models(), netlist], folder,
                                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    except RunError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
