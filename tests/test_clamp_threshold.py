# Output clamp measurement tests

import numpy as np
import pytest

from conftest import pwl, time_grid, write_wrdata
from measure import clamp_threshold

VDD = 1.8
STOP = 19.6e-6
STEP = 16.6005e-6
SOURCE_KNOTS = [(0.0, 0.0), (0.8e-6, 3.5), (4e-6, 3.5), (6e-6, 4.3), (6.6e-6, 4.3), (12.6e-6, 4.9),
                (13.35e-6, 5.2), (15.6e-6, 4.3), (16.6e-6, 4.3), (16.601e-6, 5.0), (17.6e-6, 5.0),
                (17.7e-6, 4.3), (STOP, 4.3)]
EN_KNOTS = [(0.0, 0.0), (2e-6, 0.0), (2.001e-6, VDD), (18.1e-6, VDD), (18.101e-6, 0.0), (STOP, 0.0)]
DIVIDER = 8.1e6
LEAK = 2e-9
DELAY = 50e-9
ONSET, SPAN, SINK = 4.60, 0.05, 60e-6
VDD_ON, VDD_OFF = 0.5e-6, 0.2e-9


def shunt_of(vout, onset=ONSET):
    """Static shunt current, 10 uA at 50 mV past the onset, saturating at SINK."""
    return np.clip((vout - onset) / SPAN * 10e-6, 0.0, SINK)


def clamp_run(extra=None, latch=False, sink=SINK, onset=ONSET, knots=SOURCE_KNOTS):
    """A bench run whose shunt follows VOUT 50 ns late, with its divider and a leak that EN leaves alone."""
    times = [knot[0] for knot in knots + EN_KNOTS]
    grid = time_grid(STOP, times, count=20000, dense=[(STEP - 20e-9, STEP + 150e-9, 3000)])
    source = pwl(grid, knots)
    enable = pwl(grid, EN_KNOTS) / VDD
    shunt = np.clip(shunt_of(pwl(grid - DELAY, knots), onset), 0.0, sink) * enable
    if latch:
        shunt[grid > 13.35e-6] = np.maximum(shunt[grid > 13.35e-6], 40e-6) * enable[grid > 13.35e-6]
    current = source / DIVIDER * enable + LEAK + shunt
    if extra is not None:
        start, stop, value = extra
        current = current + np.where((grid > start) & (grid < stop), value, 0.0)
    return {"time": grid, "source": source, "vout": source.copy(), "en": enable * VDD, "iclamp": current,
            "ivdd": VDD_ON * enable + VDD_OFF, "iref": np.zeros_like(grid)}


def run(tmp_path, call_main, table, columns=None):
    columns = columns or list(table)
    path = write_wrdata(tmp_path / "clamp_threshold.txt", {name: table[name] for name in columns})
    status, figures, output, errors = call_main(clamp_threshold.main, path)
    print(output.strip() or errors.strip())
    return status, figures, output, errors


def test_known_clamp(tmp_path, call_main):
    status, figures, output, _ = run(tmp_path, call_main, clamp_run())
    assert status == 0

    # 10 uA less the leak, 50 ns late on the 0.1 V/us ramp
    threshold = ONSET + SPAN * (10e-6 - LEAK) / 10e-6 + 0.1e6 * DELAY
    assert figures["threshold_v"] == pytest.approx(threshold, abs=0.5e-3)
    assert figures["leak_na"] == pytest.approx(LEAK * 1e9, abs=0.01)
    assert figures["response_ns"] == pytest.approx(DELAY * 1e9, abs=0.5)
    assert figures["sink_ua"] == pytest.approx((SINK + LEAK) * 1e6, abs=0.05)
    assert figures["detector_ua"] == pytest.approx((4.3 / DIVIDER + LEAK) * 1e6, rel=1e-4)
    assert figures["vdd_ua"] == pytest.approx((VDD_ON + VDD_OFF) * 1e6, rel=1e-4)
    assert figures["shutdown_vout_na"] == pytest.approx(LEAK * 1e9, rel=1e-3)
    assert figures["shutdown_vdd_na"] == pytest.approx(VDD_OFF * 1e9, rel=1e-3)
    assert "divider 8.1000 Mohm" in output


def test_leak_that_enable_leaves_alone_is_not_scaled(tmp_path, call_main):
    # a share taken as I(3.5 V) x V / 3.5 would read 2 - 2 x 4.3 / 3.5 = -0.46 nA here
    leak = 20 * LEAK
    table = clamp_run()
    table["iclamp"] = table["iclamp"] + (leak - LEAK)
    status, figures, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    assert figures["leak_na"] == pytest.approx(leak * 1e9, abs=0.01)


@pytest.mark.parametrize("window, reads", [((6.2e-6, 6.6e-6), "ramp"), ((16.2e-6, 16.6e-6), "release")])
def test_worse_of_ramp_and_release(tmp_path, call_main, window, reads):
    extra = 3e-9
    status, figures, output, _ = run(tmp_path, call_main, clamp_run(extra=(*window, extra)))
    assert status == 0
    assert figures["leak_na"] == pytest.approx((LEAK + extra) * 1e9, abs=0.01)
    other = "after the release" if reads == "ramp" else "on the ramp"
    assert f"{LEAK * 1e9:.4f} nA {other}" in output


def test_weak_shunt_reads_its_sink(tmp_path, call_main):
    status, figures, _, _ = run(tmp_path, call_main, clamp_run(sink=30e-6))
    assert status == 0
    assert figures["sink_ua"] == pytest.approx(30.002, abs=0.05)


def test_swapped_current_sign_fails(tmp_path, call_main):
    table = clamp_run()
    table["iclamp"] = -table["iclamp"]
    status, figures, _, errors = run(tmp_path, call_main, table)
    assert status != 0 and figures == {}
    assert "negative" in errors


def test_latched_shunt_reads_as_leak_without_response(tmp_path, call_main):
    status, figures, output, _ = run(tmp_path, call_main, clamp_run(latch=True))
    assert status == 0
    assert figures["leak_na"] == pytest.approx((40e-6 + LEAK) * 1e9, rel=1e-4)
    assert figures["threshold_v"] == pytest.approx(4.65499, abs=0.5e-3)
    assert "response_ns" not in figures
    assert "so the response is not measured" in output


def test_threshold_below_the_leak_rest(tmp_path, call_main):
    # crossed on the 0.4 V/us part of the ramp, 50 ns late
    status, figures, _, _ = run(tmp_path, call_main, clamp_run(onset=3.95))
    assert status == 0
    assert figures["threshold_v"] == pytest.approx(3.95 + SPAN * (10e-6 - LEAK) / 10e-6 + 0.4e6 * DELAY, abs=0.5e-3)
    assert figures["leak_na"] == pytest.approx((SINK + LEAK) * 1e9, rel=1e-4)
    assert "response_ns" not in figures


def test_shunt_that_never_sinks_fails(tmp_path, call_main):
    status, figures, _, errors = run(tmp_path, call_main, clamp_run(sink=5e-6))
    assert status != 0 and figures == {}
    assert "never reaches 10 uA on the ramp" in errors


def test_run_without_step_fails(tmp_path, call_main):
    knots = [knot for knot in SOURCE_KNOTS if not 16.6e-6 < knot[0] < 17.7e-6]
    status, figures, _, errors = run(tmp_path, call_main, clamp_run(knots=knots))
    assert status != 0 and figures == {}
    assert "no step" in errors


def test_missing_column_fails(tmp_path, call_main):
    table = clamp_run()
    status, figures, _, errors = run(tmp_path, call_main, table, [name for name in table if name != "iclamp"])
    assert status != 0 and figures == {}
    assert "'iclamp' is missing" in errors


def test_garbled_current_fails(tmp_path, call_main):
    path = write_wrdata(tmp_path / "clamp_threshold.txt", clamp_run())
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[4] = "1.2e-6x"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures, _, errors = call_main(clamp_threshold.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "iclamp is not a number" in errors


def test_displacement_spike_at_the_step_is_not_the_response(tmp_path, call_main):
    # 15 uA for 3 ns at the step's edge, then the shunt 50 ns late as before
    status, figures, output, _ = run(tmp_path, call_main, clamp_run(extra=(STEP + 0.2e-9, STEP + 3e-9, 15e-6)))
    assert status == 0
    assert figures["response_ns"] == pytest.approx(DELAY * 1e9, abs=0.5)
    assert "left again" in output


def test_shunt_that_lets_go_reads_from_its_return(tmp_path, call_main):
    status, figures, _, _ = run(tmp_path, call_main, clamp_run(extra=(17.2e-6, 17.3e-6, -80e-6)))
    assert status == 0
    assert figures["response_ns"] == pytest.approx((17.3e-6 - STEP) * 1e9, abs=1.0)


def test_shunt_that_lets_go_before_the_source_falls_fails(tmp_path, call_main):
    status, figures, _, errors = run(tmp_path, call_main, clamp_run(extra=(17.5e-6, 17.7e-6, -80e-6)))
    assert status != 0 and figures == {}
    assert "does not stay above" in errors
