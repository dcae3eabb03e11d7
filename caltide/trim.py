"""One-point trim search: the code whose frequency lies nearest the target."""

import dataclasses
import math

from .measure import MeasureError

LOWEST, NOMINAL, HIGHEST = 0, 64, 127
EXTRA_STEPS = 4


@dataclasses.dataclass
class Trim:
    code: int
    frequency: float
    tried: dict


def search(frequencies_of, target):
    """frequencies_of(codes) returns {code: frequency} and may run the codes side by side.

    Codes 0, 64 and 127 come first. The target's code is interpolated between them, and the codes either side of
    it are run; where they don't bracket the target (the curve bends), the search steps on, a few codes at most.
    The nearer code of the bracket wins, clamped at 0 and 127, with the frequency that it really gives.
    """
    tried = dict(frequencies_of([LOWEST, NOMINAL, HIGHEST]))
    if any(not (tried.get(code, math.nan) > 0) for code in (LOWEST, NOMINAL, HIGHEST)):
        raise MeasureError(f"no frequency at some of codes 0, 64 and 127: {tried}")
    if not tried[LOWEST] < tried[NOMINAL] < tried[HIGHEST]:
        raise MeasureError(f"frequency does not rise with the code: {tried}")

    def run(codes):
        wanted = sorted({code for code in codes if code not in tried})
        if wanted:
            tried.update(frequencies_of(wanted))
        for code in codes:
            if not tried.get(code, math.nan) > 0:
                raise MeasureError(f"no frequency at code {code}")

    def result(code):
        return Trim(code, tried[code], dict(sorted(tried.items())))

    if target >= tried[HIGHEST]:
        return result(HIGHEST)
    if target <= tried[LOWEST]:
        return result(LOWEST)

    low, high = (LOWEST, NOMINAL) if target < tried[NOMINAL] else (NOMINAL, HIGHEST)
    estimate = low + (target - tried[low]) * (high - low) / (tried[high] - tried[low])
    below = min(max(math.floor(estimate), LOWEST), HIGHEST - 1)
    run([below, below + 1])

    for _ in range(EXTRA_STEPS + 1):
        if tried[below] <= target <= tried[below + 1]:
            nearer = below if target - tried[below] <= tried[below + 1] - target else below + 1
            return result(nearer)
        below += 1 if tried[below + 1] < target else -1
        if not LOWEST <= below < HIGHEST:
            break
        run([below, below + 1])
    raise MeasureError(f"no pair of neighbouring codes brackets {target:g} after {len(tried)} runs: {dict(sorted(tried.items()))}")
