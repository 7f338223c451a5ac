import numpy as np
import pytest

from tools.curve import code_steps_pct, largest, nonlinearity_pct, peak_deviation, transconductance_reff


@pytest.mark.parametrize(
    "f_minus, f_zero, f_plus, expected",
    [(90, 100, 120, 10), (80, 100, 105, 5), (120, 100, 90, -20), (110, 100, 70, -30)],
)
def test_peak_deviation(f_minus, f_zero, f_plus, expected):
    assert peak_deviation(f_minus, f_zero, f_plus) == expected


@pytest.mark.parametrize("f_minus", [None, "x", np.nan, np.inf])
def test_peak_deviation_bad_input(f_minus):
    with pytest.raises(ValueError):
        peak_deviation(f_minus, 100, 120)


@pytest.mark.parametrize(
    "inputs, freqs, expected",
    [
        ([0, 1, 2, 3], [0, 1.1, 2, 3], 0.1 / 3 * 100),
        ([0, 1, 2, 3], [0, 1.05, 1.8, 3], 0.2 / 3 * 100),
        ([0, 1, 2, 3], [0, 1.2, 1.95, 3], 0.2 / 3 * 100),
        ([2, 0, 3, 1], [1.8, 0, 3, 1.05], 0.2 / 3 * 100),
        ([0, 1, 2, 3], [10, 8.7, 8, 7], 0.3 / 3 * 100),
        ([-1, 0, 1], [4, 5, 6], 0.0),
    ],
)
def test_nonlinearity_pct(inputs, freqs, expected):
    assert nonlinearity_pct(inputs, freqs) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "inputs, freqs",
    [
        ([0, 1], [0, 1]),
        ([0, 1, 2], [0, 1]),
        ([0, 1, 1], [0, 1, 2]),
        ([0, 1, 2], [0, np.nan, 2]),
        ([0, 1, 2], [1, 2, 1]),
        ([0, 1, 2], ["a", 1, 2]),
    ],
)
def test_nonlinearity_bad_input(inputs, freqs):
    with pytest.raises(ValueError):
        nonlinearity_pct(inputs, freqs)


def test_transconductance_reff():
    vid = np.linspace(-0.1, 0.1, 5)

    assert transconductance_reff(vid, 10e-6 + 2 * vid / 50e3) == pytest.approx(50e3, rel=1e-9)
    assert transconductance_reff(vid, 10e-6 - 2 * vid / 20e3) == pytest.approx(-20e3, rel=1e-9)


@pytest.mark.parametrize(
    "vid, iout",
    [([0.1], [1e-6]), ([0.0, 0.1], [1e-6, 1e-6]), ([0.1, 0.1], [1e-6, 2e-6]), ([0.0, 0.1], [1e-6, np.nan]), ([0.0], [1e-6, 2e-6])],
)
def test_transconductance_bad_input(vid, iout):
    with pytest.raises(ValueError):
        transconductance_reff(vid, iout)


@pytest.mark.parametrize(
    "pairs",
    [[("b", 5.0), ("a", 1.0), ("c", 3.0)], [("a", 1.0), ("c", 3.0), ("b", 5.0)]],
)
def test_largest(pairs):
    assert largest(pairs, 2) == [("b", 5.0), ("c", 3.0)]
    assert largest(pairs, 1) == [("b", 5.0)]
    assert largest(pairs, 5) == [("b", 5.0), ("c", 3.0), ("a", 1.0)]


@pytest.mark.parametrize(
    "pairs, count",
    [([], 1), ([("a", 1.0)], 0), ([("a", 1.0), ("b", np.nan)], 1), ([("a", None)], 1)],
)
def test_largest_bad_input(pairs, count):
    with pytest.raises(ValueError):
        largest(pairs, count)


def test_code_steps_pct_even_table():
    codes = np.arange(4)
    steps = code_steps_pct(codes, [100.0, 102.0, 104.04, 106.1208])

    assert steps == pytest.approx([2.0, 2.0, 2.0], rel=1e-9)


@pytest.mark.parametrize(
    "freqs, largest_step, smallest_step",
    [
        ([100.0, 102.0, 106.08, 107.1408], 4.0, 1.0),
        ([100.0, 101.0, 105.04, 107.1408], 4.0, 1.0),
        ([100.0, 104.0, 105.04, 107.1408], 4.0, 1.0),
        ([100.0, 101.0, 103.02, 107.1408], 4.0, 1.0),
    ],
)
def test_code_steps_pct_finds_both_ends_in_either_order(freqs, largest_step, smallest_step):
    steps = code_steps_pct([0, 1, 2, 3], freqs)

    assert max(steps) == pytest.approx(largest_step, rel=1e-9)
    assert min(steps) == pytest.approx(smallest_step, rel=1e-9)


def test_code_steps_pct_is_relative_to_the_lower_code():
    assert code_steps_pct([0, 1], [100.0, 200.0]) == pytest.approx([100.0])
    assert code_steps_pct([0, 1], [200.0, 100.0]) == pytest.approx([-50.0])


def test_code_steps_pct_sorts_codes():
    steps = code_steps_pct([2, 0, 1], [121.0, 100.0, 110.0])

    assert steps == pytest.approx([10.0, 10.0])


def test_code_steps_pct_shows_a_non_monotonic_code():
    steps = code_steps_pct([14, 15, 16, 17], [5.0e6, 5.1e6, 5.05e6, 5.15e6])

    assert min(steps) == pytest.approx(-100 * 0.05 / 5.1, rel=1e-9)
    assert np.argmin(steps) == 1


@pytest.mark.parametrize(
    "codes, freqs",
    [
        ([], []),
        ([0], [1.0]),
        ([0, 1], [1.0]),
        ([0, 1, 2], [1.0, None, 3.0]),
        ([0, 1, 2], [1.0, np.nan, 3.0]),
        ([0, 1, 2], [1.0, np.inf, 3.0]),
        ([0, 1, 2], [1.0, "x", 3.0]),
        ([0, 1, 1], [1.0, 2.0, 3.0]),
        ([0, 1, 3], [1.0, 2.0, 3.0]),
        ([0, 0.5, 1], [1.0, 2.0, 3.0]),
        ([0, 1, 2], [0.0, 2.0, 3.0]),
        ([0, 1, 2], [-1.0, 2.0, 3.0]),
    ],
)
def test_code_steps_pct_bad_input(codes, freqs):
    with pytest.raises(ValueError):
        code_steps_pct(codes, freqs)
