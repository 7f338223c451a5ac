import math

import numpy as np
import pytest

from tools.trim import DAC_BASE, search


class Table:
    def __init__(self, f, broken=None):
        self.f = f
        self.broken = broken or {}
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        if code in self.broken:
            return self.broken[code]
        return self.f(code)


def linear(code):
    return 10 * code


def square(code):
    return code * code


@pytest.mark.parametrize(
    "f, target, expected",
    [
        (linear, 3, 0),
        (linear, 28, 3),
        (linear, 82, 8),
        (linear, 116, 12),
        (linear, 80, 8),
        (square, 540, 23),
        (linear, 1000, 31),
        (lambda code: 4.0 + 0.1 * code, 5.0, 10),
    ],
)
def test_search_finds_code(f, target, expected):
    table = Table(f)

    trim = search(table, target)

    assert trim.code == expected
    assert trim.frequency == f(expected)
    assert len(set(table.calls)) == len(table.calls)
    assert len(table.calls) <= 6
    assert trim.trials == [(code, f(code)) for code in table.calls]


def test_search_trials_in_order():
    table = Table(linear)

    trim = search(table, 115)

    assert trim.trials == [(16, 160), (0, 0), (11, 110), (12, 120)]


def test_search_on_the_dac_law_takes_three_runs():
    table = Table(lambda code: 5e6 * (DAC_BASE + code) / (DAC_BASE + 12))

    trim = search(table, 5e6)

    assert table.calls == [16, 12, 11]
    assert trim.code == 12


def test_search_halves_where_the_prediction_misses():
    table = Table(lambda code: 0.0 if code < 29 else 10.0 * code)

    trim = search(table, 295)

    assert trim.code == 29
    assert len(table.calls) <= 10


@pytest.mark.parametrize("seed", range(20))
def test_search_agrees_with_a_binary_search_on_rising_tables(seed):
    rng = np.random.default_rng(seed)
    values = np.cumsum(rng.exponential(1.0, 32))
    target = rng.uniform(-1.0, values[-1] + 1.0)
    table = Table(lambda code: float(values[code]))

    code = 0
    for bit in reversed(range(5)):
        if values[code | (1 << bit)] < target:
            code |= 1 << bit
    if code < 31 and abs(values[code + 1] - target) < abs(values[code] - target):
        code += 1

    assert search(table, target).code == code
    assert len(table.calls) <= 10


@pytest.mark.parametrize("target, expected", [(115, 11), (125, 12), (116, 12), (114, 11)])
def test_search_tie_keeps_lower_code(target, expected):
    assert search(Table(linear), target).code == expected


def test_search_rejects_exact_target():
    table = Table(linear)

    trim = search(table, 80)

    assert table.calls == [16, 0, 8, 7]
    assert trim.code == 8


def test_search_measures_code_zero_once_more():
    table = Table(linear)

    trim = search(table, 3)

    assert table.calls == [16, 0, 1]
    assert trim.code == 0
    assert trim.frequency == 0


def test_search_top_code():
    table = Table(linear)

    trim = search(table, 1000)

    assert table.calls == [16, 31]
    assert (trim.code, trim.frequency) == (31, 310)


@pytest.mark.parametrize(
    "broken",
    [{16: None}, {0: math.nan}, {12: math.inf}, {11: "100"}, {11: True}],
)
def test_search_bad_measurement(broken):
    code = next(iter(broken))
    with pytest.raises(ValueError, match=f"code {code}"):
        search(Table(linear, broken), 115)
