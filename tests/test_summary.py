import pathlib

import pytest

from caltide import clock, measure, summary

CASES = pathlib.Path(__file__).parent / "cases"


def point(folder, name, case=None, log=""):
    """A point's run folder: its deck, whose record of 40 periods at 12 MHz stops at 40 / 12 MHz, record and log."""
    place = folder / name
    place.mkdir()
    if case:
        (place / "clock.txt").symlink_to(CASES / case)
        (place / "clock.sp").write_text(clock.deck("project", "header.spice", "cells.spice", 57, 27.0, 3.3, 1.2, 40 / 12e6))
    (place / "ngspice.log").write_text(log)


def test_every_point_is_listed_with_its_failure(tmp_path, capsys):
    point(tmp_path, "code57_27C_3.3V", "point_12mhz.txt")
    point(tmp_path, "code57_125C_3.3V", "point_12mhz.txt", "doAnalyses: TRAN:  Timestep too small; time = 4.7e-06\n")
    point(tmp_path, "code0_-40C_3V")
    summary.main([tmp_path])
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert [row[:3] for row in rows] == [["0", "-40", "3"], ["57", "27", "3.3"], ["57", "125", "3.3"]]
    assert float(rows[1][3]) == pytest.approx(12.0, rel=1e-3)
    assert "Timestep too small" in " ".join(rows[2])
    assert "No such file" in " ".join(rows[0])


def test_folder_without_points_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        summary.main([tmp_path])
