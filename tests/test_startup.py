# Start-up measurement tests

import math
from dataclasses import dataclass

import numpy as np
import pytest

from conftest import logic_knots, pwl, time_grid, write_wrdata
from measure import startup

VDD = 1.8
TRIP_WIDTH = 60e-9
JOIN = 20e-9


@dataclass
class StartupCase:
    enable: float = 0.23e-6
    disable: float = 11.8e-6
    reenable: float = 12.35e-6
    stop: float = 15.0e-6

    # first enable, an exponential or a linear overshoot
    shape: str = "exponential"
    target: float = 3.36
    tau: float = 0.5e-6
    first_peak: float = 3.7
    first_peak_delay: float = 0.8e-6
    first_trip_delay: float = 1.6e-6

    # sawtooth, TRIP rising at each top
    sawtooth_start: float = 4.0e-6
    period: float = 0.9e-6
    hold: float = 0.1e-6
    rise: float = 0.05e-6
    depth: float = 0.1
    early_offset: float = 0.02

    # re-enable with VOUT charged
    reenable_level: float = 3.28
    reenable_peak: float = 3.55
    reenable_peak_delay: float = 0.3e-6
    reenable_settle_delay: float = 1.2e-6
    reenable_settled: float = 3.33

    vin_dip: float = -0.12

    def late_boundary(self):
        return self.enable + 0.6 * (self.disable - self.enable)

    def top(self, start):
        # vary the tops so that the choice of cycles shows in the mean
        index = round((start - self.sawtooth_start) / self.period)
        offset = self.early_offset if start < self.late_boundary() else 0.0
        return 3.34 + 0.02 * (index % 3) + offset

    def build(self):
        starts = list(np.arange(self.sawtooth_start, self.disable + 2 * self.period, self.period))

        # sawtooth knots, cut at EN falling
        sawtooth = []
        for start, following in zip(starts[:-1], starts[1:]):
            top = self.top(start)
            sawtooth += [(start, top), (start + self.hold, top),
                         (following - self.rise, top - self.depth)]
        sawtooth_times, sawtooth_values = zip(*sawtooth)
        at_disable = float(np.interp(self.disable, sawtooth_times, sawtooth_values))
        first_knots = [knot for knot in sawtooth if knot[0] < self.disable]

        # start-up ahead of the sawtooth
        head = [(0.0, 0.0), (self.enable, 0.0)]
        if self.shape == "exponential":
            head.append((self.sawtooth_start - JOIN, self.exponential(self.sawtooth_start - JOIN)))
        else:
            head.append((self.enable + self.first_peak_delay, self.first_peak))
        vout_knots = head + first_knots + [(self.disable, at_disable)]

        # re-enable knots
        settle = self.reenable + self.reenable_settle_delay
        vout_knots += [(self.reenable, self.reenable_level),
                       (self.reenable + self.reenable_peak_delay, self.reenable_peak),
                       (settle, self.reenable_settled),
                       (max(settle, self.stop) + 0.5e-6, self.reenable_settled - 0.005)]

        # TRIP edges
        trip_starts = [start for start in starts if start < self.disable - TRIP_WIDTH]
        first_trip = trip_starts[0]
        if self.first_trip_delay is not None:
            first_trip = self.enable + self.first_trip_delay
            trip_starts.insert(0, first_trip)
        trip_edges = [(start, start + TRIP_WIDTH) for start in trip_starts]
        trip_edges.append((self.reenable + 0.15e-6, settle + 0.3e-6))

        # vin dips before the enable, before the first trip and after it
        vin_knots = [(0.0, 0.6), (self.enable - 0.15e-6, 0.6), (self.enable - 0.1e-6, -0.3),
                     (self.enable - 0.05e-6, 0.6), (self.enable + 0.2e-6, 0.6),
                     (self.enable + 0.3e-6, self.vin_dip), (self.enable + 0.4e-6, 0.6),
                     (first_trip + 0.1e-6, 0.6), (first_trip + 0.2e-6, -0.25),
                     (first_trip + 0.3e-6, 0.6), (self.stop, 0.6)]

        enable_edges = [(self.enable, self.disable), (self.reenable, None)]
        enable_knots = logic_knots(enable_edges, VDD, self.stop)
        trip_knots = logic_knots(trip_edges, VDD, self.stop)

        # expected answers
        expected = self.expected(starts, trip_starts, vout_knots, first_trip)

        # dense runs over the tops and the exponential, so sample averages go wrong
        dense = [(start, start + self.hold, 800) for start in starts]
        dense.append((self.enable, self.sawtooth_start, 3000))
        knots = [knot[0] for knot in vout_knots + enable_knots + trip_knots + vin_knots]
        knots += [first_trip, expected["entry_first"], expected["entry_reenable"]]
        grid = time_grid(self.stop, knots, dense=dense)

        vout = pwl(grid, vout_knots)
        if self.shape == "exponential":
            rising = (grid >= self.enable) & (grid <= self.sawtooth_start - JOIN)
            vout[rising] = self.exponential(grid[rising])
        table = {"time": grid, "vout": vout, "trip": pwl(grid, trip_knots),
                 "en": pwl(grid, enable_knots), "vin": pwl(grid, vin_knots)}
        return table, expected

    def exponential(self, time):
        return self.target * (1 - np.exp(-(time - self.enable) / self.tau))

    def expected(self, starts, trip_starts, vout_knots, first_trip):
        # final from the whole cycles of the first segment, by the cycle integrals
        edges = [start for start in trip_starts if start <= self.disable]
        cycles = list(zip(edges[:-1], edges[1:]))
        chosen = [cycle for cycle in cycles if cycle[0] >= self.late_boundary()]
        if len(chosen) < 2:
            chosen = cycles[-2:]
        assert all(cycle[0] >= self.sawtooth_start for cycle in chosen)
        area = 0.0
        for start, following in chosen:
            top, next_top = self.top(start), self.top(following)
            bottom = top - self.depth
            area += (top * self.hold + (top + bottom) / 2 * (self.period - self.hold - self.rise)
                     + (bottom + next_top) / 2 * self.rise)
        final = area / (chosen[-1][1] - chosen[0][0])
        high, low = 1.03 * final, 0.97 * final

        # first entry, on the exponential or the falling line
        if self.shape == "exponential":
            entry_first = self.enable - self.tau * math.log(1 - low / self.target)
        else:
            peak_time = self.enable + self.first_peak_delay
            entry_first = peak_time + ((self.first_peak - high) / (self.first_peak - self.top(starts[0]))
                                       * (self.sawtooth_start - peak_time))

        # re-enable entry
        peak_time = self.reenable + self.reenable_peak_delay
        settle = self.reenable + self.reenable_settle_delay
        if settle > self.stop:
            entry_reenable = self.stop
        elif self.reenable_peak > high:
            entry_reenable = peak_time + ((self.reenable_peak - high) / (self.reenable_peak - self.reenable_settled)
                                          * (settle - peak_time))
        else:
            assert low <= self.reenable_level <= high
            entry_reenable = self.reenable

        # overshoot from the knots, since the waveform is linear between them
        first_peak = max(value for time, value in vout_knots if self.enable <= time <= self.disable)
        second_peak = max(value for time, value in vout_knots if self.reenable <= time <= self.stop)

        if self.shape == "exponential" and first_trip < self.sawtooth_start - JOIN:
            vout_first_trip = float(self.exponential(first_trip))
        else:
            times, values = zip(*vout_knots)
            vout_first_trip = float(np.interp(first_trip, times, values))

        first = entry_first - self.enable
        reenable = entry_reenable - self.reenable
        return {
            "entry_first": entry_first, "entry_reenable": entry_reenable,
            "start_time_us": max(first, reenable) * 1e6,
            "start_time_first_us": first * 1e6,
            "start_time_reenable_us": reenable * 1e6,
            "vout_final_v": final,
            "overshoot_mv": (max(first_peak, second_peak) - final) * 1e3,
            "overshoot_first_mv": (first_peak - final) * 1e3,
            "overshoot_reenable_mv": (second_peak - final) * 1e3,
            "vin_min_v": self.vin_dip,
            "vout_first_trip_v": vout_first_trip,
            "span": (chosen[0][0], chosen[-1][1]),
        }


TOLERANCES = {"start_time_us": 1e-3, "start_time_first_us": 1e-3, "start_time_reenable_us": 1e-3,
              "vout_final_v": 1e-5, "overshoot_mv": 0.01, "overshoot_first_mv": 0.01,
              "overshoot_reenable_mv": 0.01, "vin_min_v": 1e-6, "vout_first_trip_v": 1e-5}


def measure_case(case, tmp_path, call_main):
    table, expected = case.build()
    path = write_wrdata(tmp_path / "startup.txt", table)
    status, figures, output, errors = call_main(startup.main, path)
    print(output.strip())
    assert status == 0, errors
    return figures, expected, output


def check_figures(figures, expected):
    for name, tolerance in TOLERANCES.items():
        print(f"{name}: measured {figures[name]:.6g}, expected {expected[name]:.6g}")
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name


def test_exponential_start_and_reenable_overshoot(tmp_path, call_main):
    case = StartupCase()
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)

    # first enable is the slower, re-enable has the higher peak
    assert expected["start_time_first_us"] > expected["start_time_reenable_us"] + 0.3
    assert expected["overshoot_reenable_mv"] > expected["overshoot_first_mv"] + 50
    assert figures["start_time_us"] == pytest.approx(figures["start_time_first_us"])
    assert figures["overshoot_mv"] > 100


def test_reenable_slower_than_first_enable(tmp_path, call_main):
    case = StartupCase(tau=0.3e-6, reenable_settle_delay=2.4e-6)
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert expected["start_time_reenable_us"] > expected["start_time_first_us"] + 0.3
    assert figures["start_time_us"] == pytest.approx(figures["start_time_reenable_us"])


def test_first_overshoot_higher_than_reenable(tmp_path, call_main):
    case = StartupCase(shape="overshoot", first_peak=3.7, reenable_peak=3.45)
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert expected["overshoot_first_mv"] > expected["overshoot_reenable_mv"] + 100
    assert figures["overshoot_mv"] == pytest.approx(expected["overshoot_first_mv"], abs=0.01)


def test_reenable_inside_band_starts_at_zero(tmp_path, call_main):
    case = StartupCase(reenable_level=3.30, reenable_peak=3.36)
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert figures["start_time_reenable_us"] == 0.0


def test_unsettled_reenable_fails(tmp_path, call_main):
    case = StartupCase(reenable_peak=3.6, reenable_settle_delay=4.0e-6)
    table, _ = case.build()
    path = write_wrdata(tmp_path / "startup.txt", table)
    status, figures, output, errors = call_main(startup.main, path)
    print(errors.strip())
    assert (case.stop - case.reenable) < 4e-6
    assert status != 0
    assert figures == {} and output.strip() == ""
    assert str(path) in errors and "not settled" in errors and "re-enable" in errors


def test_reenable_settling_just_in_time_passes(tmp_path, call_main):
    case = StartupCase(reenable_peak=3.6, reenable_settle_delay=2.5e-6)
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert case.reenable + case.reenable_settle_delay < case.stop
    assert figures["start_time_reenable_us"] > 1.5


def test_unsettled_reenable_fails_from_command_line(tmp_path, run_module):
    table, _ = StartupCase(reenable_peak=3.6, reenable_settle_delay=4.0e-6).build()
    write_wrdata(tmp_path / "startup.txt", table)
    result = run_module("measure.startup", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert result.stdout.strip() == ""
    assert "not settled" in result.stderr


def test_final_is_time_weighted_over_late_cycles(tmp_path, call_main):
    case = StartupCase()
    table, expected = case.build()
    figures, _, _ = measure_case(case, tmp_path, call_main)

    # show that a plain sample average or all cycles would miss
    time, vout = table["time"], table["vout"]
    start, stop = expected["span"]
    inside = (time >= start) & (time <= stop)
    sample_average = float(np.mean(vout[inside]))
    everything = (time >= case.sawtooth_start) & (time <= start)
    early_average = float(np.trapezoid(vout[everything], time[everything]) / (start - case.sawtooth_start))
    print(f"final {figures['vout_final_v']:.5f} V, sample average {sample_average:.5f} V, "
          f"early cycles {early_average:.5f} V")
    assert abs(sample_average - expected["vout_final_v"]) > 5e-3
    assert abs(early_average - expected["vout_final_v"]) > 5e-3
    assert figures["vout_final_v"] == pytest.approx(expected["vout_final_v"], abs=1e-5)


def test_final_falls_back_to_last_two_cycles(tmp_path, call_main):
    case = StartupCase(sawtooth_start=2.6e-6, period=3.1e-6)
    figures, expected, output = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert expected["span"] == pytest.approx((2.6e-6, 8.8e-6))
    assert "from 2 TRIP cycles" in output


def test_first_trip_without_separate_pulse(tmp_path, call_main):
    case = StartupCase(first_trip_delay=None)
    figures, expected, _ = measure_case(case, tmp_path, call_main)
    check_figures(figures, expected)
    assert figures["vout_first_trip_v"] == pytest.approx(case.top(case.sawtooth_start), abs=1e-6)


def test_one_whole_cycle_fails(tmp_path, call_main):
    case = StartupCase(first_trip_delay=None, sawtooth_start=4.0e-6, period=5.0e-6)
    table, _ = case.build()
    path = write_wrdata(tmp_path / "startup.txt", table)
    status, figures, output, errors = call_main(startup.main, path)
    print(errors.strip())
    assert status != 0
    assert figures == {}
    assert str(path) in errors and "TRIP cycle" in errors


def test_single_enable_fails(tmp_path, call_main):
    table, _ = StartupCase().build()
    table["en"] = np.where(table["time"] > 0.23e-6, VDD, 0.0)
    path = write_wrdata(tmp_path / "startup.txt", table)
    status, figures, _, errors = call_main(startup.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "EN rising edge" in errors


def test_run_folder_from_environment(tmp_path, run_module):
    table, expected = StartupCase().build()
    write_wrdata(tmp_path / "startup.txt", table)
    result = run_module("measure.startup", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(" = " in line or line.startswith("note:") for line in lines)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    check_figures(figures, expected)


def test_plot_writes_png(tmp_path, run_module):
    import matplotlib.image

    table, _ = StartupCase().build()
    source = write_wrdata(tmp_path / "startup.txt", table)
    output = tmp_path / "startup.png"
    result = run_module("measure.plot", source, output)
    assert result.returncode == 0, result.stderr
    height, width = matplotlib.image.imread(output).shape[:2]
    print(f"plot {width} x {height} px")
    assert (width, height) == (800, 500)

