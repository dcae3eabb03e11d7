"""The clock bench: trim at 27 C and 3.3 V, then the trimmed code over temperature at the corner's VDDH.

Run by signoff as a command bench, from the project's root, once for each corner.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from . import measure, trim

TARGET = 12e6
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 3.3
TEMPERATURES = (-40.0, -15.0, 5.0, 27.0, 50.0, 75.0, 100.0, 125.0)
WORKERS = max(1, min(4, len(os.sched_getaffinity(0)) // 2))
SETTLE = 1.0e-6
STOP = 3.0e-6
LONG_STOP = 4.5e-6
STEP_LIMIT = 1.0e-9
RETRY_STEP_LIMIT = 0.7e-9


def deck(root, header, netlist, code, temperature, supply, vbg, stop=STOP, step_limit=STEP_LIMIT):
    bits = " ".join(f"bit{index}={(code >> index) & 1}" for index in range(7))
    return "\n".join([
        f"* caltide clock, code {code}, {temperature:g} C, VDDH {supply:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/caltide.spice"',
        f'.include "{root}/benches/clock_point.cir"',
        f".param vddh={supply} vbg={vbg} {bits}",
        f".temp {temperature}",
        ".control",
        "save v(clk) v(vdd12) i(vddh)",
        f"tran 0.2n {stop} 0 {step_limit}",
        "wrdata clock.txt v(clk) v(vdd12) i(vddh)",
        ".endc",
        ".end",
        "",
    ])


def supply_current(path, start, stop):
    """Mean current drawn from VDDH between start and stop, by the trapezoid rule."""
    rows = measure.read_columns(path, 3)
    charge = 0.0
    for before, after in zip(rows, rows[1:]):
        low, high = max(before[0], start), min(after[0], stop)
        if high > low:
            charge += -(before[3] + after[3]) / 2 * (high - low)
    return charge / (stop - start)


PAIR_OUTPUTS = re.compile(r"(?m)^XMS[AB]([123])_\d+ ICOMP d[ab][123] .*\n")


def without_pairs(netlist, folder):
    """A copy of the netlist whose generator sums I_0's share alone, for the run that shows what the pairs do."""
    text = pathlib.Path(netlist).read_text()
    start, end = text.index(".subckt caltide_tcgen "), text.index(".ends", text.index(".subckt caltide_tcgen "))
    pairs = {match[1] for match in PAIR_OUTPUTS.finditer(text[start:end])}
    if pairs != {"1", "2", "3"}:
        raise measure.MeasureError(f"found outputs of pairs {sorted(pairs)} of the three in caltide_tcgen")
    generator = PAIR_OUTPUTS.sub("", text[start:end])
    path = folder / "cells_without_pairs.spice"
    path.write_text(text[:start] + generator + text[end:])
    return str(path)


UNIT = re.compile(r"^(X\S+)\s+(.*?\ssg13_(?:lv|hv)_[np]mos\s.*?)\s+m=1\s*$")
MISMATCH = re.compile(r"(?m)^\.lib\s.*_(mismatch|stat)\s*$")
MERGED_CELLS = ("caltide_trimdac",)


def shorted(line):
    """A subcircuit device whose terminals all sit on one net, such as a layout's dummy, which carries nothing."""
    words = line.split()
    if not words or not words[0][:1] in "Xx":
        return False
    model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    return model >= 3 and len(set(words[1:model])) == 1


def merged_units(netlist, header, folder):
    """A copy of the netlist in which the trim DAC's identical devices in parallel become one device with m.

    Devices whose terminals are all on one net, such as the drawn generator's dummies, are left out.

    Repeated unit devices carry the matching in mismatch runs, where each needs its own draw, so a header that
    loads mismatch models keeps the netlist as it is. Without mismatch the copies are exactly one device with m,
    and the DAC's 63 units and their switches then cost one evaluation each instead of many. The generator keeps
    its copies: merged too, they left the npn's transient stalled at one slow_cold point.
    """
    if MISMATCH.search(pathlib.Path(header).read_text()):
        return netlist
    merged, counts, lines, inside = [], {}, pathlib.Path(netlist).read_text().split("\n"), False
    for line in lines:
        if shorted(line):
            continue
        found = UNIT.match(line)
        if line.lower().startswith(".subckt"):
            counts, inside = {}, line.split()[1] in MERGED_CELLS
        if found and inside:
            body = found[2]
            if body in counts:
                counts[body][1] += 1
                continue
            counts[body] = [len(merged), 1]
            merged.append(line)
            continue
        merged.append(line)
        if line.lower().startswith(".ends"):
            for body, (index, count) in counts.items():
                if count > 1:
                    merged[index] = f"{UNIT.match(merged[index])[1]} {body} m={count}"
            counts, inside = {}, False
    path = folder / ("merged_" + pathlib.Path(netlist).name)
    path.write_text("\n".join(merged))
    return str(path)


class Bench:
    def __init__(self, environment, pairs=True):
        self.root = pathlib.Path.cwd()
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"] if pairs else without_pairs(environment["SIGNOFF_NETLIST"], self.folder)
        self.netlist = merged_units(netlist, self.header, self.folder)
        self.supply = float(environment["SIGNOFF_VDD"])
        self.vbg = float(environment.get("SIGNOFF_VBG", "1.2"))
        self.done = {}
        self.cpu = {}

    def point(self, code, temperature, supply):
        key = (code, temperature, supply)
        if key not in self.done:
            folder = self.folder / f"code{code}_{temperature:g}C_{supply:g}V"
            stop, step_limit = STOP, STEP_LIMIT
            for attempt in range(3):
                try:
                    clock = self.run(folder, code, temperature, supply, stop, step_limit)
                    break
                except measure.NotSettled:
                    # slow codes at the slow corner hold too few periods in the short record
                    if attempt == 2 or stop == LONG_STOP:
                        raise
                    stop = LONG_STOP
                except measure.Stalled:
                    # the npn's model stalled a few points of the extracted generator at one time step, and
                    # any other step limit passed them; a second stall fails the point
                    if attempt == 2 or step_limit == RETRY_STEP_LIMIT:
                        raise
                    step_limit = RETRY_STEP_LIMIT
            current = supply_current(folder / "clock.txt", clock.start, clock.stop)
            self.done[key] = (clock, current)
        return self.done[key]

    def run(self, folder, code, temperature, supply, stop, step_limit):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "clock.txt").unlink(missing_ok=True)
        (folder / "clock.sp").write_text(deck(self.root, self.header, self.netlist, code, temperature, supply, self.vbg,
                                              stop, step_limit))
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "clock.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            # wait4 gives this run's own CPU time while other workers run beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[(folder.name, stop, step_limit)] = usage.ru_utime + usage.ru_stime
        measure.check_log(folder / "ngspice.log")
        if process.returncode != 0 or not (folder / "clock.txt").exists():
            raise measure.MeasureError(f"ngspice failed in {folder}")
        return measure.clock_of_file(folder / "clock.txt", SETTLE, columns=3)

    def points(self, keys):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(lambda key: self.point(*key), keys))

    def frequencies(self, codes):
        results = self.points([(code, TRIM_TEMPERATURE, TRIM_SUPPLY) for code in codes])
        return {code: clock.frequency for code, (clock, _) in zip(codes, results)}


def name_of(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def main(arguments):
    bench = Bench(os.environ, pairs="--without-pairs" not in arguments)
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

    short = [seconds for (_, stop, step_limit), seconds in bench.cpu.items() if (stop, step_limit) == (STOP, STEP_LIMIT)]
    print(f"point_cpu_s = {max(short):.1f}")
    print(f"points = {len(bench.cpu)}")
    print(f"runs_again = {len(bench.cpu) - len(short)}")


if __name__ == "__main__":
    measure.run_bench("clock", lambda: main(sys.argv[1:]))
