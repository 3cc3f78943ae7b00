# Datasheet curves

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import subprocess

from measure.simruns import ROOT, markdown_table, parse_figures, value_text
from measure.waveform import MeasureError, read_table

CONFIG = "signoff/korlin_boost.toml"
FOLDER = "build/curves"
SIGNOFF_RUN = "build/signoff/korlin_boost/spec"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

# name, bench, extra arguments of signoff sim
SWEEPS = [
    ("delay", "comparator_delay", ["--corner", "tt,ss_cold,fs_hot", "--at", "overdrive=30n,100n,300n,1u"]),
    ("load", "regulation", ["--corner", "tt", "--at", "iload=0,1u,2u,3u,4u,5u"]),
    ("supply", "supply", ["--corner", "tt", "--at", "vdd=1.62,1.71,1.8,1.89,1.98"]),
]

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<text>.*)$")
UNITS = {"n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE value such as 30n or 1.8 as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)([num]?)", text)
    if not match:
        raise MeasureError(f"not a value: {text!r}")
    return float(match[1]) * UNITS[match[2]]


def read_points(bench, output):
    """Each summary line of one bench as (corner, {parameter: value}, figures)."""
    points = []
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if not match or match["bench"] != bench:
            continue
        figures = parse_figures(match["text"])
        if figures is None:
            raise MeasureError(f"{bench} {match['where']} gave no figures: {match['text']}")
        corner, *settings = match["where"].split()
        parameters = {}
        for setting in settings:
            name, _, value = setting.partition("=")
            if not value:
                raise MeasureError(f"garbled setting {setting!r} in {match['where']!r}")
            parameters[name] = number(value)
        points.append((corner, parameters, figures))
    if not points:
        raise MeasureError(f"signoff sim printed no figures for {bench}")
    return points


def series(points, corner, parameter, figure):
    """The figure against the parameter at one corner, sorted by the parameter."""
    pairs = sorted((parameters[parameter], figures[figure]) for where, parameters, figures in points
                   if where == corner and parameter in parameters and figure in figures)
    if not pairs:
        raise MeasureError(f"no {figure} against {parameter} at {corner}")
    return np.array(pairs).T


def startup_waveforms(folder):
    """VOUT from the first enable, at each corner of a signoff run's startup bench."""
    waveforms = {}
    for corner in CORNERS:
        path = Path(folder) / "startup" / corner / "startup.txt"
        table = read_table(path, ("time", "vout", "trip", "en", "vin"))
        waveforms[corner] = (table["time"], table["vout"])
    return waveforms


def plot_all(points, waveforms, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output.mkdir(parents=True, exist_ok=True)
    written = []

    # start-up at the corners
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (time, vout) in waveforms.items():
        keep = time < 7e-6
        axis.plot(time[keep] * 1e6, vout[keep], linewidth=1.0, label=corner)
    axis.axhspan(3.069, 3.531, color="tab:green", alpha=0.12, label="3.30 V +-7%")
    axis.set_xlabel("Time (us), EN at 0.2 us")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    written.append(save(figure, output / "datasheet_startup.png"))

    # output against load
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    load, mean = series(points["load"], "tt", "iload", "vout_mean_v")
    _, ripple = series(points["load"], "tt", "iload", "ripple_mv")
    axis.plot(load * 1e6, mean, "o-", label="mean")
    axis.plot(load * 1e6, mean + ripple / 2e3, "v--", color="tab:gray", label="mean +- ripple/2")
    axis.plot(load * 1e6, mean - ripple / 2e3, "^--", color="tab:gray")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("VOUT (V), tt")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    written.append(save(figure, output / "datasheet_load.png"))

    # comparator delay against overdrive
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in sorted({where for where, _, _ in points["delay"]}, key=CORNERS.index):
        overdrive, delay = series(points["delay"], corner, "overdrive", "delay_ns")
        axis.plot(overdrive * 1e9, delay, "o-", label=corner)
    axis.set_xscale("log")
    axis.set_xlabel("Overdrive (nA), step of twice this about the trip")
    axis.set_ylabel("Delay (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    written.append(save(figure, output / "datasheet_delay.png"))

    # supply current against VDD
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    vdd, supply = series(points["supply"], "tt", "vdd", "supply_ua")
    axis.plot(vdd, supply, "o-")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Supply current (uA), tt, no load")
    axis.grid(alpha=0.3)
    written.append(save(figure, output / "datasheet_supply.png"))
    return written


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path


def write_page(points, path):
    lines = ["# Datasheet curves", "",
             "This file is generated by measure/curves.py (`make curves`). Edit the script, not this file.", "",
             "Each sweep is one `signoff sim` of signoff/korlin_boost.toml, the whole pump or the core with the "
             "drawn leaves extracted. The start-up curves are read from the last `signoff run`.", ""]
    for name, bench, extra in SWEEPS:
        lines += [f"## {name}", "", f"`signoff sim {CONFIG} {bench} {' '.join(extra)}`", ""]
        keys = []
        for _, _, figures in points[name]:
            keys += [key for key in figures if key not in keys]
        rows = [[corner, " ".join(f"{key}={value:g}" for key, value in parameters.items())]
                + [value_text(figures[key], "{:.4g}") if key in figures else "no value" for key in keys]
                for corner, parameters, figures in points[name]]
        lines += [markdown_table(["Corner", "Setting"] + keys, rows), ""]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.curves")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--timeout", type=int, default=3600, help="seconds for each sweep")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)

    # check the sign-off's start-up waveforms before the long runs
    waveforms = startup_waveforms(ROOT / SIGNOFF_RUN)

    # run one signoff sim a sweep, each in its own folder
    points = {}
    for name, bench, extra in SWEEPS:
        command = ["signoff", "sim", "--out", f"{FOLDER}/{name}", "-j", str(arguments.jobs), CONFIG, bench, *extra]
        print(f"running {name}: {' '.join(command)}", flush=True)
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=arguments.timeout)
        except subprocess.TimeoutExpired:
            print(f"measure.curves: {name} did not finish within {arguments.timeout} s", file=sys.stderr)
            return 1
        try:
            points[name] = read_points(bench, result.stdout)
        except MeasureError as error:
            print(f"measure.curves: {name}: {error}", file=sys.stderr)
            print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
            return 1
        print(f"done {name}: {len(points[name])} points", flush=True)
    output = ROOT / arguments.output
    plot_all(points, waveforms, output)
    write_page(points, output / "curves.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
