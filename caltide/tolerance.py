"""One whole-macro point at the configuration's reltol and at a looser one, side by side, for the choice of reltol.

Run by signoff as a command bench with no rows (make reltol).
"""

import concurrent.futures
import os
import statistics
import sys

from . import clock, measure

LOOSE = "1e-3"
CODE = 64


def periods(path):
    """Mean frequency of the periods in the second half of the record, and their standard deviation in ppm."""
    rows = measure.read_columns(path, 3)
    times = [row[0] for row in rows]
    threshold = statistics.mean(row[2] for row in rows[len(rows) // 2:]) / 2
    rising, _ = measure.crossings(times, [row[1] for row in rows], threshold)
    every = [after - before for before, after in zip(rising, rising[1:])]
    late = every[len(every) // 2:]
    return 1 / statistics.mean(late), statistics.stdev(late) / statistics.mean(late) * 1e6


def one(bench, name):
    """Frequency, CPU time, time points and period spread of the point, or the reason it gave none."""
    folder = bench.folder / f"code{CODE}_{clock.TRIM_TEMPERATURE:g}C"
    figures = {}
    try:
        settled = bench.run(folder, CODE, clock.TRIM_TEMPERATURE, clock.TRIM_SUPPLY, clock.STOP, bench.step_limit,
                            bench.netlist)
        figures[f"{name}_freq_mhz"] = settled.frequency / 1e6
        reason = None
    except measure.MeasureError as error:
        reason = str(error)
    figures[f"{name}_cpu_s"] = sum(bench.cpu.values())
    if (folder / "clock.txt").exists():
        figures[f"{name}_time_points"] = len(measure.read_columns(folder / "clock.txt", 3))
        mean, spread = periods(folder / "clock.txt")
        figures[f"{name}_mean_freq_mhz"] = mean / 1e6
        figures[f"{name}_period_sd_ppm"] = spread
    return figures, reason


def main(environment):
    tight = clock.Bench(environment)
    folder = tight.folder / "loose"
    folder.mkdir(parents=True, exist_ok=True)
    loose = clock.Bench(dict(environment, SIGNOFF_DIR=str(folder),
                             SIGNOFF_HEADER=clock.header_with_reltol(environment["SIGNOFF_HEADER"], folder, LOOSE)))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda pair: one(*pair), [(tight, "tight"), (loose, "loose")]))

    for (figures, reason), name in zip(results, ("tight", "loose")):
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        if reason:
            print(f"# {name} point gave no frequency: {reason}")
    if "tight_freq_mhz" not in results[0][0]:
        raise measure.MeasureError("the point at the configuration's reltol gave no frequency")
    if "loose_mean_freq_mhz" in results[1][0]:
        ratio = results[1][0]["loose_mean_freq_mhz"] / results[0][0]["tight_mean_freq_mhz"]
        print(f"loose_vs_tight_pct = {(ratio - 1) * 100:.4f}")


if __name__ == "__main__":
    measure.run_bench("reltol", lambda: main(dict(os.environ, OMP_NUM_THREADS="1")))
