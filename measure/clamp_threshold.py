# Output clamp threshold, leakage, response and sink

import numpy as np

from measure.waveform import MeasureError, crossings, logic_edges, run_measurement, time_mean, value_at

COLUMNS = ("time", "source", "vout", "en", "iclamp", "ivdd", "iref")
SHUNT_LEVEL = 10e-6
LEAK_VOLTAGE = 4.3
SINK_VOLTAGE = 5.0
REST_SPAN = 0.3e-6
REST_GUARD = 50e-9
FLAT = 2e-3
STEP_MINIMUM = 0.3
STEP_WINDOW = 5e-9
NEGATIVE_LIMIT = 0.05e-9


def rest_window(table, end, what):
    """The averaging window that ends just before an edge, checked to be flat in VOUT."""
    start, stop = end - REST_GUARD - REST_SPAN, end - REST_GUARD
    time, vout = table["time"], table["vout"]
    if start < time[0]:
        raise MeasureError(f"the {what} starts {start * 1e6:.3f} us, before the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or np.ptp(vout[inside]) > FLAT:
        raise MeasureError(f"VOUT is not at rest over the {what} ({start * 1e6:.3f} to {stop * 1e6:.3f} us)")
    return start, stop


def rest_mean(table, column, window):
    return time_mean(table["time"], table[column], *window)


def check_level(table, window, level, what):
    mean = rest_mean(table, "source", window)
    if abs(mean - level) > FLAT:
        raise MeasureError(f"the source is at {mean:.4f} V over the {what}, not {level} V")


def rest_at(table, level, start, stop, what):
    """The window at the end of the first rest of the source at a level inside [start, stop]."""
    time, source = table["time"], table["source"]
    near = np.nonzero((time >= start) & (time <= stop) & (np.abs(source - level) <= FLAT))[0]
    if len(near) == 0:
        raise MeasureError(f"the source never reaches {level} V between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    away = np.nonzero((time > time[near[0]]) & (np.abs(source - level) > FLAT))[0]
    if len(away) == 0:
        raise MeasureError(f"the source stays at {level} V to the end")
    window = rest_window(table, float(time[away[0] - 1]), what)
    check_level(table, window, level, what)
    return window


def first_crossing(time, values, level, start, stop):
    """First upward crossing of a level inside [start, stop], or None."""
    hits = crossings(time, values, level, "rise")
    hits = hits[(hits >= start) & (hits <= stop)]
    return float(hits[0]) if len(hits) else None


def lasting_crossing(time, values, level, start, stop):
    """Upward crossing of a level inside [start, stop] after which the values stay above it to stop, or None."""
    hits = crossings(time, values, level, "rise")
    hits = hits[(hits >= start) & (hits <= stop)]
    if len(hits) == 0:
        return None
    last = float(hits[-1])
    after = (time > last) & (time <= stop)
    if np.any(values[after] < level):
        return None
    return last


def find_step(table, after):
    """Middle of the fastest rising edge of the source after a given time."""
    time, source = table["time"], table["source"]
    slopes = np.diff(source) / np.diff(time)
    slopes[time[:-1] < after] = -np.inf
    index = int(np.argmax(slopes))
    edge = float(time[index])
    low = value_at(time, source, edge - STEP_WINDOW)
    high = value_at(time, source, edge + STEP_WINDOW)
    if not np.isfinite(slopes[index]) or high - low < STEP_MINIMUM:
        raise MeasureError(f"no step of the source after the ramp (its fastest edge rises {high - low:.3f} V)")
    middle = crossings(time, source, (low + high) / 2, "rise")
    middle = middle[np.abs(middle - edge) <= STEP_WINDOW]
    if len(middle) == 0:
        raise MeasureError("the source step has no clear middle")
    return float(middle[0]), low, high


def measure(table):
    time, source, vout, iclamp = table["time"], table["source"], table["vout"], table["iclamp"]
    notes = []

    # find the enable and the ramp
    rises, falls = logic_edges(time, table["en"], "rise"), logic_edges(time, table["en"], "fall")
    if len(rises) == 0:
        raise MeasureError("EN never rises")
    enable = float(rises[0])
    moving = np.nonzero((time > enable) & (source > value_at(time, source, enable) + FLAT))[0]
    if len(moving) == 0:
        raise MeasureError("the source never ramps after EN rises")
    ramp = float(time[moving[0] - 1])
    top = float(time[moving[0] + int(np.argmax(source[moving[0]:]))])

    # rest currents on both sides of the enable, and at the end in shutdown
    shutdown_rest = rest_window(table, enable, "rest before EN rises")
    enabled_rest = rest_window(table, ramp, "rest before the ramp")
    after_falls = falls[falls > top]
    if len(after_falls) == 0:
        raise MeasureError("EN does not fall after the ramp")
    final_rest = rest_window(table, float(time[-1]) + REST_GUARD, "rest after EN falls")
    if final_rest[0] < after_falls[-1]:
        raise MeasureError("the run ends too soon after EN falls for a shutdown rest")
    current_off = rest_mean(table, "iclamp", shutdown_rest)
    current_on = rest_mean(table, "iclamp", enabled_rest)
    for name, current in (("before EN rises", current_off), ("before the ramp", current_on)):
        if current < -NEGATIVE_LIMIT:
            raise MeasureError(f"VOUT current {name} is negative ({current * 1e9:.3f} nA)")

    # take the divider as a conductance, from the current that the enable adds at rest
    # Junction and off-state leakage are the same on both sides of the enable, so they
    # stay in the shunt's figure instead of being scaled up with the divider's share.
    rest_voltage = rest_mean(table, "vout", enabled_rest)
    conductance = (current_on - current_off) / rest_voltage
    if conductance <= 0:
        raise MeasureError(f"enabling adds no divider current ({(current_on - current_off) * 1e9:.3f} nA)")
    shunt = iclamp - conductance * vout
    notes.append(f"divider {1e-6 / conductance:.4f} Mohm from {(current_on - current_off) * 1e9:.2f} nA "
                 f"at {rest_voltage:.3f} V")

    # read the ramp at its rest at 4.3 V, at the threshold and at 5.0 V
    if value_at(time, vout, ramp) > LEAK_VOLTAGE:
        raise MeasureError(f"the ramp starts above {LEAK_VOLTAGE} V")
    leak_rest = rest_at(table, LEAK_VOLTAGE, ramp, top, "rest at 4.3 V on the ramp")
    leak_ramp = time_mean(time, shunt, *leak_rest)
    sink_time = first_crossing(time, vout, SINK_VOLTAGE, leak_rest[1], top)
    if sink_time is None:
        raise MeasureError(f"VOUT does not ramp to {SINK_VOLTAGE} V (top {value_at(time, vout, top):.3f} V)")
    if value_at(time, shunt, ramp) >= SHUNT_LEVEL:
        raise MeasureError(f"the shunt already sinks {SHUNT_LEVEL * 1e6:g} uA at the start of the ramp")
    threshold_time = first_crossing(time, shunt, SHUNT_LEVEL, ramp, top)
    if threshold_time is None:
        raise MeasureError(f"the shunt never reaches {SHUNT_LEVEL * 1e6:g} uA on the ramp")

    # check the release at 4.3 V before the step, then time the step
    # A shunt that still sinks before the step leaves the response unmeasured, so
    # that its row fails while the threshold and leakage rows show why.
    step, low, high = find_step(table, top)
    hold = rest_window(table, step, "rest before the step")
    check_level(table, hold, LEAK_VOLTAGE, "rest before the step")
    leak_hold = time_mean(time, shunt, *hold)
    notes.append(f"step of the source from {low:.3f} to {high:.3f} V at {step * 1e6:.4f} us")
    response = None
    if leak_hold >= SHUNT_LEVEL:
        notes.append(f"the shunt still sinks {leak_hold * 1e6:.2f} uA at {LEAK_VOLTAGE} V before the step, "
                     "so the response is not measured")
    else:
        # time the shunt from its lasting crossing, because the step's edge drives
        # displacement current through the shunt's drain junction
        leaving = np.nonzero((time > step + STEP_WINDOW) & (source < high - FLAT))[0]
        if len(leaving) == 0:
            raise MeasureError(f"the source does not leave {high:.3f} V after the step")
        hold_end = float(time[leaving[0]])
        response_time = lasting_crossing(time, shunt, SHUNT_LEVEL, step, hold_end)
        if response_time is None:
            raise MeasureError(f"the shunt does not stay above {SHUNT_LEVEL * 1e6:g} uA after the step")
        first = first_crossing(time, shunt, SHUNT_LEVEL, step, hold_end)
        if first < response_time:
            notes.append(f"{SHUNT_LEVEL * 1e6:g} uA first crossed {(first - step) * 1e9:.2f} ns after the step "
                         "and left again")
        response = (response_time - step) * 1e9
    releases = crossings(time, shunt, SHUNT_LEVEL, "fall")
    releases = releases[(releases > top) & (releases < step)]
    if len(releases):
        notes.append(f"shunt falls through {SHUNT_LEVEL * 1e6:g} uA at {value_at(time, vout, releases[-1]):.4f} V "
                     "on the way down")

    # take the worse leakage of the ramp and the release, and refuse a negative one
    leak = max(leak_ramp, leak_hold)
    if leak < -NEGATIVE_LIMIT:
        raise MeasureError(f"the shunt current at {LEAK_VOLTAGE} V is negative ({leak * 1e9:.4f} nA)")
    notes.append(f"shunt at {LEAK_VOLTAGE} V: {leak_ramp * 1e9:.4f} nA on the ramp, "
                 f"{leak_hold * 1e9:.4f} nA after the release")
    reference = max(abs(rest_mean(table, "iref", window)) for window in (enabled_rest, hold))
    notes.append(f"RREF_P current at rest: {reference * 1e12:.2f} pA at most")

    figures = [
        ("threshold_v", value_at(time, vout, threshold_time)),
        ("leak_na", leak * 1e9),
        ("response_ns", response),
        ("sink_ua", value_at(time, shunt, sink_time) * 1e6),
        ("detector_ua", rest_mean(table, "iclamp", leak_rest) * 1e6),
        ("vdd_ua", rest_mean(table, "ivdd", enabled_rest) * 1e6),
        ("shutdown_vout_na", rest_mean(table, "iclamp", final_rest) * 1e9),
        ("shutdown_vdd_na", rest_mean(table, "ivdd", final_rest) * 1e9),
    ]
    return [(name, value) for name, value in figures if value is not None], notes


def main(argv=None):
    return run_measurement("measure.clamp_threshold", "clamp_threshold.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
