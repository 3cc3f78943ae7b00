# Trip point measurement tests

import numpy as np
import pytest

from conftest import logic_knots, pwl, time_grid, write_wrdata
from measure import trip_point

VDD = 1.8
VOUT_KNOTS = [(0.0, 0.0), (0.1e-6, 2.9), (1.0e-6, 2.9), (2.5e-6, 3.7), (2.6e-6, 3.7), (4.1e-6, 2.9), (4.3e-6, 2.9)]
STOP = 4.3e-6
RELEASE = 0.56e-6
FINAL_CURRENT = 1.0e-6


def crossing_time(level, rising):
    """Time at which the ramp passes a level, up or down."""
    if rising:
        return 1.0e-6 + (level - 2.9) / 0.8 * 1.5e-6
    return 2.6e-6 + (3.7 - level) / 0.8 * 1.5e-6


def mirror_knots(at_release, final=FINAL_CURRENT):
    """A mirror current that starts at zero at enable, holds at_release over the release and ends at final."""
    return [(0.0, 0.0), (0.2e-6, 0.0), (0.4e-6, at_release), (RELEASE + 50e-9, at_release), (1.5e-6, final),
            (STOP, final)]


def run_case(tmp_path, call_main, edges, at_release=FINAL_CURRENT, release=RELEASE, ringing=0.0):
    knots = logic_knots(edges, VDD, STOP)
    settled = logic_knots([(release, None)], VDD, STOP) if release is not None else [(0.0, 0.0), (STOP, 0.0)]
    current = mirror_knots(at_release)
    times = [knot[0] for knot in knots + VOUT_KNOTS + settled + current]
    grid = time_grid(STOP, times, count=5000, dense=[(RELEASE - 20e-9, RELEASE + 20e-9, 400)])
    mirror = pwl(grid, current)

    # ringing of alternate points, as the integrator leaves on an ammeter
    mirror += ringing * np.where(np.arange(len(grid)) % 2 == 0, 1.0, -1.0)
    table = {"time": grid, "vout": pwl(grid, VOUT_KNOTS), "trip": pwl(grid, knots), "settled": pwl(grid, settled),
             "mirror": mirror}
    path = write_wrdata(tmp_path / "trip_point.txt", table)
    status, figures, output, errors = call_main(trip_point.main, path)
    print(output.strip() or errors.strip())
    return status, figures, output, errors


@pytest.mark.parametrize("rise_level, fall_level", [(3.31, 3.25), (3.25, 3.31)])
def test_known_trip_in_both_orders(tmp_path, call_main, rise_level, fall_level):
    edges = [(crossing_time(rise_level, True), crossing_time(fall_level, False))]
    status, figures, _, _ = run_case(tmp_path, call_main, edges)
    assert status == 0
    assert figures["vout_trip_rise_v"] == pytest.approx(rise_level, abs=1e-4)
    assert figures["vout_trip_fall_v"] == pytest.approx(fall_level, abs=1e-4)
    assert figures["vout_trip_v"] == pytest.approx(3.28, abs=1e-4)


def test_pulse_at_enable_and_chatter_are_skipped(tmp_path, call_main):
    edges = [(0.30e-6, 0.36e-6), (crossing_time(3.29, True), crossing_time(3.295, True)),
             (crossing_time(3.30, True), crossing_time(3.26, False))]
    status, figures, output, _ = run_case(tmp_path, call_main, edges)
    assert status == 0
    assert figures["vout_trip_rise_v"] == pytest.approx(3.30, abs=1e-4)
    assert figures["vout_trip_fall_v"] == pytest.approx(3.26, abs=1e-4)
    assert "4 more TRIP edge(s)" in output


def test_reversed_decision_fails(tmp_path, call_main):
    edges = [(0.3e-6, crossing_time(3.30, True)), (crossing_time(3.26, False), None)]
    status, figures, _, errors = run_case(tmp_path, call_main, edges)
    assert status != 0 and figures == {}
    assert "TRIP is low at the top" in errors


def test_trip_below_the_ramp_fails(tmp_path, call_main):
    edges = [(0.3e-6, 4.25e-6)]
    status, figures, _, errors = run_case(tmp_path, call_main, edges)
    assert status != 0 and figures == {}
    assert "before VOUT leaves its low level" in errors


def test_no_trip_fails(tmp_path, call_main):
    status, figures, _, errors = run_case(tmp_path, call_main, [])
    assert status != 0 and figures == {}
    assert "no TRIP rising edge" in errors


def test_trip_that_never_falls_fails(tmp_path, call_main):
    status, figures, _, errors = run_case(tmp_path, call_main, [(crossing_time(3.3, True), None)])
    assert status != 0 and figures == {}
    assert "still high at the end" in errors


@pytest.mark.parametrize("at_release, expected", [(1.02e-6, 2.0), (0.97e-6, -3.0), (1.0e-6, 0.0)])
def test_known_reference_at_the_release(tmp_path, call_main, at_release, expected):
    edges = [(crossing_time(3.31, True), crossing_time(3.25, False))]
    status, figures, _, _ = run_case(tmp_path, call_main, edges, at_release=at_release)
    assert status == 0
    assert figures["reference_release_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["vout_trip_v"] == pytest.approx(3.28, abs=1e-4)


def test_ringing_at_the_release_is_averaged(tmp_path, call_main):
    edges = [(crossing_time(3.31, True), crossing_time(3.25, False))]
    status, figures, _, _ = run_case(tmp_path, call_main, edges, at_release=1.005e-6, ringing=20e-9)
    assert status == 0
    assert figures["reference_release_pct"] == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("release, expected", [(0.45e-6, 2.0), (1.0e-6, 2.0 * (1 - 0.39 / 0.89))])
def test_release_is_read_at_bias_settled(tmp_path, call_main, release, expected):
    # the current holds 2% high until 0.61 us, then falls linearly to its final value at 1.5 us
    edges = [(crossing_time(3.31, True), crossing_time(3.25, False))]
    status, figures, output, _ = run_case(tmp_path, call_main, edges, at_release=1.02e-6, release=release)
    assert status == 0
    assert figures["reference_release_pct"] == pytest.approx(expected, abs=0.01)
    assert f"BIAS_SETTLED rises at {release * 1e6:.4f} us" in output


def test_no_release_fails(tmp_path, call_main):
    edges = [(crossing_time(3.31, True), crossing_time(3.25, False))]
    status, figures, _, errors = run_case(tmp_path, call_main, edges, release=None)
    assert status != 0 and figures == {}
    assert "BIAS_SETTLED never rises" in errors


def test_missing_column_fails(tmp_path, call_main):
    grid = np.linspace(0, STOP, 200)
    path = write_wrdata(tmp_path / "trip_point.txt", {"time": grid, "vout": pwl(grid, VOUT_KNOTS)})
    status, figures, _, errors = call_main(trip_point.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "'trip' is missing" in errors
