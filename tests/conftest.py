# Shared test helpers

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RAMP = 1e-9


def pytest_configure(config):
    # name each test as it runs, even under -q
    if config.option.verbose < 1:
        config.option.verbose = 1


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .16e}" for value in row) + "\n")
    return path


def time_grid(stop, knots, seed=1, count=20000, dense=()):
    """A non-uniform grid holding every knot, random points and dense runs."""
    rng = np.random.default_rng(seed)
    parts = [[0.0, stop], np.asarray(knots, dtype=float), rng.uniform(0, stop, count)]
    for start, end, points in dense:
        parts.append(np.linspace(start, end, points))
    grid = np.unique(np.concatenate(parts))
    grid = grid[(grid >= 0) & (grid <= stop)]

    # drop points that would print as the same time
    keep = np.concatenate(([True], np.diff(grid) > 1e-15))
    return grid[keep]


def pwl(grid, knots):
    times, values = zip(*sorted(knots))
    return np.interp(grid, times, values)


def logic_knots(edges, high, stop):
    """Knots of a logic signal from (rise, fall) times, each edge centred on its time."""
    knots = [(0.0, 0.0)]
    for rise, fall in edges:
        knots += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, high)]
        if fall is not None:
            knots += [(fall - RAMP / 2, high), (fall + RAMP / 2, 0.0)]
    knots.append((stop, knots[-1][1]))
    return knots


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture
def run_module():
    """Run a measure module as signoff does, from the project root."""
    def run(module, *arguments, signoff_dir=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=120)
        print(f"{module} exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
        return result
    return run


@pytest.fixture
def call_main(capsys):
    """Call a module's main in this process and return its status, figures and streams."""
    def call(main, path):
        status = main([str(path)])
        output = capsys.readouterr()
        return status, parse_figures(output.out), output.out, output.err
    return call
