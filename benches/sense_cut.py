# Sense-cut deck writer

"""Write benches/sense_cut.sp from benches/sense_open.sp and the top cell.

The deck holds a copy of korlin_boost whose R_s is cut from SNS, so that the
sense current is nothing whatever VOUT does, and the reference is at 1 uA.
Run it again after either source changes; tests/test_sense_cut.py fails
while the committed deck differs from what this writes.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "korlin_boost.spice"
SOURCE = ROOT / "benches" / "sense_open.sp"
DECK = ROOT / "benches" / "sense_cut.sp"

HEADER = """\
* korlin-boost with R_s cut at SNS, from 0 V
* Written by benches/sense_cut.py from benches/sense_open.sp and
* cells/korlin_boost.spice; edit those and run the script again.
* R_s is opened at SNS and the reference is at 1 uA, so no sense current
* reaches IN and the pump runs unregulated until the sequencer raises FAULT
* 128 clocks after PUMP_EN. The output clamp must hold VOUT under the 5 V
* rating of the gates that it drives meanwhile.
"""


class SenseCutError(Exception):
    pass


def one_line(lines, start, what):
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(hits) != 1:
        raise SenseCutError(f"{what}: {len(hits)} lines start with {start!r}, one needed")
    return hits[0]


def cut_top(text):
    """The top cell renamed, with the SNS end of R_s on a net of its own."""
    lines = text.splitlines()
    opening = one_line(lines, ".subckt korlin_boost ", TOP.name)
    closing = one_line(lines, ".ends korlin_boost", TOP.name)
    lines[opening] = lines[opening].replace(".subckt korlin_boost ", ".subckt korlin_boost_sense_cut ", 1)
    lines[closing] = ".ends korlin_boost_sense_cut"
    resistor = one_line(lines, "Xresistor SNS ", TOP.name)
    lines[resistor] = lines[resistor].replace("Xresistor SNS ", "Xresistor SNS_CUT ", 1)
    return "\n".join(lines[opening:closing + 1]) + "\n"


def deck_text(top_text, source_text):
    lines = source_text.splitlines()

    # drop the source's title and opening comments, and its include of the top
    body = lines[1:]
    while body and body[0].startswith("*"):
        body.pop(0)
    top_include = one_line(body, ".include ../cells/korlin_boost.spice", SOURCE.name)
    del body[top_include]

    # reference at 1 uA, and the cut copy in place of the top
    bandgap = one_line(body, "Xbandgap ", SOURCE.name)
    if not body[bandgap].endswith(" scale=2"):
        raise SenseCutError(f"{SOURCE.name}: the bandgap is not at twice its current")
    body[bandgap] = body[bandgap][:-len(" scale=2")]
    comment = one_line(body, "* bandgap output", SOURCE.name)
    body[comment] = "* bandgap output from a supply of its own"
    dut = one_line(body, "Xdut ", SOURCE.name)
    if not body[dut].endswith(" korlin_boost"):
        raise SenseCutError(f"{SOURCE.name}: Xdut is not a korlin_boost")
    body[dut] += "_sense_cut"

    includes = [index for index, line in enumerate(body) if line.startswith(".include")]
    head, tail = body[:includes[-1] + 1], body[includes[-1] + 1:]
    return HEADER + "\n".join(head) + "\n\n* top cell with R_s cut at SNS\n" + cut_top(top_text) + "\n".join(tail) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    target = Path(argv[0]) if argv else DECK
    try:
        text = deck_text(TOP.read_text(), SOURCE.read_text())
    except SenseCutError as error:
        print(f"sense_cut: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"sense_cut: wrote {target}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
