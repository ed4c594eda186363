import numpy as np
import pytest

from aucro.search import SearchError, search_code

LOWEST, HIGHEST = 0, 63


def law(code):
    return 250.0 + 100.0 * (code / HIGHEST) ** 1.7


def nearest_code(target):
    codes = np.arange(LOWEST, HIGHEST + 1)
    return int(codes[np.argmin(np.abs(law(codes) - target))])


class Counter:
    def __init__(self, function=law, failing=None):
        self.function = function
        self.failing = failing
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        if code == self.failing:
            raise RuntimeError("transient did not converge")
        return self.function(code)


@pytest.mark.parametrize("target", [252.0, 271.3, 300.0, 333.3, 349.0])
def test_finds_nearest_code(target):
    measure = Counter()
    code, table = search_code(measure, target, LOWEST, HIGHEST, 10, 50, max_runs=10)
    assert code == nearest_code(target)
    assert len(measure.calls) == len(set(measure.calls)) <= 8
    assert list(table) == sorted(measure.calls)
    assert all(table[key] == law(key) for key in table)
    assert code + 1 in table or code - 1 in table


@pytest.mark.parametrize("target, expected", [(law(20) + 0.1, 20), (law(21) - 0.1, 21)])
def test_picks_nearer_side_of_bracket(target, expected):
    code, table = search_code(Counter(), target, LOWEST, HIGHEST, 5, 60, max_runs=12)
    assert code == expected
    assert 20 in table and 21 in table


def test_target_below_range():
    measure = Counter()
    code, table = search_code(measure, 200.0, LOWEST, HIGHEST, 20, 40, max_runs=10)
    assert code == LOWEST
    assert measure.calls == [20, 40, LOWEST]


def test_target_above_range():
    measure = Counter()
    code, table = search_code(measure, 400.0, LOWEST, HIGHEST, 20, 40, max_runs=10)
    assert code == HIGHEST
    assert measure.calls == [20, 40, HIGHEST]


def test_stops_at_max_runs():
    measure = Counter()
    code, table = search_code(measure, 300.0, LOWEST, HIGHEST, 0, 63, max_runs=3)
    assert len(measure.calls) == 3
    assert code == min(table, key=lambda key: abs(table[key] - 300.0))


def test_exact_hit_stops():
    measure = Counter(function=lambda code: 10.0 * code)
    code, table = search_code(measure, 170.0, LOWEST, HIGHEST, 0, 63, max_runs=10)
    assert code == 17
    assert measure.calls == [0, 63, 17]


def test_secant_rounds_to_nearest_code():
    measure = Counter(function=lambda code: 10.0 * code)
    code, table = search_code(measure, 178.0, LOWEST, HIGHEST, 0, 63, max_runs=10)
    assert measure.calls == [0, 63, 18, 17]
    assert code == 18


def test_tie_takes_lower_code():
    code, _ = search_code(lambda code: float(code), 10.5, LOWEST, HIGHEST, 10, 11)
    assert code == 10


def test_failed_run_raises():
    measure = Counter(failing=30)
    with pytest.raises(SearchError, match="run at code 30 failed: transient did not converge") as caught:
        search_code(measure, 300.0, LOWEST, HIGHEST, 10, 30, max_runs=10)
    assert caught.value.table == {10: law(10)}


def test_falling_frequency_raises():
    with pytest.raises(SearchError, match="does not rise with code"):
        search_code(lambda code: 400.0 - code, 350.0, LOWEST, HIGHEST, 10, 20)


def test_nan_frequency_raises():
    with pytest.raises(SearchError, match="code 20 gave frequency nan"):
        search_code(lambda code: float("nan") if code == 20 else law(code), 300.0,
                    LOWEST, HIGHEST, 10, 20)


@pytest.mark.parametrize("arguments", [
    (63, 0, 10, 20),
    (0, 63, 10, 10),
    (0, 63, -1, 20),
    (0, 63, 10, 64),
    (0, 63, 10.5, 20),
])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        search_code(law, 300.0, *arguments)
