import math
import pathlib

import pytest

from caltide import measure

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 1 / 12e6
SETTLING = [PERIOD * (1 + 0.01 * math.exp(-n / 6)) for n in range(80)]
STOPS = {
    "clock_12mhz_duty40.txt": 40 * PERIOD,
    "clock_12mhz_duty60_supply1v1.txt": 40 * PERIOD,
    "clock_settling.txt": sum(SETTLING),
    "clock_drifting.txt": sum(PERIOD * (1 + 1e-4 * n) for n in range(60)),
    "clock_agrees_then_drifts.txt": 40 * PERIOD + sum(PERIOD * (1 + 4e-5 * n) for n in range(1, 41)),
    "clock_runt_late.txt": 64 * PERIOD,
    "clock_missing_edge.txt": 65 * PERIOD,
    "clock_truncated.txt": 12 * PERIOD,
    "clock_garbled.txt": 40 * PERIOD,
    "clock_ripple_midrail.txt": 36 * PERIOD,
    "clock_partial_swing.txt": 36 * PERIOD,
    "clock_cut_between_lines.txt": 36 * PERIOD,
    "clock_cut_in_number.txt": 36 * PERIOD,
    "no_such_clock.txt": 40 * PERIOD,
}


def clock_of(name):
    return measure.clock_of_file(CASES / name, STOPS[name])


def test_clock_frequency_and_duty():
    clock = clock_of("clock_12mhz_duty40.txt")
    assert clock.frequency == pytest.approx(12e6, rel=1e-6)
    assert clock.duty == pytest.approx(0.40, abs=1e-4)


def test_duty_above_half_and_threshold_from_supply():
    clock = clock_of("clock_12mhz_duty60_supply1v1.txt")
    assert clock.frequency == pytest.approx(12e6, rel=1e-6)
    assert clock.duty == pytest.approx(0.60, abs=1e-4)


def test_settling_clock_is_taken_at_the_end_of_its_record():
    edges = [sum(SETTLING[:n]) + 0.5e-9 for n in range(80)]
    bounds = edges[len(edges) - 1 - 72::8]
    windows = [8 / (stop - start) for start, stop in zip(bounds, bounds[1:])]
    first = next(index for index in range(1, len(windows)) if abs(windows[index] / windows[index - 1] - 1) <= 2e-4)

    clock = clock_of("clock_settling.txt")
    assert first > 1
    assert clock.settled == pytest.approx(bounds[first - 1], rel=1e-9)
    assert clock.frequency == pytest.approx(windows[-1], rel=1e-7)
    assert (clock.start, clock.stop) == (pytest.approx(bounds[-2], rel=1e-9), pytest.approx(bounds[-1], rel=1e-9))


def test_clock_that_never_settles_fails():
    with pytest.raises(measure.MeasureError, match="last two windows"):
        clock_of("clock_drifting.txt")


def test_drift_after_an_early_agreement_fails():
    with pytest.raises(measure.MeasureError, match="last two windows"):
        clock_of("clock_agrees_then_drifts.txt")


@pytest.mark.parametrize("name", ["clock_runt_late.txt", "clock_missing_edge.txt"])
def test_runt_or_missing_edge_after_the_windows_agree_fails(name):
    with pytest.raises(measure.MeasureError, match="off the settled mean"):
        clock_of(name)


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasureError, match="rising edges"):
        clock_of("clock_truncated.txt")


@pytest.mark.parametrize("name", ["clock_ripple_midrail.txt", "clock_partial_swing.txt"])
def test_a_clock_that_does_not_reach_the_rails_fails(name):
    with pytest.raises(measure.MeasureError, match="not within 10% of each rail"):
        clock_of(name)


def test_a_record_cut_between_lines_fails():
    with pytest.raises(measure.MeasureError, match="before its stop time"):
        clock_of("clock_cut_between_lines.txt")


def test_a_record_cut_inside_its_last_number_fails():
    with pytest.raises(measure.MeasureError, match="inside its last line"):
        clock_of("clock_cut_in_number.txt")


def test_the_whole_record_of_a_cut_case_is_a_good_clock(tmp_path):
    whole = (CASES / "clock_cut_between_lines.txt").read_text()
    assert clock_of("clock_12mhz_duty40.txt").frequency == pytest.approx(12e6, rel=1e-6)
    assert measure.clock_of_file(CASES / "clock_cut_between_lines.txt", 23 * PERIOD).frequency == pytest.approx(12e6, rel=1e-6)
    assert whole.endswith("\n")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        clock_of("clock_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        clock_of("no_such_clock.txt")


def read_curve(name):
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return [(float(temperature), float(frequency)) for temperature, frequency in rows]


@pytest.mark.parametrize("name, temperature, value", [
    ("deviation_worst_first.txt", -40, -1.0),
    ("deviation_worst_last.txt", 125, -1.0),
    ("deviation_positive_worst.txt", 125, 0.75),
])
def test_deviation_finds_the_worst_point(name, temperature, value):
    curve, worst = measure.deviation(read_curve(name), 12e6)
    assert worst == (temperature, pytest.approx(value, abs=1e-9))
    assert len(curve) == len(read_curve(name))


def test_deviation_keeps_the_sign():
    curve, _ = measure.deviation(read_curve("deviation_worst_first.txt"), 12e6)
    assert curve[0][1] == pytest.approx(-1.0)
    assert curve[-1][1] == pytest.approx(0.5)


def test_deviation_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.deviation([], 12e6)
    with pytest.raises(measure.MeasureError):
        measure.deviation([(27, 12e6)], 0.0)


@pytest.mark.parametrize("name", ["clock_truncated.txt", "clock_drifting.txt"])
def test_a_record_too_short_to_settle_may_run_longer(name):
    with pytest.raises(measure.NotSettled):
        clock_of(name)


@pytest.mark.parametrize("name", ["clock_runt_late.txt", "clock_garbled.txt"])
def test_a_runt_or_garbled_record_is_no_reason_to_run_longer(name):
    with pytest.raises(measure.MeasureError) as raised:
        clock_of(name)
    assert not isinstance(raised.value, measure.NotSettled)


def test_a_stalled_transient_is_told_apart_from_other_aborts(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 7.7e-07\ntran simulation(s) aborted\n")
    with pytest.raises(measure.Stalled):
        measure.check_log(log)
    log.write_text("Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint\n")
    with pytest.raises(measure.NoOperatingPoint):
        measure.check_log(log)
    log.write_text("Error: no such vector v(clk)\n")
    with pytest.raises(measure.MeasureError) as raised:
        measure.check_log(log)
    assert not isinstance(raised.value, measure.Stalled)
