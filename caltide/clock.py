"""The clock bench: trim at 27 C and 3.3 V, then the trimmed code over temperature at the corner's VDDH.

Run by signoff as a command bench, from the project's root, once for each corner.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from . import measure, shared, trim

TARGET = 12e6
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 3.3
TEMPERATURES = (-40.0, -15.0, 5.0, 27.0, 50.0, 75.0, 100.0, 125.0)
# signoff already runs as many benches side by side as there are cores, so a bench takes one worker for every
# eight cores: twelve points at once on eight cores took a tenth more CPU each than eight (design notes, CI over
# its CPU budget). A make target that runs few benches at once sets CALTIDE_WORKERS instead
WORKERS = int(os.environ.get("CALTIDE_WORKERS", "0")) or max(1, min(4, len(os.sched_getaffinity(0)) // 8))
SETTLE = 1.0e-6
STOP = 3.0e-6
LONG_STOP = 4.5e-6
# the ring's phase error grows with the step: with gear at 1 ns f read up to 0.19% off a converged run, its sign
# changing over temperature; the trapezoidal rule at 0.4 ns reads within 0.007% at a third less CPU than gear at
# 0.2 ns (make step-limits)
METHOD = "trap"
STEP_LIMIT = 0.4e-9
RETRY_STEP_LIMIT = 0.7 * STEP_LIMIT


def deck(root, header, netlist, code, temperature, supply, vbg, stop=STOP, step_limit=STEP_LIMIT, method=METHOD):
    """A whole-macro point's deck; method None keeps the configuration's integration method."""
    bits = " ".join(f"bit{index}={(code >> index) & 1}" for index in range(7))
    return "\n".join([
        f"* caltide clock, code {code}, {temperature:g} C, VDDH {supply:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/caltide.spice"',
        f'.include "{root}/benches/clock_point.cir"',
        f".param vddh={supply} vbg={vbg} {bits}",
        f".temp {temperature}",
        # KLU took a tenth less CPU than the default solver on a point at tt, with f 2 ppm apart
        ".options klu" + (f" method={method}" if method else ""),
        ".control",
        "save v(clk) v(vdd12) i(vddh)",
        f"tran 0.2n {stop} 0 {step_limit}",
        "wrdata clock.txt v(clk) v(vdd12) i(vddh)",
        ".endc",
        ".end",
        "",
    ])


TRAN = re.compile(r"(?m)^tran \S+ (\S+)")


def header_with_reltol(header, folder, reltol):
    """A copy of the corner's header in folder with its one reltol option set to another value."""
    text, count = re.subn(r"\breltol=\S+", f"reltol={reltol}", pathlib.Path(header).read_text())
    if count != 1:
        raise measure.MeasureError(f"{header}: {count} reltol options where one was expected")
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(text)
    return str(path)


def stop_of_deck(path):
    """The stop time of the transient in a point's deck."""
    found = TRAN.search(pathlib.Path(path).read_text())
    if not found:
        raise measure.MeasureError(f"{path}: no tran line")
    return float(found[1])


def supply_current(path, start, stop):
    """Mean current drawn from VDDH between start and stop, by the trapezoid rule."""
    rows = measure.read_columns(path, 3)
    charge = 0.0
    for before, after in zip(rows, rows[1:]):
        low, high = max(before[0], start), min(after[0], stop)
        if high > low:
            charge += -(before[3] + after[3]) / 2 * (high - low)
    return charge / (stop - start)


UNIT = re.compile(r"^(X\S+)\s+(.*?\ssg13_(?:lv|hv)_[np]mos\s.*?)(?:\s+m=1)?\s*$")
MISMATCH = re.compile(r"(?m)^\.lib\s.*_(mismatch|stat)\s*$")
MERGED_CELLS = ("caltide_trimdac", "caltide_tcgen")


def shorted(line):
    """A subcircuit device whose terminals all sit on one net, such as a layout's dummy, which carries nothing."""
    words = line.split()
    if not words or not words[0][:1] in "Xx":
        return False
    model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    return model >= 3 and len(set(words[1:model])) == 1


def unit_body(line):
    """The nets, model and sizes of a MOS device of multiplier 1 (m=1 or none), or None for any other line."""
    found = UNIT.match(line)
    if not found or re.search(r"\sm=", found[2]):
        return None
    return found[1], found[2]


def merged_units(netlist, header, folder):
    """A copy of the netlist in which identical MOS devices in parallel become one device with m.

    This is done inside the trim DAC (its 63 repeated units and their switches) and inside the generator (its
    repeated mirror and output units, which the extraction lists one by one with the same nets and the same
    drawn areas and perimeters). Devices whose terminals are all on one net, such as the drawn generator's dummies,
    are left out. The capacitors and resistors of the extraction are kept as they are.

    Repeated unit devices carry the matching in mismatch runs, where each needs its own draw, so a header that
    loads mismatch models keeps the netlist as it is. Without mismatch, devices of the same nets, model and
    sizes are exactly one device with m, and cost one evaluation each instead of many at every time point.
    """
    if MISMATCH.search(pathlib.Path(header).read_text()):
        return netlist
    merged, counts, lines, inside = [], {}, pathlib.Path(netlist).read_text().split("\n"), False
    for line in lines:
        if shorted(line):
            continue
        unit = unit_body(line)
        if line.lower().startswith(".subckt"):
            counts, inside = {}, line.split()[1] in MERGED_CELLS
        if unit and inside:
            name, body = unit
            if body in counts:
                counts[body][1] += 1
                continue
            counts[body] = [len(merged), 1, name]
            merged.append(line)
            continue
        merged.append(line)
        if line.lower().startswith(".ends"):
            for body, (index, count, name) in counts.items():
                if count > 1:
                    merged[index] = f"{name} {body} m={count}"
            counts, inside = {}, False
    path = folder / ("merged_" + pathlib.Path(netlist).name)
    path.write_text("\n".join(merged))
    return str(path)


class Bench:
    def __init__(self, environment, netlist=None, step_limit=STEP_LIMIT, method=METHOD):
        self.root = pathlib.Path.cwd()
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.store = shared.store_of(self.folder)
        self.header = environment["SIGNOFF_HEADER"]
        self.plain = netlist or environment["SIGNOFF_NETLIST"]
        self.netlist = merged_units(self.plain, self.header, self.folder)
        self.supply = float(environment["SIGNOFF_VDD"])
        self.vbg = float(environment.get("SIGNOFF_VBG", "1.2"))
        self.step_limit = step_limit
        self.method = method
        self.done = {}
        self.cpu = {}

    def point(self, code, temperature, supply):
        key = (code, temperature, supply)
        if key not in self.done:
            folder = self.folder / f"code{code}_{temperature:g}C_{supply:g}V"
            stop, step_limit, netlist = STOP, self.step_limit, self.netlist
            for attempt in range(3):
                try:
                    clock = self.run(folder, code, temperature, supply, stop, step_limit, netlist)
                    break
                except measure.NotSettled:
                    # slow codes at the slow corner hold too few periods in the short record
                    if attempt == 2 or stop == LONG_STOP:
                        raise
                    stop = LONG_STOP
                except measure.Stalled:
                    # the npn's model stalled a few points of the extracted generator at one time step, and
                    # any other step limit passed them; a second stall fails the point
                    if attempt == 2 or step_limit != self.step_limit:
                        raise
                    step_limit = RETRY_STEP_LIMIT / STEP_LIMIT * self.step_limit
                except measure.NoOperatingPoint:
                    # the operating point of the whole macro is found by stepping, which lost its way at a few
                    # points of the merged netlist and not of the same netlist unmerged; a second failure fails
                    if attempt == 2 or netlist == self.plain:
                        raise
                    netlist = self.plain
            current = supply_current(folder / "clock.txt", clock.start, clock.stop)
            self.done[key] = (clock, current)
        return self.done[key]

    def run(self, folder, code, temperature, supply, stop, step_limit, netlist):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "clock.txt").unlink(missing_ok=True)
        (folder / "clock.sp").write_text(deck(self.root, self.header, netlist, code, temperature, supply, self.vbg,
                                              stop, step_limit, self.method))
        def simulate():
            with open(folder / "ngspice.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "clock.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                # wait4 gives this run's own CPU time while other workers run beside it
                _, status, usage = os.wait4(process.pid, 0)
            return [os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime]

        # a point that another bench of this run has simulated is copied from it, with the CPU time that it took
        returncode, seconds = shared.run_once(self.store, folder / "clock.sp", folder, ("clock.txt", "ngspice.log"), simulate)
        self.cpu[(folder.name, stop, step_limit, netlist)] = seconds
        measure.check_log(folder / "ngspice.log")
        if returncode != 0 or not (folder / "clock.txt").exists():
            raise measure.MeasureError(f"ngspice failed in {folder}")
        return measure.clock_of_file(folder / "clock.txt", stop, SETTLE, columns=3)

    def points(self, keys):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(lambda key: self.point(*key), keys))

    def frequencies(self, codes):
        results = self.points([(code, TRIM_TEMPERATURE, TRIM_SUPPLY) for code in codes])
        return {code: clock.frequency for code, (clock, _) in zip(codes, results)}


def name_of(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def main(arguments, bench=None):
    bench = bench or Bench(os.environ)
    found = trim.search(bench.frequencies, TARGET)
    tried = found.tried
    print(f"trim_code = {found.code}")
    for code in (trim.LOWEST, trim.NOMINAL, trim.HIGHEST):
        print(f"f_code{code}_mhz = {tried[code] / 1e6:.6f}")
    print(f"span_low_pct = {(tried[trim.LOWEST] / tried[trim.NOMINAL] - 1) * 100:.4f}")
    print(f"span_high_pct = {(tried[trim.HIGHEST] / tried[trim.NOMINAL] - 1) * 100:.4f}")
    print(f"freq_mhz = {found.frequency / 1e6:.6f}")
    _, current = bench.point(found.code, TRIM_TEMPERATURE, TRIM_SUPPLY)
    print(f"iddh_ma = {current * 1e3:.5f}")

    neighbours = [code for code in (found.code - 1, found.code + 1) if trim.LOWEST <= code <= trim.HIGHEST]
    keys = [(code, TRIM_TEMPERATURE, TRIM_SUPPLY) for code in neighbours]
    keys += [(found.code, temperature, bench.supply) for temperature in TEMPERATURES]
    results = bench.points(keys)
    for code, (clock, _) in zip(neighbours, results):
        side = "down" if code < found.code else "up"
        print(f"step_{side}_pct = {abs(clock.frequency / found.frequency - 1) * 100:.4f}")
    results = results[len(neighbours):]
    curve, worst = measure.deviation([(temperature, clock.frequency) for temperature, (clock, _) in zip(TEMPERATURES, results)],
                                     found.frequency)
    for (temperature, value), (clock, _) in zip(curve, results):
        print(f"f_{name_of(temperature)}c_mhz = {clock.frequency / 1e6:.6f}")
        print(f"dev_{name_of(temperature)}c_pct = {value:.4f}")
        print(f"duty_pct = {clock.duty * 100:.3f}")
    print(f"worst_temp_c = {worst[0]:g}")
    print(f"drift_pct = {abs(worst[1]):.4f}")

    short = [seconds for (_, stop, step_limit, netlist), seconds in bench.cpu.items()
             if (stop, step_limit, netlist) == (STOP, bench.step_limit, bench.netlist)]
    print(f"point_cpu_s = {max(short):.1f}")
    print(f"points = {len(bench.cpu)}")
    print(f"runs_again = {len(bench.cpu) - len(short)}")


if __name__ == "__main__":
    measure.run_bench("clock", lambda: main(sys.argv[1:]))
