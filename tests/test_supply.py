import pathlib

import pytest

from caltide import measure, supply

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("moved", ["3.0", "3.6"])
def test_largest_change_against_3v3(tmp_path, capsys, moved):
    (tmp_path / "run.log").write_text("Circuit: caltide supply\n")
    for level in supply.SUPPLIES:
        name = "clock_12p012mhz.txt" if level == moved else "clock_12mhz_duty40.txt"
        (tmp_path / f"supply_{level}.txt").symlink_to(CASES / name)
    supply.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["supply_pct"]) == pytest.approx(0.1, abs=1e-3)
    assert float(figures[f"f_{moved.replace('.', 'v')}_mhz"]) == pytest.approx(12.012, abs=1e-4)


def test_missing_supply_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: caltide supply\n")
    (tmp_path / "supply_3.3.txt").symlink_to(CASES / "clock_12mhz_duty40.txt")
    with pytest.raises(OSError):
        supply.main(tmp_path)


def test_aborted_transient_fails(tmp_path):
    for level in supply.SUPPLIES:
        (tmp_path / f"supply_{level}.txt").symlink_to(CASES / "clock_12mhz_duty40.txt")
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.7e-06\n")
    with pytest.raises(measure.MeasureError, match="Timestep too small"):
        supply.main(tmp_path)
