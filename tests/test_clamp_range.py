# Clamp range measurement tests

import numpy as np
import pytest

from conftest import pwl, time_grid, write_wrdata
from measure import clamp_range

VDD = 1.62
HOLD = 400e-9
EDGE = 1e-9
START = 1.9e-6
LEVELS = [-3.0 + 0.25 * index for index in range(23)]


def staircase(trip_of=None, vin_of=None, levels=LEVELS, offset=0.0):
    """A staircase run with TRIP and IN given per level at the step ends."""
    trip_of = trip_of or (lambda level: VDD if level > 0 else 0.0)
    vin_of = vin_of or (lambda level: 0.9 + 0.1 * level)
    knots, ends, time = [(0.0, levels[0])], [], START
    for level, following in zip(levels[:-1], levels[1:]):
        knots += [(time, level), (time + EDGE, following)]
        ends.append(time)
        time += HOLD
    stop = time
    ends.append(stop)
    knots.append((stop, levels[-1]))

    # settle each step late, with a transient that a step-end reading must skip
    grid = time_grid(stop, [knot[0] for knot in knots] + [end - 20e-9 for end in ends], count=6000)
    level = pwl(grid, knots)
    trip_knots, vin_knots = [], []
    for index, end in enumerate(ends):
        begin = ends[index - 1] + EDGE if index else 0.0
        value = levels[index]
        trip_knots += [(begin, VDD - trip_of(value)), (end - 20e-9, trip_of(value)), (end, trip_of(value))]
        vin_knots += [(begin, vin_of(value) + 0.4), (end - 20e-9, vin_of(value)), (end, vin_of(value))]
    table = {"time": grid, "level": level, "inet": level * 1e-6 + offset * np.sign(level),
             "trip": pwl(grid, trip_knots), "vin": pwl(grid, vin_knots), "supply": np.full_like(grid, VDD)}
    return table


def run(tmp_path, call_main, table):
    path = write_wrdata(tmp_path / "clamp_range.txt", table)
    status, figures, output, errors = call_main(clamp_range.main, path)
    print(output.strip() or errors.strip())
    return status, figures, output, errors, path


def test_clean_staircase(tmp_path, call_main):
    table = staircase()
    status, figures, output, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    assert figures["polarity_errors"] == 0
    assert figures["in_min_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["in_max_v"] == pytest.approx(1.15, abs=1e-9)
    assert "22 of 23 steps judged" in output


def test_reversal_at_large_sink_is_counted(tmp_path, call_main):
    table = staircase(trip_of=lambda level: VDD if level > 0 or level <= -2.5 else 0.0)
    status, figures, output, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    assert figures["polarity_errors"] == 3
    assert "wrong polarity at -2.500 uA" in output and "-2.750" in output and "-3.000" in output


def test_reversal_at_large_source_is_counted(tmp_path, call_main):
    table = staircase(trip_of=lambda level: VDD if 0 < level < 2.0 else 0.0)
    status, figures, _, _, _ = run(tmp_path, call_main, table)
    assert status == 0 and figures["polarity_errors"] == 3


def test_undecided_trip_is_an_error_and_dead_band_is_not(tmp_path, call_main):
    def trip_of(level):
        if level == 0.5:
            return VDD / 2
        if level == 0:
            return VDD
        return VDD if level > 0 else 0.0
    table = staircase(trip_of=trip_of)
    status, figures, output, _, _ = run(tmp_path, call_main, table)
    assert status == 0 and figures["polarity_errors"] == 1
    assert "+0.500 uA" in output


def test_dead_band_uses_measured_current(tmp_path, call_main):
    levels = [-1.0, -0.5, -0.1, 0.1, 0.5, 1.0]
    table = staircase(trip_of=lambda level: 0.0 if abs(level) < 0.2 else (VDD if level > 0 else 0.0),
                         levels=levels, offset=5e-9)
    status, figures, output, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    assert figures["polarity_errors"] == 1
    assert "wrong polarity at +0.105 uA" in output


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_in_extremes_in_both_orders(tmp_path, call_main, order):
    slope = -0.1 if order == "falling" else 0.1
    table = staircase(vin_of=lambda level: 0.9 + slope * level)
    status, figures, _, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    low, high = sorted([0.9 + slope * -3.0, 0.9 + slope * 2.5])
    assert figures["in_min_v"] == pytest.approx(low, abs=1e-9)
    assert figures["in_max_v"] == pytest.approx(high, abs=1e-9)


def test_one_sided_staircase_fails(tmp_path, call_main):
    table = staircase(levels=[-3.0 + 0.25 * index for index in range(10)])
    status, figures, _, errors, _ = run(tmp_path, call_main, table)
    assert status != 0 and figures == {}
    assert "both above and below" in errors


def test_too_few_steps_fail(tmp_path, call_main):
    table = staircase(levels=[-1.0, 1.0])
    status, figures, _, errors, _ = run(tmp_path, call_main, table)
    assert status != 0 and figures == {}
    assert "staircase step" in errors


def test_missing_column_fails(tmp_path, call_main):
    table = staircase()
    del table["level"]
    status, figures, _, errors, path = run(tmp_path, call_main, table)
    assert status != 0 and figures == {}
    assert str(path) in errors and "'level' is missing" in errors


def test_garbled_file_fails(tmp_path, call_main):
    path = tmp_path / "clamp_range.txt"
    path.write_text(" time level inet trip vin supply\n" + " 0 0 0 0 0 1.8\n" * 12 + " 1e-9 x 0 0 0 1.8\n")
    status, figures, _, errors = call_main(clamp_range.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "not a number" in errors


def test_ammeter_ringing_at_a_step_end_is_averaged(tmp_path, call_main):
    # alternate points of the net current swing by 3.8 uA about it, as the
    # integrator left them in a run at ff_cold; the last point of a step can
    # then read the wrong sign
    table = staircase()
    swing = np.where(np.arange(len(table["time"])) % 2 == 0, 1.9e-6, -1.9e-6)
    table["inet"] = table["inet"] + swing
    status, figures, output, _, _ = run(tmp_path, call_main, table)
    assert status == 0
    assert figures["polarity_errors"] == 0
    assert "22 of 23 steps judged" in output
