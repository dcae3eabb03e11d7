import math
import pathlib

import pytest

from caltide import measure, trim

CASES = pathlib.Path(__file__).parent / "cases"


def table(name):
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return {int(code): float(frequency) for code, frequency in rows}


class Counting:
    def __init__(self, curve):
        self.curve, self.asked = curve, []

    def __call__(self, codes):
        self.asked += list(codes)
        return {code: self.curve[code] for code in codes}


def nearest(curve, target):
    return min(curve, key=lambda code: abs(curve[code] - target))


@pytest.mark.parametrize("name", ["trim_curve_slow.txt", "trim_curve_fast.txt"])
def test_search_returns_the_nearer_code(name):
    curve = table(name)
    found = trim.search(Counting(curve), 12e6)
    assert found.code == nearest(curve, 12e6)
    assert found.frequency == curve[found.code]


def test_target_between_two_codes_gives_the_nearer_one():
    curve = table("trim_curve_slow.txt")
    below, above = 40, 41
    for share, expected in ((0.3, below), (0.7, above)):
        target = curve[below] + share * (curve[above] - curve[below])
        assert trim.search(Counting(curve), target).code == expected


def test_target_beyond_code_127_gives_127_with_its_frequency():
    curve = table("trim_curve_slow.txt")
    found = trim.search(Counting(curve), curve[127] * 1.05)
    assert found.code == 127
    assert found.frequency == curve[127]


def test_target_below_code_0_gives_0():
    curve = table("trim_curve_fast.txt")
    found = trim.search(Counting(curve), curve[0] * 0.9)
    assert (found.code, found.frequency) == (0, curve[0])


def test_search_runs_few_codes():
    runs = Counting(table("trim_curve_slow.txt"))
    trim.search(runs, 12e6)
    assert len(set(runs.asked)) <= 5


def test_falling_curve_fails():
    curve = {code: 20e6 - 1e4 * code for code in range(128)}
    with pytest.raises(measure.MeasureError, match="rise"):
        trim.search(Counting(curve), 12e6)


BENT = {
    "rising_power": {code: 7.0e6 * ((182 + code) / 182) ** 2.3 for code in range(128)},
    "falling_power": {code: 7.0e6 * ((182 + code) / 182) ** 0.4 * (1 + 0.9 * code / 127) for code in range(128)},
    "bent_upward": {code: 9.0e6 * math.exp(code / 40) for code in range(128)},
    "bent_downward": {code: 6.0e6 + 9.0e6 * math.sqrt(code / 127) + 1e4 * code for code in range(128)},
    "step_at_64": {code: 9.0e6 + 5e4 * code + (4e5 if code >= 64 else 0) for code in range(128)},
}


@pytest.mark.parametrize("name", sorted(BENT))
def test_bent_curves_are_bracketed_within_six_more_runs(name):
    curve = BENT[name]
    assert curve[0] < 12e6 < curve[127]
    runs = Counting(curve)
    found = trim.search(runs, 12e6)
    assert found.code == nearest(curve, 12e6)
    assert len(set(runs.asked)) <= 3 + trim.EXTRA_RUNS

