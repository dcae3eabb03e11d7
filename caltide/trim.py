"""One-point trim search: the code whose frequency lies nearest the target."""

import dataclasses
import math

from .measure import MeasureError

LOWEST, NOMINAL, HIGHEST = 0, 64, 127
EXTRA_RUNS = 6


@dataclasses.dataclass
class Trim:
    code: int
    frequency: float
    tried: dict


def search(frequencies_of, target):
    """frequencies_of(codes) returns {code: frequency} and may run the codes side by side.

    Codes 0, 64 and 127 come first. The target's code is then interpolated between the two measured codes nearest
    it on either side (later from the slope of the last pair run), and the two codes around the estimate are run,
    until two neighbouring codes bracket the target, with at most six more runs. The nearer code of the bracket wins, clamped at 0 and 127, with the
    frequency that it really gives.
    """
    tried = dict(frequencies_of([LOWEST, NOMINAL, HIGHEST]))
    if any(not (tried.get(code, math.nan) > 0) for code in (LOWEST, NOMINAL, HIGHEST)):
        raise MeasureError(f"no frequency at some of codes 0, 64 and 127: {tried}")
    if not tried[LOWEST] < tried[NOMINAL] < tried[HIGHEST]:
        raise MeasureError(f"frequency does not rise with the code: {tried}")

    def result(code):
        return Trim(code, tried[code], dict(sorted(tried.items())))

    if target >= tried[HIGHEST]:
        return result(HIGHEST)
    if target <= tried[LOWEST]:
        return result(LOWEST)

    extra, last = 0, None
    while True:
        low = max(code for code, frequency in tried.items() if frequency <= target)
        high = min(code for code, frequency in tried.items() if frequency >= target)
        if high <= low + 1:
            if not tried[low] <= target <= tried[high]:
                raise MeasureError(f"frequency does not rise with the code near {target:g}: {dict(sorted(tried.items()))}")
            return result(low if target - tried[low] <= tried[high] - target else high)
        estimate = low + (target - tried[low]) * (high - low) / (tried[high] - tried[low])
        # on a bent curve the last pair of neighbours gives the local slope, which the span between brackets misses
        if last is not None and tried[last + 1] > tried[last]:
            estimate = last + (target - tried[last]) / (tried[last + 1] - tried[last])
        below = min(max(math.floor(estimate), low), high - 1)
        last = below
        wanted = [code for code in (below, below + 1) if code not in tried]
        if extra + len(wanted) > EXTRA_RUNS:
            break
        extra += len(wanted)
        found = frequencies_of(wanted)
        for code in wanted:
            if not found.get(code, math.nan) > 0:
                raise MeasureError(f"no frequency at code {code}")
        tried.update(found)
    raise MeasureError(f"no pair of neighbouring codes brackets {target:g} after {len(tried)} runs: {dict(sorted(tried.items()))}")
