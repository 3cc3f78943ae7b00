# Sense-cut deck tests

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sense_cut", ROOT / "benches" / "sense_cut.py")
sense_cut = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sense_cut)

TOP = """* top
.subckt korlin_boost VDD VSS SNS_OUT
Xswitch VOUT SNS VCMP PUMP_EN VDD VSS sense_switch
Xresistor SNS VCMP IN RREF_P RREF_N VSS sense_resistor
.ends korlin_boost
"""
SOURCE = """* sense open
* doubled reference
.include ../cells/korlin_boost.spice
.include bandgap.spice

* bandgap output from a supply of its own, at twice its current
Xbandgap rref_p rref_n bgo bgs bandgap scale=2
Xdut vdd 0 vout korlin_boost
.end
"""


def test_committed_deck_is_current(tmp_path):
    written = tmp_path / "sense_cut.sp"
    assert sense_cut.main([str(written)]) == 0
    print(f"comparing {sense_cut.DECK} with a fresh copy")
    assert sense_cut.DECK.read_text() == written.read_text(), "run python3 benches/sense_cut.py"


def test_cut_and_reference():
    text = sense_cut.deck_text(TOP, SOURCE)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* korlin-boost")
    assert "Xresistor SNS_CUT VCMP IN RREF_P RREF_N VSS sense_resistor" in lines
    assert "Xswitch VOUT SNS VCMP PUMP_EN VDD VSS sense_switch" in lines
    assert "Xbandgap rref_p rref_n bgo bgs bandgap" in lines
    assert "Xdut vdd 0 vout korlin_boost_sense_cut" in lines
    assert ".subckt korlin_boost_sense_cut VDD VSS SNS_OUT" in lines
    assert ".ends korlin_boost_sense_cut" in lines
    assert not any(line.startswith(".include") and "korlin_boost.spice" in line for line in lines)

    # the cell comes after the includes and before the elements that use it
    assert lines.index(".include bandgap.spice") < lines.index(".ends korlin_boost_sense_cut")
    assert lines.index(".ends korlin_boost_sense_cut") < lines.index("Xdut vdd 0 vout korlin_boost_sense_cut")


@pytest.mark.parametrize("top, source, message", [
    (TOP.replace("Xresistor SNS ", "Xresistor SNSX "), SOURCE, "Xresistor SNS"),
    (TOP + TOP, SOURCE, ".subckt korlin_boost"),
    (TOP, SOURCE.replace(" scale=2", ""), "twice its current"),
    (TOP, SOURCE.replace(".include ../cells/korlin_boost.spice\n", ""), "korlin_boost.spice"),
])
def test_refuses_unexpected_sources(top, source, message):
    with pytest.raises(sense_cut.SenseCutError, match=message):
        sense_cut.deck_text(top, source)
