import math
import os
import pathlib

import pytest

from caltide import measure, startup

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 1 / 12e6


def run(tmp_path, name, capsys, log="Circuit: caltide start-up\n"):
    (tmp_path / "startup.txt").symlink_to(CASES / name)
    (tmp_path / "run.log").write_text(log)
    startup.main(tmp_path)
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)


def test_startup_time_from_vddh_at_90_percent(tmp_path, capsys):
    periods = [PERIOD * (1 + 0.2 * math.exp(-n / 3)) for n in range(40)]
    first = next(n for n in range(40) if all(abs(p / PERIOD - 1) <= 0.01 for p in periods[n:]))
    expected = 8e-6 + sum(periods[:first]) + 0.5e-9 - 4.5e-6

    figures = run(tmp_path, "startup_settling.txt", capsys)
    assert float(figures["startup_us"]) == pytest.approx(expected * 1e6, abs=2e-3)
    assert float(figures["vdd12_peak_v"]) == pytest.approx(1.2)


def test_clock_still_moving_fails(tmp_path, capsys):
    with pytest.raises(measure.MeasureError, match="still moving"):
        run(tmp_path, "startup_still_moving.txt", capsys)


def test_startup_needs_enough_periods():
    times = [n * PERIOD / 2 for n in range(20)]
    values = [1.2 * (n % 2) for n in range(20)]
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.startup_time(times, values, 0.6, 0.0)


def test_aborted_transient_fails(tmp_path, capsys):
    with pytest.raises(measure.MeasureError, match="stopped"):
        run(tmp_path, "startup_settling.txt", capsys, log="Error: simulation(s) aborted\n")
