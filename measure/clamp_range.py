# TRIP polarity over a static sweep of the net input current

import numpy as np

from measure.waveform import MeasureError, run_measurement, time_mean

COLUMNS = ("time", "level", "inet", "trip", "vin", "supply")
DEAD_BAND = 0.1e-6
# The net current comes from ammeters, which the integrator can leave
# alternating from one time point to the next by microamps about their
# value. It is averaged over the last nanoseconds of each step.
CURRENT_WINDOW = 20e-9
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8
MINIMUM_STEPS = 4


def step_ends(table):
    """Index of the last sample of every plateau of the staircase level."""
    level = table["level"]
    moving = np.abs(np.diff(level)) > 1e-9
    ends = [index for index in np.nonzero(moving)[0] if index == 0 or not moving[index - 1]]
    if not moving[-1]:
        ends.append(len(level) - 1)
    return [int(index) for index in ends]


def measure(table):
    notes = []
    ends = step_ends(table)
    if len(ends) < MINIMUM_STEPS:
        raise MeasureError(f"{len(ends)} staircase step(s) found, at least {MINIMUM_STEPS} needed")

    # judge every step outside the dead band at its end
    errors, judged, signs = 0, 0, set()
    time = table["time"]
    for index in ends:
        end = float(time[index])
        if end - CURRENT_WINDOW < time[0]:
            raise MeasureError(f"the step ending at {end * 1e6:.3f} us is shorter than the current window")
        current = time_mean(time, table["inet"], end - CURRENT_WINDOW, end)
        if abs(current) <= DEAD_BAND:
            continue
        judged += 1
        signs.add(current > 0)
        fraction = table["trip"][index] / table["supply"][index]
        right = fraction > LOGIC_HIGH if current > 0 else fraction < LOGIC_LOW
        if not right:
            errors += 1
            notes.append(f"wrong polarity at {current * 1e6:+.3f} uA: TRIP {table['trip'][index]:.3f} V "
                         f"at {table['time'][index] * 1e6:.3f} us")
    if signs != {False, True}:
        raise MeasureError("the staircase needs steps both above and below the dead band")
    notes.append(f"{judged} of {len(ends)} steps judged, {len(ends) - judged} in the dead band")

    # take IN at the step ends, where the sweep is static
    vin = table["vin"][ends]
    figures = [
        ("polarity_errors", float(errors)),
        ("in_min_v", float(np.min(vin))),
        ("in_max_v", float(np.max(vin))),
    ]
    return figures, notes


def main(argv=None):
    return run_measurement("measure.clamp_range", "clamp_range.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
