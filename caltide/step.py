"""Step-limit bench: whole-macro points at the clock bench's own settings against a converged reference.

Run by signoff as a command bench, from the project's root. The reference is the same point integrated by the
configuration's own method (gear) with the step limited to 0.1 ns at reltol 1e-5, which agrees with gear at 0.2 ns
and reltol 1e-4 within 0.005%, so it is taken as converged. The bench's own points are the clock bench's points at
tt, code 64 and 3.3 V, and share their runs. With --limits it runs the points at each of those methods and step
limits as well (make step-limits).
"""

import argparse
import concurrent.futures
import os
import sys

from . import clock, measure, model, trim

TEMPERATURES = (-40.0, 125.0)
RECORD_TEMPERATURES = (-40.0, 27.0, 125.0)
REFERENCE_STEP_LIMIT = 0.1e-9
REFERENCE_RELTOL = "1e-5"


def label(method, limit):
    return f"{method}_{limit * 1e9:g}ns".replace(".", "p")


def setting(text):
    """A method and a step limit in seconds from METHOD:NS, such as trap:0.4."""
    method, _, limit = text.partition(":")
    try:
        value = float(limit) * 1e-9
    except ValueError:
        value = None
    if method not in ("gear", "trap") or not value or value <= 0:
        raise measure.MeasureError(f"{text!r} is not METHOD:NS with method gear or trap")
    return method, value


def main(arguments, environment):
    parser = argparse.ArgumentParser(prog="python3 -m caltide.step")
    parser.add_argument("--limits", help="METHOD:NS pairs, comma-separated, run beside the clock bench's own")
    parser.add_argument("--workers", type=int, default=clock.WORKERS, help="points run side by side")
    options = parser.parse_args(arguments)
    temperatures = RECORD_TEMPERATURES if options.limits else TEMPERATURES
    keys = [(trim.NOMINAL, temperature, clock.TRIM_SUPPLY) for temperature in temperatures]

    own = (clock.METHOD, clock.STEP_LIMIT)
    benches = {own: clock.Bench(environment)}
    for text in options.limits.split(",") if options.limits else []:
        method, limit = setting(text)
        if (method, limit) not in benches:
            folder = benches[own].folder / label(method, limit)
            folder.mkdir(parents=True, exist_ok=True)
            benches[(method, limit)] = clock.Bench(dict(environment, SIGNOFF_DIR=str(folder)), step_limit=limit,
                                                   method=method)
    folder = benches[own].folder / "reference"
    folder.mkdir(parents=True, exist_ok=True)
    header = clock.header_with_reltol(environment["SIGNOFF_HEADER"], folder, REFERENCE_RELTOL)
    reference = clock.Bench(dict(environment, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=header),
                            step_limit=REFERENCE_STEP_LIMIT, method=None)

    # the reference points first, as they take several times a bench point's CPU
    jobs = [(reference, key) for key in keys] + [(bench, key) for bench in benches.values() for key in keys]
    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda job: job[0].point(*job[1]), jobs))
    converged = {key: settled.frequency for key, (settled, _) in zip(keys, results)}
    for key in keys:
        print(f"reference_f_{clock.name_of(key[1])}c_mhz = {converged[key] / 1e6:.6f}")
    print(f"reference_cpu_s = {max(reference.cpu.values()):.1f}")

    for (method, limit), bench in benches.items():
        prefix = "" if (method, limit) == own else f"{label(method, limit)}_"
        pairs = []
        for key in keys:
            settled, _ = bench.point(*key)
            name = f"{clock.name_of(key[1])}c"
            print(f"{prefix}f_{name}_mhz = {settled.frequency / 1e6:.6f}")
            pairs.append((name, settled.frequency, converged[key]))
        found, worst = model.agreement(pairs)
        for name, value in found:
            print(f"{prefix}error_{name}_pct = {value:+.4f}")
        print(f"{prefix}step_error_pct = {worst:.4f}")
        print(f"{prefix}point_cpu_s = {max(bench.cpu.values()):.1f}")
    print(f"step_limit_ns = {clock.STEP_LIMIT * 1e9:g}")


if __name__ == "__main__":
    measure.run_bench("step_limit", lambda: main(sys.argv[1:], dict(os.environ, OMP_NUM_THREADS="1")))
