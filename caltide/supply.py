"""Supply bench, after the deck: frequency at each VDDH and the largest change from 3.3 V."""

import os
import pathlib

from . import measure

SUPPLIES = ("3.0", "3.3", "3.6")
SETTLE = 1.0e-6


def main(folder):
    measure.check_log(folder / "run.log")
    frequencies = {}
    for supply in SUPPLIES:
        clock = measure.clock_of_file(folder / f"supply_{supply}.txt", SETTLE)
        frequencies[supply] = clock.frequency
        print(f"f_{supply.replace('.', 'v')}_mhz = {clock.frequency / 1e6:.6f}")
    reference = frequencies["3.3"]
    change = max(abs(frequency / reference - 1) for frequency in frequencies.values())
    print(f"supply_pct = {change * 100:.4f}")


if __name__ == "__main__":
    measure.run_bench("supply", lambda: main(pathlib.Path(os.environ["SIGNOFF_DIR"])))
