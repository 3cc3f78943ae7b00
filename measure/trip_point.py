# Output voltage at the TRIP edges of a slow ramp up and down, and the reference at the release

import numpy as np

from measure.waveform import MeasureError, logic_edges, run_measurement, time_mean, value_at

COLUMNS = ("time", "vout", "trip", "settled", "mirror")
RAMP_MARGIN = 0.01
# The mirror's current is averaged over a few nanoseconds at each end, to
# avoid reading one point of the ringing that the integrator leaves on an
# ammeter when the comparator switches.
CURRENT_WINDOW = 5e-9
FINAL_WINDOW = 50e-9


def measure(table):
    time, vout, trip = table["time"], table["vout"], table["trip"]
    notes = []

    # split the run at the top of the ramp
    turn = float(time[int(np.argmax(vout))])
    if not time[0] < turn < time[-1]:
        raise MeasureError("VOUT does not ramp up and then down")

    # check TRIP at the turn and at the end, so that a reversed decision fails
    half = 0.5 * float(np.max(trip))
    if value_at(time, trip, turn) < half:
        raise MeasureError(f"TRIP is low at the top of the ramp ({turn * 1e6:.3f} us)")
    if trip[-1] > half:
        raise MeasureError("TRIP is still high at the end of the ramp down")

    # take the last edge on each ramp, since a pulse at enable or chatter can come first
    rises = logic_edges(time, trip, "rise")
    falls = logic_edges(time, trip, "fall")
    rises_up, falls_down = rises[rises < turn], falls[falls > turn]
    if len(rises_up) == 0:
        raise MeasureError(f"no TRIP rising edge while VOUT ramps up (to {turn * 1e6:.3f} us)")
    if len(falls_down) == 0:
        raise MeasureError(f"no TRIP falling edge while VOUT ramps down (from {turn * 1e6:.3f} us)")
    rise, fall = float(rises_up[-1]), float(falls_down[-1])
    if len(rises) > 1 or len(falls) > 1:
        others = [edge for edge in np.concatenate((rises, falls)) if edge not in (rise, fall)]
        notes.append(f"{len(others)} more TRIP edge(s), at " +
                     ", ".join(f"{edge * 1e6:.4f} us" for edge in sorted(others)))

    vout_rise = value_at(time, vout, rise)
    vout_fall = value_at(time, vout, fall)

    # refuse edges off the ramps, which start and end at the same level
    low = float(vout[-1])
    if vout_rise < low + RAMP_MARGIN:
        raise MeasureError(f"TRIP rises before VOUT leaves its low level ({vout_rise:.4f} V)")
    if vout_fall < low + RAMP_MARGIN:
        raise MeasureError(f"TRIP falls only once VOUT is back at its low level ({vout_fall:.4f} V)")
    notes.append(f"TRIP rises at {rise * 1e6:.4f} us and falls at {fall * 1e6:.4f} us")

    figures = [
        ("vout_trip_v", (vout_rise + vout_fall) / 2),
        ("vout_trip_rise_v", vout_rise),
        ("vout_trip_fall_v", vout_fall),
    ]
    return figures, notes


def reference_release(table):
    """Mirror output current at the settle timer's release against its value at the end of the run."""
    time, settled, mirror = table["time"], table["settled"], table["mirror"]

    # take the first rise of BIAS_SETTLED as the release
    rises = logic_edges(time, settled, "rise")
    if len(rises) == 0:
        raise MeasureError("BIAS_SETTLED never rises")
    release = float(rises[0])
    if release - CURRENT_WINDOW < time[0] or release > time[-1] - FINAL_WINDOW:
        raise MeasureError(f"the release at {release * 1e6:.4f} us leaves no room for the current windows")

    # average just before the release and over the end of the run
    at_release = time_mean(time, mirror, release - CURRENT_WINDOW, release)
    final = time_mean(time, mirror, time[-1] - FINAL_WINDOW, time[-1])
    if final <= 0:
        raise MeasureError(f"the mirror's final current is {final * 1e9:.3g} nA, not positive")
    notes = [f"BIAS_SETTLED rises at {release * 1e6:.4f} us, mirror {at_release * 1e9:.2f} nA there "
             f"and {final * 1e9:.2f} nA at the end"]
    return [("reference_release_pct", 100 * (at_release / final - 1))], notes


def measure_bench(table):
    figures, notes = measure(table)
    release_figures, release_notes = reference_release(table)
    return figures + release_figures, notes + release_notes


def main(argv=None):
    return run_measurement("measure.trip_point", "trip_point.txt", COLUMNS, measure_bench, argv)


if __name__ == "__main__":
    raise SystemExit(main())
