# Trip loop measurement tests

import numpy as np
import pytest

from conftest import logic_knots, pwl, time_grid, write_wrdata
from measure import trip_loop

VDD = 1.8
FREQUENCY = np.logspace(3, 9, 241)
STOP = 9e-6
VOUT_KNOTS = [(0.0, 3.30), (1.5e-6, 3.24), (2e-6, 3.24), (5e-6, 3.36), (5.5e-6, 3.36), (8.5e-6, 3.24), (9e-6, 3.24)]


def two_pole(gain, first, second, sign=1.0):
    """A loop gain of two real poles, read with negative feedback at phase 0."""
    s = 2j * np.pi * FREQUENCY
    return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    """Phase margin of two_pole, solved for its unity crossing."""
    magnitude = lambda f: gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


def unstable_pair(frequency, quality):
    """A pair of right half-plane poles, whose phase rises by 180 degrees."""
    s = 2j * np.pi * FREQUENCY
    w = 2 * np.pi * frequency
    return w * w / (s * s - s * w / quality + w * w)


def write_loops(folder, loops):
    for suffix, _ in trip_loop.POINTS:
        loop = loops[suffix]
        write_wrdata(folder / f"trip_loop_{suffix}.txt", {"frequency": FREQUENCY, "re": loop.real, "im": loop.imag})


def crossing_time(level, rising):
    if rising:
        return 2e-6 + (level - 3.24) / 0.12 * 3e-6
    return 5.5e-6 + (3.36 - level) / 0.12 * 3e-6


def write_ramp(folder, edges):
    knots = logic_knots(edges, VDD, STOP)
    grid = time_grid(STOP, [knot[0] for knot in knots + VOUT_KNOTS], count=4000)
    table = {"time": grid, "vout": pwl(grid, VOUT_KNOTS), "trip": pwl(grid, knots), "out": np.full(grid.shape, 0.9)}
    write_wrdata(folder / "trip_loop_ramp.txt", table)


def one_edge_each():
    return [(crossing_time(3.31, True), crossing_time(3.29, False))]


def run(tmp_path, call_main):
    status, figures, output, errors = call_main(trip_loop.main, tmp_path)
    print(output.strip() or errors.strip())
    return status, figures, output, errors


def test_known_margins(tmp_path, call_main):
    shapes = {"m10": (40, 0.5e6, 8e6), "m3": (30, 0.5e6, 3e6), "0": (35, 0.4e6, 2e6), "p3": (32, 0.5e6, 4e6),
              "p10": (38, 0.5e6, 9e6)}
    write_loops(tmp_path, {suffix: two_pole(*shape) for suffix, shape in shapes.items()})
    write_ramp(tmp_path, one_edge_each())
    status, figures, _, _ = run(tmp_path, call_main)
    assert status == 0
    margin = {suffix: two_pole_margin(*shape) for suffix, shape in shapes.items()}
    assert figures["margin_0na_deg"] == pytest.approx(margin["0"], abs=0.2)
    assert figures["margin_3na_deg"] == pytest.approx(min(margin["m3"], margin["p3"]), abs=0.2)
    assert figures["margin_10na_deg"] == pytest.approx(min(margin["m10"], margin["p10"]), abs=0.2)
    assert figures["trip_edges"] == 1


def test_rising_phase_reads_as_negative_margin(tmp_path, call_main):
    # a right half-plane pair under the crossing takes the phase past -180 from above
    loops = {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS}
    loops["m3"] = two_pole(30, 0.3e6, 20e6) * unstable_pair(0.7e6, 3)
    write_loops(tmp_path, loops)
    write_ramp(tmp_path, one_edge_each())
    status, figures, output, _ = run(tmp_path, call_main)
    assert status == 0
    assert figures["margin_3na_deg"] < 0
    assert "-3 nA" in output


def test_loop_under_unity_reads_180(tmp_path, call_main):
    loops = {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS}
    loops["0"] = two_pole(0.5, 0.5e6, 8e6)
    write_loops(tmp_path, loops)
    write_ramp(tmp_path, one_edge_each())
    status, figures, output, _ = run(tmp_path, call_main)
    assert status == 0
    assert figures["margin_0na_deg"] == 180
    assert "under 0 dB everywhere" in output


def test_edges_counted_on_each_ramp(tmp_path, call_main):
    write_loops(tmp_path, {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS})
    up = [crossing_time(level, True) for level in (3.30, 3.305, 3.31)]
    down = [crossing_time(level, False) for level in (3.30, 3.29, 3.285, 3.28, 3.275)]
    write_ramp(tmp_path, [(up[0], up[1]), (up[2], down[0]), (down[1], down[2]), (down[3], down[4])])
    status, figures, output, _ = run(tmp_path, call_main)
    assert status == 0
    assert figures["trip_edges"] == 5
    assert "ramp up: 3 TRIP edge(s)" in output
    assert "ramp down: 5 TRIP edge(s)" in output


def test_reversed_decision_fails(tmp_path, call_main):
    write_loops(tmp_path, {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS})
    write_ramp(tmp_path, [(0.5e-6, None)])
    status, figures, _, errors = run(tmp_path, call_main)
    assert status != 0 and figures == {}
    assert "TRIP is high at 2.00 us" in errors


def test_missing_point_fails(tmp_path, call_main):
    write_loops(tmp_path, {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS})
    (tmp_path / "trip_loop_p3.txt").unlink()
    write_ramp(tmp_path, one_edge_each())
    status, figures, _, errors = run(tmp_path, call_main)
    assert status != 0 and figures == {}
    assert "file not found" in errors


def test_loop_above_unity_over_the_sweep_fails(tmp_path, call_main):
    # a loop gain that never falls to 0 dB has no margin to read, not 180 degrees
    loops = {suffix: two_pole(35, 0.5e6, 8e6) for suffix, _ in trip_loop.POINTS}
    loops["p10"] = two_pole(1e9, 1e6, 1e12)
    write_loops(tmp_path, loops)
    write_ramp(tmp_path, one_edge_each())
    status, figures, _, errors = run(tmp_path, call_main)
    assert status != 0 and figures == {}
    assert "stays above 0 dB" in errors
