# Regulation measurement tests

import numpy as np
import pytest

from conftest import logic_knots, pwl, time_grid, write_wrdata
from measure import regulation, supply

VDD = 1.8
STOP = 13.9e-6
# the file starts at START, so that the judged part after the settling is 8 us
START = STOP - 8e-6 - regulation.SETTLING
WINDOW = (START + regulation.SETTLING, STOP)
TRIP_WIDTH = 30e-9
PULSE_EDGE = 5e-9


def sawtooth_case(period=0.37e-6, hold=40e-9, rise=30e-9, base_current=12e-6, pulse_current=150e-6):
    starts = list(np.arange(3.05e-6, STOP + 2 * period, period))

    def top(index):
        return 3.30 + 0.015 * (index % 4)

    def depth(start):
        return 0.14 if start < 5.5e-6 else 0.08

    # VOUT ramps up, then a sawtooth whose tops vary cycle to cycle
    vout_knots = [(0.0, 0.0), (0.2e-6, 0.0)]
    current_knots = [(0.0, 0.0), (0.2e-6, 400e-6), (starts[0] - 0.1e-6, 400e-6), (starts[0] - 0.09e-6, base_current)]
    for index, (start, following) in enumerate(zip(starts[:-1], starts[1:])):
        vout_knots += [(start, top(index)), (start + hold, top(index)),
                       (following - rise, top(index) - depth(start))]
        current_knots += [(following - rise, base_current), (following - rise + PULSE_EDGE, base_current + pulse_current),
                          (following - PULSE_EDGE, base_current + pulse_current), (following, base_current)]
    trip_starts = [start for start in starts if start < STOP - TRIP_WIDTH]

    # whole cycles in the window, by their integrals
    edges = [start for start in trip_starts if WINDOW[0] <= start <= WINDOW[1]]
    first, last = edges[0], edges[-1]
    area = 0.0
    for start, following in zip(edges[:-1], edges[1:]):
        index = starts.index(start)
        bottom = top(index) - depth(start)
        area += (top(index) * hold + (top(index) + bottom) / 2 * (period - hold - rise)
                 + (bottom + top(index + 1)) / 2 * rise)
    vout_mean = area / (last - first)
    supply = base_current + pulse_current * (rise - PULSE_EDGE) / period

    # a dip after the last whole cycle and a current spike before the first
    dip_time = last + hold + 20e-9
    assert dip_time < STOP
    vout_knots = [knot for knot in vout_knots if abs(knot[0] - dip_time) > 15e-9]
    vout_knots += [(dip_time - 10e-9, float(pwl(np.array([dip_time - 10e-9]), vout_knots)[0])),
                   (dip_time, 3.17),
                   (dip_time + 10e-9, float(pwl(np.array([dip_time + 10e-9]), vout_knots)[0]))]
    spike = first - 40e-9
    assert spike - 10e-9 > WINDOW[0]
    current_knots += [(spike - 10e-9, base_current), (spike, 300e-6), (spike + 10e-9, base_current)]

    # ripple from the knots inside the window and its ends
    vout_knots.sort()
    times, values = zip(*vout_knots)
    judged = (first, STOP)
    in_window = [value for time, value in vout_knots if judged[0] <= time <= judged[1]]
    in_window += list(np.interp(judged, times, values))
    ripple = (max(in_window) - min(in_window)) * 1e3

    trip_knots = logic_knots([(start, start + TRIP_WIDTH) for start in trip_starts], VDD, STOP)
    dense = [(start - rise, start, 200) for start in starts if start < STOP]
    dense += [(start, start + hold, 200) for start in starts if start < STOP]
    knots = [knot[0] for knot in vout_knots + current_knots + trip_knots] + list(WINDOW) + [START]
    grid = time_grid(STOP, knots, count=15000, dense=dense)
    grid = grid[grid >= START]
    table = {"time": grid, "vout": pwl(grid, vout_knots), "trip": pwl(grid, trip_knots),
             "ivdd": pwl(grid, current_knots)}
    expected = {"vout_mean_v": vout_mean, "ripple_mv": ripple, "supply_ua": supply * 1e6,
                "span": (first, last)}
    return table, expected


def measure(table, tmp_path, call_main, module=regulation, name="regulation.txt"):
    path = write_wrdata(tmp_path / name, table)
    status, figures, output, errors = call_main(module.main, path)
    print(output.strip())
    assert status == 0, errors
    return figures, output


def test_sawtooth_mean_and_ripple(tmp_path, call_main):
    table, expected = sawtooth_case()
    figures, output = measure(table, tmp_path, call_main)
    for name, tolerance in (("vout_mean_v", 1e-5), ("ripple_mv", 1e-3)):
        print(f"{name}: measured {figures[name]:.6g}, expected {expected[name]:.6g}")
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name
    assert "supply_ua" not in figures
    assert "whole TRIP cycles" in output


def test_sawtooth_supply(tmp_path, call_main):
    table, expected = sawtooth_case()
    figures, _ = measure(table, tmp_path, call_main, supply, "supply.txt")
    for name, tolerance in (("vout_mean_v", 1e-5), ("ripple_mv", 1e-3), ("supply_ua", 1e-3)):
        print(f"{name}: measured {figures[name]:.6g}, expected {expected[name]:.6g}")
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name


def test_case_separates_span_and_window():
    table, expected = sawtooth_case()
    time, vout, current = table["time"], table["vout"], table["ivdd"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    start, stop = expected["span"]
    in_span = (time >= start) & (time <= stop)

    # each shortcut must land well away from the answer
    window_supply = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e6
    sample_supply = np.mean(current[in_span]) * 1e6
    span_ripple = (vout[in_span].max() - vout[in_span].min()) * 1e3
    run_ripple = (vout.max() - vout.min()) * 1e3
    sample_mean = np.mean(vout[in_span])
    print(f"window supply {window_supply:.3f} uA, sample supply {sample_supply:.3f} uA, "
          f"span ripple {span_ripple:.1f} mV, run ripple {run_ripple:.1f} mV, sample mean {sample_mean:.4f} V")
    assert abs(window_supply - expected["supply_ua"]) > 0.2
    assert abs(sample_supply - expected["supply_ua"]) > 1.0
    assert abs(span_ripple - expected["ripple_mv"]) > 10
    assert abs(run_ripple - expected["ripple_mv"]) > 5
    assert abs(sample_mean - expected["vout_mean_v"]) > 2e-3


def test_supply_scales_with_pulses(tmp_path, call_main):
    table, expected = sawtooth_case(pulse_current=300e-6, base_current=6e-6)
    figures, _ = measure(table, tmp_path, call_main, supply, "supply.txt")
    assert figures["supply_ua"] == pytest.approx(expected["supply_ua"], abs=1e-3)


def test_few_cycles_fail(tmp_path, call_main):
    grid = time_grid(STOP, [WINDOW[0], 8e-6], count=8000)
    vout = np.where(grid < WINDOW[0], 3.2 * grid / WINDOW[0], 3.2 + 0.2 * (grid - WINDOW[0]) / (STOP - WINDOW[0]))
    trip = pwl(grid, logic_knots([(2e-6, 2.1e-6), (8e-6, 8.1e-6)], VDD, STOP))
    current = np.where(grid < WINDOW[0], 90e-6, 20e-6)
    table = {"time": grid, "vout": vout, "trip": trip, "ivdd": current}
    for module, name in ((regulation, "regulation.txt"), (supply, "supply.txt")):
        path = write_wrdata(tmp_path / name, table)
        status, figures, output, errors = call_main(module.main, path)
        print(errors.strip())
        assert status == 1
        assert not figures
        assert "at least two needed" in errors


def test_negative_supply_is_flagged(tmp_path, call_main):
    table, expected = sawtooth_case()
    table["ivdd"] = -table["ivdd"]
    figures, output = measure(table, tmp_path, call_main, supply, "supply.txt")
    assert figures["supply_ua"] == pytest.approx(-expected["supply_ua"], abs=1e-3)
    assert "wrong sign" in output


def test_supply_needs_its_current(tmp_path):
    table, _ = sawtooth_case()
    del table["ivdd"]
    path = write_wrdata(tmp_path / "supply.txt", table)
    assert supply.main([str(path)]) == 1


def test_run_folder_from_environment(tmp_path, run_module):
    table, expected = sawtooth_case()
    write_wrdata(tmp_path / "regulation.txt", table)
    result = run_module("measure.regulation", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(" = " in line or line.startswith("note:") for line in lines)
    assert any(line.startswith("vout_mean_v = ") for line in lines)


def test_short_run_fails(tmp_path):
    grid = time_grid(6.5e-6, [], count=2000)
    path = write_wrdata(tmp_path / "regulation.txt", {"time": grid, "vout": 3.3 + 0 * grid, "trip": 0 * grid,
                                                      "ivdd": 20e-6 + 0 * grid})
    result = regulation.main([str(path)])
    assert result == 1


def test_rise_to_the_first_trip_is_not_ripple(tmp_path, call_main):
    # VOUT still climbs to its first trip after the settling, then saws 80 mV
    stop, period, first = 12e-6, 1e-6, 2.5e-6
    starts = list(np.arange(first, stop + period, period))
    vout_knots = [(0.0, 3.25), (1.0e-6, 2.9), (first, 3.30)]
    for start in starts[1:]:
        vout_knots += [(start - 20e-9, 3.22), (start, 3.30)]
    trip_knots = logic_knots([(start, start + TRIP_WIDTH) for start in starts if start < stop - TRIP_WIDTH],
                             VDD, stop)
    grid = time_grid(stop, [knot[0] for knot in vout_knots + trip_knots], count=12000)
    table = {"time": grid, "vout": pwl(grid, vout_knots), "trip": pwl(grid, trip_knots)}
    figures, output = measure(table, tmp_path, call_main)
    print(f"ripple {figures['ripple_mv']:.3f} mV")
    assert figures["ripple_mv"] == pytest.approx(80, abs=0.01)
    assert "ripple from 2.500 us" in output


def test_no_trip_after_settling_fails(tmp_path, call_main):
    grid = time_grid(12e-6, [], count=4000)
    trip = pwl(grid, logic_knots([(0.5e-6, 0.6e-6)], VDD, 12e-6))
    path = write_wrdata(tmp_path / "regulation.txt", {"time": grid, "vout": 3.3 + 0 * grid, "trip": trip})
    status, figures, output, errors = call_main(regulation.main, path)
    print(errors.strip())
    assert status == 1 and not figures
    assert "never rises" in errors
