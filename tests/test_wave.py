from pathlib import Path

import numpy as np
import pytest

from tools import wave
from tools.wave import crossings, frequency, read_wrdata, sample

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9


def pulse_train(periods, duty, rng):
    corners = []
    for k in range(periods):
        start = k * PERIOD
        high = start + duty * PERIOD
        corners += [start, start + 1e-9, high, high + 1e-9]
    corners = np.array(corners) + 10e-9
    levels = np.tile([0.0, 1.8, 1.8, 0.0], periods)

    # keep the corners so the record stays exactly piecewise linear
    extra = rng.uniform(0, corners[-1], 3000)
    time = np.unique(np.concatenate([[0.0], corners, extra]))
    return time, np.interp(time, corners, levels)


def irregular_time(stop, rng):
    steps = rng.uniform(0.5e-9, 1.5e-9, int(stop / 0.5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_read_good_file():
    vectors = read_wrdata(CASES / "good.txt")

    assert list(vectors) == ["time", "v(xdut.y)", "v(clk)"]
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2.5e-9])
    np.testing.assert_array_equal(vectors["v(xdut.y)"], [1.8, 1.7, -2e-3])
    np.testing.assert_array_equal(vectors["v(clk)"], [0.0, 0.9, 1.8])


@pytest.mark.parametrize(
    "name",
    ["missing.txt", "empty.txt", "header_only.txt", "short_row.txt", "garbled.txt", "nonfinite.txt", "no_names.txt"],
)
def test_read_bad_file(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_crossings_keep_edges_apart():
    rng = np.random.default_rng(1)
    time, volts = pulse_train(8, 0.3, rng)
    starts = np.arange(8) * PERIOD + 10e-9

    rises = crossings(time, volts, 0.9, "rise")
    falls = crossings(time, volts, 0.9, "fall")

    np.testing.assert_allclose(rises, starts + 0.5e-9, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, starts + 0.3 * PERIOD + 0.5e-9, rtol=0, atol=1e-15)


@pytest.mark.parametrize("edge", ["both", "Rise", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


@pytest.mark.parametrize(
    "time, volts",
    [([0.0, 1.0, 2.0], [0.0, 1.0]), ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]), ([0.0, 1.0], [0.0, np.nan]), ([0.0], [0.0])],
)
def test_crossings_bad_trace(time, volts):
    with pytest.raises(ValueError):
        crossings(time, volts, 0.5, "rise")


def test_frequency_of_irregular_sine():
    rng = np.random.default_rng(2)
    time = irregular_time(30 * PERIOD, rng)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * 5e6 * time + 0.4)

    assert frequency(time, volts, 0.9) == pytest.approx(5e6, rel=1e-4)


def test_frequency_of_narrow_pulses():
    rng = np.random.default_rng(3)
    time, volts = pulse_train(20, 0.3, rng)

    assert frequency(time, volts, 0.9) == pytest.approx(5e6, rel=1e-9)


def test_frequency_after_settle():
    rng = np.random.default_rng(4)
    time = irregular_time(6e-6, rng)
    cycles = np.where(time < 2e-6, 3e6 * time, 6.0 + 5e6 * (time - 2e-6))
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)

    assert frequency(time, volts, 0.9, settle=2.1e-6) == pytest.approx(5e6, rel=1e-4)
    assert frequency(time, volts, 0.9) < 4.5e6


def test_frequency_needs_enough_periods():
    time = np.linspace(0, 5 * PERIOD, 2001)
    volts = np.sin(2 * np.pi * 5e6 * time + 0.4)

    assert frequency(time, volts, 0.0, periods=4) == pytest.approx(5e6, rel=1e-4)
    with pytest.raises(ValueError):
        frequency(time, volts, 0.0, periods=10)
    with pytest.raises(ValueError):
        frequency(time, volts, 0.0, settle=4 * PERIOD, periods=4)
    with pytest.raises(ValueError):
        frequency(time, np.zeros_like(time), 0.0)


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 3.0])
    volts = np.array([0.0, 2.0, -2.0])

    np.testing.assert_allclose(sample(time, volts, [0.0, 0.25, 2.0, 3.0]), [0.0, 0.5, 0.0, -2.0])


@pytest.mark.parametrize("instant", [-0.1, 3.1, np.nan])
def test_sample_outside_record(instant):
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], [1.0, instant])


def test_read_values_known_file():
    values = wave.read_values(CASES / "values_good.txt")
    assert values["inoise_total"] == pytest.approx(5.9665691384e-05, rel=1e-12)
    assert values["inoise_total.r.xdut.xgm.xrs.rbody"] == pytest.approx(2.0e-06)
    assert len(values) == 3


@pytest.mark.parametrize("name", ["values_nan.txt", "values_garbled.txt", "values_repeated.txt", "empty.txt", "absent.txt"])
def test_read_values_rejects_bad_files(name):
    with pytest.raises(ValueError):
        wave.read_values(CASES / name)


def test_average_of_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    assert wave.average(time, 2.0 * time) == pytest.approx(4.0)
    assert wave.average(time, np.full(4, -3.0)) == pytest.approx(-3.0)


def test_average_keeps_the_window():
    time = np.linspace(0.0, 10.0, 101)
    values = np.where(time < 2.0, 100.0, 1.0)
    assert wave.average(time, values, start=2.0) == pytest.approx(1.0)
    assert wave.average(time, values) > 10.0


def test_average_needs_a_window():
    with pytest.raises(ValueError):
        wave.average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start=5.0)


def test_whole_periods_counts_exactly_from_the_first_rise():
    rng = np.random.default_rng(7)
    time = irregular_time(3e-6, rng)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * 5e6 * time - 0.3)

    first, last = wave.whole_periods(time, volts, 0.9, 0.3e-6, 3)
    assert (last - first) == pytest.approx(3 * PERIOD, rel=1e-4)
    assert 0.3e-6 <= first < 0.3e-6 + PERIOD
    # a longer record leaves the window as it was
    cut = time <= last + 0.2 * PERIOD
    assert wave.whole_periods(time[cut], volts[cut], 0.9, 0.3e-6, 3) == (first, last)


def test_whole_periods_needs_the_last_rise():
    time = np.linspace(0, 4.5 * PERIOD, 3001)
    volts = np.sin(2 * np.pi * 5e6 * time + 0.4)

    first, last = wave.whole_periods(time, volts, 0.0, 0.0, 3)
    assert last - first == pytest.approx(3 * PERIOD, rel=1e-4)
    with pytest.raises(wave.ShortRecord):
        wave.whole_periods(time, volts, 0.0, 0.0, 4)
    with pytest.raises(wave.ShortRecord):
        wave.whole_periods(time, volts, 0.0, 2 * PERIOD, 3)
    with pytest.raises(ValueError):
        wave.whole_periods(time, volts, 0.0, 0.0, 0)
    with pytest.raises(ValueError):
        wave.whole_periods(time, volts, 0.0, 0.0, 2.5)


def test_whole_periods_of_a_changed_frequency():
    time = np.linspace(0, 2e-6, 20001)
    cycles = np.where(time < 1e-6, 4e6 * time, 4.0 + 8e6 * (time - 1e-6))
    volts = np.sin(2 * np.pi * cycles + 0.1)

    first, last = wave.whole_periods(time, volts, 0.0, 1.05e-6, 4)
    assert 4 / (last - first) == pytest.approx(8e6, rel=1e-4)
    first, last = wave.whole_periods(time, volts, 0.0, 0.0, 2)
    assert 2 / (last - first) == pytest.approx(4e6, rel=1e-4)


def test_average_over_a_window_interpolates_its_edges():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = 2.0 * time

    # the mean of 2 t from 0.5 to 3.5 is 4, where the points alone would give another value
    assert wave.average(time, values, start=0.5, end=3.5) == pytest.approx(4.0)
    assert wave.average(time, np.where(time < 2.0, 10.0, -10.0), start=0.0, end=1.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        wave.average(time, values, start=3.0, end=2.0)
    with pytest.raises(ValueError):
        wave.average(time, values, start=0.5, end=4.5)
