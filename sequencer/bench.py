# Sequencer testbench in Verilator

import argparse
import sys

from sequencer.simulate import ROOT, RunError, count_after, require, run, work_folder

TESTBENCH = ROOT / "tb" / "korlin_sequencer_tb.sv"
RTL = ROOT / "rtl" / "korlin_sequencer.sv"
MODEL = ROOT / "model" / "korlin_boost_model.sv"

# The model's trip point is set out of reach for the open-sense case.
RUNS = (
    ("startup", []),
    ("enable_drop", []),
    ("no_trip", ["+v_trip=100.0"]),
    ("boost", []),
)


def bench(rtl, model, folder):
    require(rtl, "sequencer RTL")
    require(model, "real-number model")
    require(TESTBENCH, "testbench")

    # build once
    objects = folder / "obj"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2",
         "--top-module", "korlin_sequencer_tb", "-Mdir", objects,
         TESTBENCH, rtl, model], folder / "build.log")

    # run each case
    failures = 0
    for name, arguments in RUNS:
        output = run([objects / "Vkorlin_sequencer_tb", f"+case={name}", *arguments],
                     folder / f"{name}.log", timeout=120)
        count = count_after(output, "run failures")
        for line in output.splitlines():
            if line.startswith(("case ", "  FAIL", "checks ")):
                print(line)
        failures += count
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sequencer.bench")
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--work", default=None)
    arguments = parser.parse_args(argv)
    try:
        failures = bench(arguments.rtl, arguments.model, work_folder("sequencer_bench", arguments.work))
    except RunError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
