# Output voltage at the TRIP edges of a slow ramp up and down

import numpy as np

from measure.waveform import MeasureError, logic_edges, run_measurement, value_at

COLUMNS = ("time", "vout", "trip")
RAMP_MARGIN = 0.01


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


def main(argv=None):
    return run_measurement("measure.trip_point", "trip_point.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
