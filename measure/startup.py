# Start-up and re-enable figures

import numpy as np

from measure.waveform import (MeasureError, clip, logic_edges, run_measurement, span_extremes,
                              time_mean, value_at, whole_cycles)

COLUMNS = ("time", "vout", "trip", "en", "vin")
BAND = 0.03
FINAL_FRACTION = 0.4


def enabled_segments(table):
    """The first enable from 0 V and the re-enable, each as (EN rising edge, end)."""
    time, enable = table["time"], table["en"]
    rises = logic_edges(time, enable, "rise")
    falls = logic_edges(time, enable, "fall")
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} EN rising edge(s) found, two needed (enable and re-enable)")

    segments = []
    for start in rises[:2]:
        later_falls = falls[falls > start]
        stop = later_falls[0] if len(later_falls) else time[-1]
        segments.append((float(start), float(stop)))
    if segments[0][1] > segments[1][0]:
        raise MeasureError("EN does not fall between the enable and the re-enable")
    if segments[1][1] <= segments[1][0]:
        raise MeasureError("the re-enable segment is empty")
    return segments


def final_level(table, segment):
    """Mean VOUT over the whole TRIP cycles at the end of the segment, and their span."""
    time = table["time"]
    start, stop = segment
    cycles = whole_cycles(logic_edges(time, table["trip"], "rise"), start, stop)
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} whole TRIP cycle(s) in the first enabled segment "
                           f"({start * 1e6:.3f} to {stop * 1e6:.3f} us), two needed for the final value")

    # take the cycles that start in the last 40%, at least two
    late = stop - FINAL_FRACTION * (stop - start)
    chosen = [cycle for cycle in cycles if cycle[0] >= late]
    if len(chosen) < 2:
        chosen = cycles[-2:]
    span = (float(chosen[0][0]), float(chosen[-1][1]))
    return time_mean(time, table["vout"], *span), span, len(chosen)


def start_time(table, segment, final, label):
    """Time from the EN edge to the last entry of VOUT into the band."""
    start, stop = segment
    time, vout = clip(table["time"], table["vout"], start, stop)
    deviation = vout - final
    limit = BAND * abs(final)
    outside = np.abs(deviation) > limit

    # refuse a segment that ends outside the band, since its length is no start time
    if outside[-1]:
        raise MeasureError(f"VOUT has not settled within 3% of final ({final:.4f} V) by the end of the "
                           f"{label} segment ({stop * 1e6:.3f} us, VOUT {vout[-1]:.4f} V)")
    if not outside.any():
        return 0.0

    # interpolate across the band edge that was crossed last
    last = int(np.nonzero(outside)[0][-1])
    edge = final + limit if deviation[last] > 0 else final - limit
    fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return float(entry - start)


def measure(table):
    time, vout = table["time"], table["vout"]
    notes = []
    segments = enabled_segments(table)
    final, span, count = final_level(table, segments[0])
    notes.append(f"final from {count} TRIP cycles, {span[0] * 1e6:.3f} to {span[1] * 1e6:.3f} us")

    # start time and overshoot per segment
    starts, overshoots = [], []
    for label, segment in zip(("first enable", "re-enable"), segments):
        starts.append(start_time(table, segment, final, label))
        overshoots.append(span_extremes(time, vout, *segment)[1] - final)

    # first trip after the first enable
    first_enable = segments[0][0]
    trip_rises = logic_edges(time, table["trip"], "rise")
    first_trip = float(trip_rises[trip_rises > first_enable][0])
    vin_min = span_extremes(time, table["vin"], first_enable, first_trip)[0]

    figures = [
        ("start_time_us", max(starts) * 1e6),
        ("start_time_first_us", starts[0] * 1e6),
        ("start_time_reenable_us", starts[1] * 1e6),
        ("vout_final_v", final),
        ("overshoot_mv", max(overshoots) * 1e3),
        ("overshoot_first_mv", overshoots[0] * 1e3),
        ("overshoot_reenable_mv", overshoots[1] * 1e3),
        ("vin_min_v", vin_min),
        ("vout_first_trip_v", value_at(time, vout, first_trip)),
    ]
    return figures, notes


def main(argv=None):
    return run_measurement("measure.startup", "startup.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
