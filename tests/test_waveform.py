# Reader and helper tests

import numpy as np
import pytest

from conftest import time_grid, write_wrdata
from measure import regulation, startup, supply
from measure.waveform import (MeasureError, crossings, logic_edges, read_table, time_mean,
                              whole_cycles)

GOOD_HEADER = " time            vout            trip            ivdd           \n"


def good_rows(count=20):
    return "".join(f" {index * 1e-8:.8e}  3.30000000e+00  0.00000000e+00 -1.00000000e-05 \n"
                   for index in range(count))


def write_text(tmp_path, text, name="regulation.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# grid and helpers

def test_crossings_interpolate_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.2, 9.0])
    values = np.array([0.0, 0.2, 1.0, 1.8, 0.6, 0.0])
    rises = crossings(time, values, 0.9, "rise")
    falls = crossings(time, values, 0.9, "fall")
    print(f"rises {rises}, falls {falls}")
    assert rises == pytest.approx([1.0 + 0.5 * 0.7 / 0.8])
    assert falls == pytest.approx([4.0 + 0.2 * 0.9 / 1.2])


def test_logic_edges_use_half_of_own_maximum():
    time = np.linspace(0, 10, 1001)
    values = np.where((time > 2) & (time < 6), 1.62, 0.0)
    values[time > 8] = 0.7
    rises = logic_edges(time, values, "rise")
    print(f"rising edges {rises}")
    assert len(rises) == 1 and rises[0] == pytest.approx(2.005, abs=0.006)
    assert len(logic_edges(time, np.zeros_like(time), "rise")) == 0


def test_time_mean_is_trapezoidal_on_uneven_steps():
    time = time_grid(1.0, [0.25, 0.5, 0.5 + 1e-9, 0.75], count=300, dense=[(0.3, 0.35, 2000)])
    values = np.interp(time, [0.0, 0.5, 0.5 + 1e-9, 1.0], [1.0, 1.0, 3.0, 3.0]) + time
    mean = time_mean(time, values, 0.25, 0.75)
    sample_average = np.mean(values[(time >= 0.25) & (time <= 0.75)])
    print(f"mean {mean:.6f}, sample average {sample_average:.6f}")
    assert mean == pytest.approx(2.5, abs=1e-6)
    assert abs(sample_average - 2.5) > 0.5
    assert time_mean(time, 4 * time, 0.1, 0.9) == pytest.approx(2.0, abs=1e-12)


def test_whole_cycles_need_both_edges_inside():
    edges = np.array([1.0, 2.0, 3.5, 5.0, 7.0])
    cycles = whole_cycles(edges, 1.5, 6.0)
    print(f"cycles {cycles}")
    assert cycles == [(2.0, 3.5), (3.5, 5.0)]


def test_vector_names_with_voltage_wrapper(tmp_path):
    path = write_text(tmp_path, GOOD_HEADER.replace("vout   ", "v(vout)") + good_rows())
    table = read_table(path, ("time", "vout"))
    assert table["vout"][0] == 3.3


# bad inputs, through main and through the command line

def test_missing_file_fails(tmp_path, call_main):
    path = tmp_path / "regulation.txt"
    status, figures, output, errors = call_main(regulation.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert str(path) in errors and "not found" in errors


BAD_FILES = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "header only": (GOOD_HEADER, "data rows"),
    "too few rows": (GOOD_HEADER + good_rows(4), "data rows"),
    "no header": (good_rows(), "column names"),
    "missing column": (GOOD_HEADER.replace("ivdd", "iout") + good_rows(), "'ivdd' is missing"),
    "garbled number": (GOOD_HEADER + good_rows(8) + " 8.0e-08  3.3.0  0.0  1.0e-05\n" + good_rows(4),
                       "line 10: vout is not a number"),
    "nan": (GOOD_HEADER + good_rows(8) + " 8.0e-08  nan  0.0  1.0e-05\n" + good_rows(4),
            "line 10: vout is not a number"),
    "short row": (GOOD_HEADER + good_rows(8) + " 8.0e-08  3.3  0.0\n" + good_rows(4), "line 10 has 3 fields"),
    "time steps back": (GOOD_HEADER + good_rows(12) + good_rows(3), "time does not increase"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file_fails_with_reason(tmp_path, call_main, case):
    text, reason = BAD_FILES[case]
    path = write_text(tmp_path, text, "supply.txt")
    status, figures, output, errors = call_main(supply.main, path)
    print(f"{case}: {errors.strip()}")
    assert status != 0
    assert figures == {}
    assert len(errors.strip().splitlines()) == 1
    assert str(path) in errors and reason in errors


@pytest.mark.parametrize("module", ["measure.startup", "measure.regulation", "measure.supply"])
def test_command_line_failures(tmp_path, run_module, module):
    missing = run_module(module, tmp_path / "absent.txt")
    assert missing.returncode != 0 and missing.stdout.strip() == ""
    assert "absent.txt" in missing.stderr and "not found" in missing.stderr

    empty = write_text(tmp_path, "", name="empty.txt")
    result = run_module(module, empty)
    assert result.returncode != 0 and result.stdout.strip() == ""
    assert "empty.txt: file is empty" in result.stderr

    no_folder = run_module(module)
    assert no_folder.returncode != 0 and "SIGNOFF_DIR" in no_folder.stderr

    empty_folder = run_module(module, signoff_dir=tmp_path / "run")
    assert empty_folder.returncode != 0 and "not found" in empty_folder.stderr


def test_startup_missing_column_fails(tmp_path, call_main):
    grid = np.linspace(0, 15e-6, 400)
    path = write_wrdata(tmp_path / "startup.txt", {"time": grid, "vout": grid, "trip": grid, "en": grid})
    status, figures, _, errors = call_main(startup.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "'vin' is missing" in errors


def test_startup_without_trip_fails(tmp_path, call_main):
    grid = np.linspace(0, 15e-6, 4000)
    enable = np.where((grid > 0.2e-6) & (grid < 12e-6) | (grid > 12.5e-6), 1.8, 0.0)
    path = write_wrdata(tmp_path / "startup.txt", {"time": grid, "vout": 3.3 * (grid > 1e-6), "trip": 0 * grid,
                                                   "en": enable, "vin": 0 * grid})
    status, figures, _, errors = call_main(startup.main, path)
    print(errors.strip())
    assert status != 0 and figures == {}
    assert "0 whole TRIP cycle" in errors


def test_reader_raises_for_helpers(tmp_path):
    path = write_text(tmp_path, GOOD_HEADER + good_rows())
    with pytest.raises(MeasureError, match="'vin' is missing"):
        read_table(path, ("time", "vin"))
