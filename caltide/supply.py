"""Supply bench: the frequency at code 64 and the corner's temperature at VDDH 3.0, 3.3 and 3.6 V.

Run by signoff as a command bench, from the project's root, once for each corner. Each point is a point of the
clock bench (caltide.clock): the same deck, record, reruns and merged units.
"""

import os
import sys

from . import clock, measure, trim

SUPPLIES = (3.0, 3.3, 3.6)
REFERENCE = 3.3


def main(bench, temperature):
    results = bench.points([(trim.NOMINAL, temperature, supply) for supply in SUPPLIES])
    frequencies = {supply: settled.frequency for supply, (settled, _) in zip(SUPPLIES, results)}
    for supply in SUPPLIES:
        print(f"f_{supply:.1f}".replace(".", "v") + f"_mhz = {frequencies[supply] / 1e6:.6f}")
    change = max(abs(frequency / frequencies[REFERENCE] - 1) for frequency in frequencies.values())
    print(f"supply_pct = {change * 100:.4f}")


if __name__ == "__main__":
    measure.run_bench("supply", lambda: main(clock.Bench(os.environ), float(os.environ["SIGNOFF_TEMP"])))
