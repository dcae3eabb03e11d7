"""Start-up bench, after the deck: time from VDDH at 90% to a clock settled within 1% of its period."""

import os
import pathlib

from . import measure

RAMP = 5e-6


def main(folder):
    measure.check_log(folder / "run.log")
    rows = measure.read_columns(folder / "startup.txt", 3)
    times = [row[0] for row in rows]
    supply = [row[3] for row in rows]
    full = max(supply)
    since = next(time for time, value in zip(times, supply) if value >= 0.9 * full)
    settled = [row[2] for row in rows if row[0] >= times[-1] / 2]
    threshold = sum(settled) / len(settled) / 2
    print(f"vdd12_peak_v = {max(row[2] for row in rows):.4f}")
    print(f"startup_us = {measure.startup_time(times, [row[1] for row in rows], threshold, since) * 1e6:.3f}")


if __name__ == "__main__":
    measure.run_bench("startup", lambda: main(pathlib.Path(os.environ["SIGNOFF_DIR"])))
