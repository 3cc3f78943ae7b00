# Datasheet curve readers

import numpy as np
import pytest

from measure.curves import number, read_points, series
from measure.waveform import MeasureError

OUTPUT = """comparator_delay tt overdrive=30n: trip_na=1004.7, delay_ns=45.418
comparator_delay tt overdrive=100n: trip_na=1004.7, delay_ns=32.908
comparator_delay ss_cold overdrive=100n: trip_na=1002.1, delay_ns=46.848
row comparator_delay, met: 45.418 ns (at most 60) at tt overdrive=30n
Not a sign-off. Configured netlists; runs in build/curves/delay/spec
"""


def test_values_with_and_without_prefix():
    assert number("30n") == pytest.approx(30e-9)
    assert number("1.62") == pytest.approx(1.62)
    assert number("5u") == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        number("3x")


def test_points_of_a_sweep():
    points = read_points("comparator_delay", OUTPUT)
    print(points)
    assert len(points) == 3
    assert points[0] == ("tt", {"overdrive": pytest.approx(30e-9)}, {"trip_na": 1004.7, "delay_ns": 45.418})
    assert points[2][0] == "ss_cold"


@pytest.mark.parametrize("reverse", [False, True])
def test_series_is_sorted_by_the_parameter(reverse):
    lines = OUTPUT.splitlines()[:2]
    text = "\n".join(reversed(lines) if reverse else lines)
    overdrive, delay = series(read_points("comparator_delay", text), "tt", "overdrive", "delay_ns")
    assert np.allclose(overdrive, [30e-9, 100e-9])
    assert np.allclose(delay, [45.418, 32.908])


def test_missing_or_garbled_output_fails():
    with pytest.raises(MeasureError):
        read_points("comparator_delay", "")
    with pytest.raises(MeasureError):
        read_points("comparator_delay", "comparator_delay tt overdrive=30n: the post exited with 1\n")
    with pytest.raises(MeasureError):
        read_points("comparator_delay", "comparator_delay tt overdrive: delay_ns=45.4\n")
    with pytest.raises(MeasureError):
        series(read_points("comparator_delay", OUTPUT), "ff_hot", "overdrive", "delay_ns")
