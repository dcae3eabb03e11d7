"""Frequency, duty cycle and deviation of a clock, from its waveform as ngspice writes it."""

import bisect
import dataclasses
import math
import pathlib
import re
import sys

WINDOW_PERIODS = 8
AGREEMENT = 2e-4
PERIOD_SPREAD = 0.01
RAIL_MARGIN = 0.10
END_TOLERANCE = 1e-9
FAILED = re.compile(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted")
NO_OPERATING_POINT = re.compile(r"(?i)transient op failed|initial timepoint|operating point could not be simulated")


class MeasureError(Exception):
    """The waveform can't give the figure asked for."""


class Stalled(MeasureError):
    """ngspice stopped with 'timestep too small', which a run with another step limit may pass."""


class NoOperatingPoint(MeasureError):
    """ngspice found no operating point to start the transient from, which another form of the same netlist may find."""


class NotSettled(MeasureError):
    """The record ends before two windows of eight periods agree, so a longer record may still give the figure."""


@dataclasses.dataclass
class Clock:
    frequency: float
    duty: float
    start: float
    stop: float
    settled: float


def run_bench(name, main):
    """Run a bench script's main, which exits non-zero with the reason where the waveform can't give its figures."""
    try:
        main()
    except MeasureError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def check_log(path):
    """An aborted ngspice run leaves its waveform files behind, so its log is read too."""
    text = pathlib.Path(path).read_text(errors="replace")
    found = FAILED.search(text)
    if found:
        if NO_OPERATING_POINT.search(text):
            raise NoOperatingPoint(f"{path}: ngspice found no operating point: {NO_OPERATING_POINT.search(text)[0].strip()}")
        error = Stalled if "too small" in found[0].lower() else MeasureError
        raise error(f"{path}: ngspice stopped: {found[0].strip()}")


def read_columns(path, columns, stop=None):
    """Rows of a wrdata file: time, then one value for each vector. Lines starting with # are comments.

    ngspice ends every line of the record, and its last time point is the stop time of the transient, so a record
    whose last line has no end, or which ends before stop, was cut short and fails.
    """
    text = pathlib.Path(path).read_text()
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: the record ends inside its last line")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} fields where {2 * columns} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        # wrdata repeats the time before every vector
        if any(values[index] != values[0] for index in range(0, len(values), 2)):
            raise MeasureError(f"{path}:{number}: the time columns disagree")
        rows.append([values[0], *values[1::2]])
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise MeasureError(f"{path}: time runs backwards at {after[0]:g} s")
    if stop is not None and rows[-1][0] < stop * (1 - END_TOLERANCE):
        raise MeasureError(f"{path}: the record ends at {rows[-1][0]:g} s, before its stop time of {stop:g} s")
    return rows


def crossings(times, values, threshold):
    """Interpolated times at which the signal crosses the threshold, rising and falling."""
    rising, falling = [], []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low < threshold) == (high < threshold) or times[index] == times[index - 1]:
            continue
        moment = times[index - 1] + (threshold - low) * (times[index] - times[index - 1]) / (high - low)
        (rising if high >= threshold else falling).append(moment)
    return rising, falling


def settled_clock(times, values, threshold, skip=0.0):
    """The clock at the end of its record.

    Windows of eight periods are laid back from the last rising edge. The last two must agree within 0.02%, and
    from the first pair of successive windows that agree, every period must lie within 1% of the last two windows'
    mean, so that a runt pulse, a missing edge or a drift after an early agreement fails. Each of those periods must
    also swing to within 10% of each rail, the rail being twice the threshold, so that a ripple about the threshold
    or a partial swing fails. The frequency is that of the last window, and the duty cycle is the mean over its
    periods.
    """
    rising, falling = crossings(times, values, threshold)
    rising = [moment for moment in rising if moment >= skip]
    count = (len(rising) - 1) // WINDOW_PERIODS
    if count < 2:
        raise NotSettled(f"only {len(rising)} rising edges after {skip:g} s, where {2 * WINDOW_PERIODS + 1} are needed")
    bounds = rising[len(rising) - 1 - count * WINDOW_PERIODS::WINDOW_PERIODS]
    frequencies = [WINDOW_PERIODS / (stop - start) for start, stop in zip(bounds, bounds[1:])]
    if abs(frequencies[-1] / frequencies[-2] - 1) > AGREEMENT:
        raise NotSettled(f"the last two windows of {WINDOW_PERIODS} periods differ by "
                           f"{abs(frequencies[-1] / frequencies[-2] - 1):.4%}, more than {AGREEMENT:.2%}")

    first = next(index for index in range(1, count) if abs(frequencies[index] / frequencies[index - 1] - 1) <= AGREEMENT)
    settled = bounds[first - 1]
    mean = (bounds[-1] - bounds[-3]) / (2 * WINDOW_PERIODS)
    edges = [moment for moment in rising if moment >= settled]
    for begin, end in zip(edges, edges[1:]):
        if abs((end - begin) / mean - 1) > PERIOD_SPREAD:
            raise MeasureError(f"the period from {begin:g} s is {(end - begin) / mean - 1:+.2%} off the settled mean")
        low, high = swing(times, values, begin, end)
        rail = 2 * threshold
        if low > RAIL_MARGIN * rail or high < (1 - RAIL_MARGIN) * rail:
            raise MeasureError(f"the period from {begin:g} s swings from {low:.3f} to {high:.3f} V, "
                               f"not within {RAIL_MARGIN:.0%} of each rail of 0 and {rail:.3f} V")
    return Clock(frequencies[-1], duty(rising, falling, bounds[-2], bounds[-1]), bounds[-2], bounds[-1], settled)


def swing(times, values, start, stop):
    """Lowest and highest sample from start to stop."""
    window = values[bisect.bisect_left(times, start):bisect.bisect_right(times, stop)]
    if not window:
        raise MeasureError(f"no sample from {start:g} to {stop:g} s")
    return min(window), max(window)


def duty(rising, falling, start, stop):
    """Mean high time over period, for the periods that begin at rising edges from start to before stop."""
    edges = [moment for moment in rising if start <= moment <= stop]
    highs = []
    for begin, end in zip(edges, edges[1:]):
        fall = [moment for moment in falling if begin < moment < end]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the period from {begin:g} s")
        highs.append((fall[0] - begin) / (end - begin))
    return sum(highs) / len(highs)


def clock_of_file(path, stop, skip=0.0, columns=2):
    """A settled clock from a wrdata file of v(clk), v(vdd12) and perhaps more, crossing at half of the mean VDD12.

    stop is the stop time of the transient that wrote the record.
    """
    rows = read_columns(path, columns, stop)
    times = [row[0] for row in rows]
    kept = [row[2] for row in rows if row[0] >= skip]
    if not kept:
        raise MeasureError(f"{path}: the waveform ends before {skip:g} s")
    threshold = sum(kept) / len(kept) / 2
    return settled_clock(times, [row[1] for row in rows], threshold, skip)


def deviation(points, reference):
    """Per cent deviation of each (temperature, frequency) from the reference frequency, and the worst one."""
    if not points:
        raise MeasureError("no frequency points")
    if not reference > 0:
        raise MeasureError(f"reference frequency {reference!r}")
    curve = [(temperature, (frequency / reference - 1) * 100) for temperature, frequency in points]
    for temperature, value in curve:
        if math.isnan(value):
            raise MeasureError(f"no frequency at {temperature:g} C")
    worst = max(curve, key=lambda point: abs(point[1]))
    return curve, worst


def startup_time(times, values, threshold, since, tolerance=0.01, final_periods=WINDOW_PERIODS, final_spread=1e-3):
    """Time from since until the clock's periods stay within tolerance of the final period.

    The final period is the mean of the last eight, which must agree with it within 0.1%, and the waveform must
    hold at least twice that many periods, or the clock is taken as not settled.
    """
    rising, _ = crossings(times, values, threshold)
    rising = [moment for moment in rising if moment >= since]
    periods = [after - before for before, after in zip(rising, rising[1:])]
    if len(periods) < 2 * final_periods:
        raise MeasureError(f"{len(periods)} periods after {since:g} s, where {2 * final_periods} are needed")
    final = sum(periods[-final_periods:]) / final_periods
    if any(abs(period / final - 1) > final_spread for period in periods[-final_periods:]):
        raise MeasureError(f"the clock is still moving at {rising[-1]:g} s")
    outside = [index for index, period in enumerate(periods) if abs(period / final - 1) > tolerance]
    first = outside[-1] + 1 if outside else 0
    return rising[first] - since
