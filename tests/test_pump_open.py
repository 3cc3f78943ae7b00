# Open-loop pump deck against the top cell

import re

from conftest import ROOT

# bench instance for each top-cell instance
PAIRS = {"XLOW": "Xlower", "XUP": "Xupper", "XLOWX": "Xlower_boost", "XUPX": "Xupper_boost"}


def instance_sizes(text, name):
    """The parameters of one pump_stage instance, by name."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            if "pump_stage" not in words:
                raise AssertionError(f"{name} is not a pump_stage")
            return dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"no instance {name}")


def test_stages_are_sized_as_in_the_top_cell():
    bench = (ROOT / "benches" / "pump_open.sp").read_text()
    top = (ROOT / "cells" / "korlin_boost.spice").read_text()
    for bench_name, top_name in PAIRS.items():
        print(f"comparing {bench_name} with {top_name}")
        assert instance_sizes(bench, bench_name) == instance_sizes(top, top_name)


def test_missing_or_resized_instance_fails():
    top = "Xlower VDD V1 PH1 PH2 K1 K2 VSS pump_stage side=12.5 wn=4 wp=4\n"
    resized = re.sub("side=12.5", "side=17.5", top)
    assert instance_sizes(top, "Xlower") != instance_sizes(resized, "Xlower")
    try:
        instance_sizes(top, "Xupper")
    except AssertionError as error:
        assert "no instance" in str(error)
    else:
        raise AssertionError("a missing instance passed")
