# Start-up waveform plot

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.startup import BAND, COLUMNS, enabled_segments, final_level  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402


def plot(table, output):
    time_us = table["time"] * 1e6
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)

    # draw the final level when it can be found
    try:
        final, _, _ = final_level(table, enabled_segments(table)[0])
    except MeasureError as error:
        print(f"note: no final level drawn ({error})")
    else:
        axis.axhspan(final * (1 - BAND), final * (1 + BAND), color="tab:green", alpha=0.15,
                     label=f"final {final:.3f} V +-3%")
        axis.axhline(final, color="tab:green", linestyle="--", linewidth=0.8)

    axis.plot(time_us, table["vout"], color="tab:blue", linewidth=1.0, label="VOUT")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Output voltage at enable and re-enable")
    axis.grid(True, linewidth=0.3)

    # put TRIP on its own scale
    trip_axis = axis.twinx()
    trip_axis.plot(time_us, table["trip"], color="tab:orange", linewidth=0.6, label="TRIP")
    trip_axis.set_ylabel("TRIP (V)")

    lines, labels = axis.get_legend_handles_labels()
    trip_lines, trip_labels = trip_axis.get_legend_handles_labels()
    axis.legend(lines + trip_lines, labels + trip_labels, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print("measure.plot: usage: python -m measure.plot startup.txt out.png", file=sys.stderr)
        return 2
    source, output = argv

    try:
        table = read_table(source, COLUMNS[:4])
    except MeasureError as error:
        print(f"measure.plot: {source}: {error}", file=sys.stderr)
        return 1

    print(f"plotting {source} to {output}")
    plot(table, output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
