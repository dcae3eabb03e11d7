import pytest

from caltide import measure, supply


class Points:
    """Stands in for the clock bench: one frequency for each VDDH, and the keys it was asked for."""

    def __init__(self, frequencies):
        self.frequencies, self.keys = frequencies, []

    def points(self, keys):
        self.keys += keys
        results = []
        for code, temperature, level in keys:
            if self.frequencies[level] is None:
                raise measure.MeasureError(f"ngspice failed at VDDH {level:g} V")
            results.append((measure.Clock(self.frequencies[level], 0.5, 1e-6, 3e-6, 1e-6), 0.4e-3))
        return results


@pytest.mark.parametrize("moved", [3.0, 3.6])
def test_largest_change_against_3v3(capsys, moved):
    bench = Points({level: 12.012e6 if level == moved else 12e6 for level in supply.SUPPLIES})
    supply.main(bench, -40.0)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["supply_pct"]) == pytest.approx(0.1, abs=1e-9)
    assert float(figures[f"f_{moved:.1f}".replace(".", "v") + "_mhz"]) == pytest.approx(12.012, abs=1e-6)
    assert bench.keys == [(64, -40.0, 3.0), (64, -40.0, 3.3), (64, -40.0, 3.6)]


def test_failed_supply_point_fails():
    with pytest.raises(measure.MeasureError, match="VDDH 3.6"):
        supply.main(Points({3.0: 12e6, 3.3: 12e6, 3.6: None}), 27.0)
