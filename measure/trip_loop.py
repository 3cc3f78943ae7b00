# Clamp loop margin at the trip and TRIP's edges on a slow ramp through it

import sys

import numpy as np

from measure.waveform import MeasureError, locate, logic_edges, read_table, report, value_at

# net input currents at which the deck writes the loop gain, by file suffix
POINTS = (("m10", -10), ("m3", -3), ("0", 0), ("p3", 3), ("p10", 10))
LOOP_COLUMNS = ("frequency", "re", "im")
RAMP_COLUMNS = ("time", "vout", "trip", "out")

# the deck's ramp: down to the low level by 2 us, up until 5.5 us, down until 9 us
RAMP_UP = (2e-6, 5.5e-6)
RAMP_DOWN = (5.5e-6, 9e-6)


def loop_margin(table):
    """Smallest phase margin over every unity crossing of the loop gain, with the crossings."""
    frequency = table["frequency"]
    loop = table["re"] + 1j * table["im"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    # unwrap the phase from the lowest frequency, where negative feedback reads 0
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_deg = np.degrees(phase)

    # every crossing of 0 dB, either way, interpolated in log frequency
    gain_db = 20 * np.log10(magnitude)
    log_f = np.log10(frequency)
    before, after = gain_db[:-1], gain_db[1:]
    hits = np.nonzero(np.sign(before) != np.sign(after))[0]
    crossings = []
    for hit in hits:
        fraction = before[hit] / (before[hit] - after[hit])
        at = log_f[hit] + fraction * (log_f[hit + 1] - log_f[hit])
        phase_at = phase_deg[hit] + fraction * (phase_deg[hit + 1] - phase_deg[hit])
        margin = (180 + phase_at + 180) % 360 - 180
        crossings.append((10 ** at, margin))
    return crossings, float(gain_db[0]), float(np.max(gain_db))


def margins(folder):
    figures, notes = [], []
    by_point = {}
    for suffix, current in POINTS:
        table = read_table(folder / f"trip_loop_{suffix}.txt", LOOP_COLUMNS)
        crossings, dc_gain, peak = loop_margin(table)
        if crossings:
            margin = min(margin for _, margin in crossings)
            unity = max(frequency for frequency, _ in crossings)
            listed = ", ".join(f"{margin:.1f} deg at {frequency / 1e6:.3g} MHz" for frequency, margin in crossings)
            notes.append(f"{current:+d} nA: loop gain {dc_gain:.1f} dB at 1 kHz, peak {peak:.1f} dB; "
                         f"unity crossings {listed}")
        elif dc_gain > 0:
            raise MeasureError(f"{current:+d} nA: the loop gain stays above 0 dB up to "
                               f"{table['frequency'][-1] / 1e6:.4g} MHz, past the sweep")
        else:
            # a loop gain under 1 at every frequency cannot oscillate
            margin, unity = 180.0, 0.0
            notes.append(f"{current:+d} nA: loop gain under 0 dB everywhere (peak {peak:.1f} dB), margin read as 180 deg")
        by_point[current] = (margin, unity)

    figures.append(("margin_0na_deg", by_point[0][0]))
    figures.append(("unity_0na_mhz", by_point[0][1] / 1e6))
    figures.append(("margin_3na_deg", min(by_point[-3][0], by_point[3][0])))
    figures.append(("margin_10na_deg", min(by_point[-10][0], by_point[10][0])))
    return figures, notes


def edges(table):
    """TRIP's edges on the ramp up and on the ramp down, each through the trip once."""
    time, trip = table["time"], table["trip"]
    if time[-1] < RAMP_DOWN[1] * 0.999:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before the ramp down ends")
    top = float(np.max(trip))
    if top <= 0:
        raise MeasureError("TRIP never leaves 0 V")
    half = 0.5 * top

    # TRIP must read low below the trip and high above it
    for at, want in ((RAMP_UP[0], False), (RAMP_UP[1], True), (RAMP_DOWN[1], False)):
        high = value_at(time, trip, at) > half
        if high != want:
            raise MeasureError(f"TRIP is {'high' if high else 'low'} at {at * 1e6:.2f} us, "
                               f"where VOUT is {value_at(time, table['vout'], at):.4f} V")

    rises, falls = logic_edges(time, trip, "rise"), logic_edges(time, trip, "fall")
    figures, notes = [], []
    counts = []
    for name, (start, stop) in (("up", RAMP_UP), ("down", RAMP_DOWN)):
        inside = np.sort(np.concatenate((rises[(rises > start) & (rises <= stop)],
                                         falls[(falls > start) & (falls <= stop)])))
        counts.append(len(inside))
        listed = ", ".join(f"{edge * 1e6:.4f} us ({value_at(time, table['vout'], edge):.4f} V)" for edge in inside)
        notes.append(f"ramp {name}: {len(inside)} TRIP edge(s) at {listed}")
    figures.append(("trip_edges", float(max(counts))))
    return figures, notes


def measure_folder(folder):
    figures, notes = margins(folder)
    edge_figures, edge_notes = edges(read_table(folder / "trip_loop_ramp.txt", RAMP_COLUMNS))
    return figures + edge_figures, notes + edge_notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    folder = locate("measure.trip_loop", "", argv)
    if folder is None:
        return 2
    return report("measure.trip_loop", folder, lambda: measure_folder(folder))


if __name__ == "__main__":
    raise SystemExit(main())
