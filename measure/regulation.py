# Regulation figures under load

from measure.waveform import MeasureError, logic_edges, run_measurement, span_extremes, time_mean, whole_cycles

COLUMNS = ("time", "vout", "trip")
SETTLING = 1.6e-6
MINIMUM_WINDOW = 6e-6


def measure(table):
    time, vout = table["time"], table["vout"]
    notes = []

    # judge from the first TRIP after the settling from the precharge
    if time[-1] - time[0] < SETTLING + MINIMUM_WINDOW:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, too short for {SETTLING * 1e6:g} us of "
                           f"settling and a {MINIMUM_WINDOW * 1e6:g} us window")
    settled = float(time[0]) + SETTLING
    rises = logic_edges(time, table["trip"], "rise")
    rises = rises[rises >= settled]
    if len(rises) == 0:
        raise MeasureError(f"TRIP never rises after {settled * 1e6:.3f} us")
    window = (float(rises[0]), float(time[-1]))

    # average over whole TRIP cycles in the window, and refuse fewer than two
    cycles = whole_cycles(rises, *window)
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} whole TRIP cycle(s) after {settled * 1e6:.3f} us, "
                           "at least two needed for a mean")
    span = (float(cycles[0][0]), float(cycles[-1][1]))
    notes.append(f"{len(cycles)} whole TRIP cycles, {span[0] * 1e6:.3f} to {span[1] * 1e6:.3f} us; "
                 f"ripple from {window[0] * 1e6:.3f} us")

    lowest, highest = span_extremes(time, vout, *window)
    figures = [
        ("vout_mean_v", time_mean(time, vout, *span)),
        ("ripple_mv", (highest - lowest) * 1e3),
    ]

    # supply current over the same cycles, where the bench wrote it
    if "ivdd" in table:
        supply = time_mean(time, table["ivdd"], *span)
        if supply < 0:
            notes.append("mean ivdd is negative, so the supply current has the wrong sign")
        figures.append(("supply_ua", supply * 1e6))
    return figures, notes


def main(argv=None):
    return run_measurement("measure.regulation", "regulation.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
