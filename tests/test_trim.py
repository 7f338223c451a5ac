import math

import pytest

from tools.trim import search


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
    assert len(table.calls) in (5, 6)
    assert trim.trials == [(code, f(code)) for code in table.calls]


def test_search_trials_in_order():
    table = Table(linear)

    trim = search(table, 115)

    assert trim.trials == [(16, 160), (8, 80), (12, 120), (10, 100), (11, 110)]


@pytest.mark.parametrize("target, expected", [(115, 11), (125, 12), (116, 12), (114, 11)])
def test_search_tie_keeps_lower_code(target, expected):
    assert search(Table(linear), target).code == expected


def test_search_rejects_exact_target():
    table = Table(linear)

    trim = search(table, 80)

    assert table.calls == [16, 8, 4, 6, 7]
    assert trim.code == 8


def test_search_measures_code_zero_once_more():
    table = Table(linear)

    trim = search(table, 3)

    assert table.calls == [16, 8, 4, 2, 1, 0]
    assert trim.code == 0
    assert trim.frequency == 0


def test_search_top_code():
    table = Table(linear)

    trim = search(table, 1000)

    assert table.calls == [16, 24, 28, 30, 31]
    assert (trim.code, trim.frequency) == (31, 310)


@pytest.mark.parametrize(
    "broken",
    [{16: None}, {8: math.nan}, {12: math.inf}, {10: "100"}, {11: True}],
)
def test_search_bad_measurement(broken):
    code = next(iter(broken))
    with pytest.raises(ValueError, match=f"code {code}"):
        search(Table(linear, broken), 115)
