"""The model bench: block runs at the corner, the real-number model on their parameter file, and the whole macro.

Run by signoff as a command bench, from the project's root, once for each corner.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

from . import clock, measure, shared, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/caltide.sv", "model/caltide_points.sv")
WORKERS = clock.WORKERS

AGREEMENT_TEMPERATURES = (-40.0, 27.0, 125.0)
CURVE_TEMPERATURES = tuple(float(value) for value in range(-40, 126, 5))

# regulator and generator sweeps, each from its hot or high end, where an operating point is easiest
LDO_SUPPLIES = (3.8, 0.0, -0.1)
LDO_TEMPERATURES = (130.0, -45.0, -5.0)
GENERATOR_TEMPERATURES = (130.0, -45.0, -5.0)
GENERATOR_SWINGS = (0.55, 0.95, 0.1)
LDO_LOAD = "2.7k"

# trim dac, fed by the generator at about the swing of every corner's trim point
DAC_SWING = 0.65
DAC_STEPS = 4

# ring grid, with one more point at a higher VDD12
RING_TAILS = (26e-6, 38e-6, 56e-6)
# the generator fit trims fast_hot's hot end near 22 uA, so its grid reaches lower
OFFSET_RING_TAILS = (18e-6, 26e-6, 38e-6, 56e-6)
# the estimate missed the macro by 0.13% at ff_wcs, which trims at 35 uA between the grid's tails, so the
# estimate's own grid has seven
ESTIMATE_RING_TAILS = (18e-6, 22e-6, 26e-6, 32e-6, 38e-6, 46e-6, 56e-6)
# V_OFF of the drawn generator: R_0 hangs from a tap 7 of 40 divider units below VDD12
SWING_OFFSET = 1.2 * 7 / 40
# R_0 is scaled with V_OFF so that I_0 stays at this swing, about tt's at 27 C and code 64
NOMINAL_SWING = 0.66
# the 5 C grid and the clock bench's temperatures, so that V_OFF = 0 can be held against the macro
OFFSET_TEMPERATURES = tuple(sorted(set(CURVE_TEMPERATURES) | set(clock.TEMPERATURES)))
SWING_OFFSETS = (0.0, 0.05, 0.10, 0.12, 0.14, 0.16, 0.18, 0.20, 0.22, 0.25)
RING_TEMPERATURES = (-40.0, 27.0, 75.0, 125.0)
# the estimate is held against the macro within 0.1%, and at fast_hot the ring's curve bends between 75 and 125 C
# more than a cubic through four temperatures follows, so its grid takes the clock bench's eight
ESTIMATE_RING_TEMPERATURES = clock.TEMPERATURES
RING_SUPPLY_POINT = (38e-6, 27.0)
RING_SUPPLY_STEP = 0.04
RING_SKIP = 0.25e-6
RING_PERIODS = 2 * measure.WINDOW_PERIODS + 2.5
# the slowest ring (ss, -40 C) gives about 0.22 MHz/uA at 38 uA; the other points take their length from the
# centre point's frequency, with f following the tail to a power of 0.7 to 0.8 and falling 5% from 27 to -40 C
RING_SLOWEST = 0.22e12
RING_MARGIN = 0.95

SUPPLY_UP = 0.95


@dataclasses.dataclass
class Point:
    code: int
    temperature: float
    supply: float
    frequency: float
    tail: float
    swing: float
    vdd12: float


def read_sweep(path, columns):
    """Rows of a wrdata file of a DC sweep: the swept value, then one value for each vector, in the order run."""
    rows = []
    try:
        stream = open(path)
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    with stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 * columns:
                raise measure.MeasureError(f"{path}:{number}: {len(words)} fields where {2 * columns} were expected")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if any(values[index] != values[0] for index in range(0, len(values), 2)):
                raise measure.MeasureError(f"{path}:{number}: the sweep columns disagree")
            rows.append([values[0], *values[1::2]])
    if not rows:
        raise measure.MeasureError(f"{path}: no sweep")
    return rows


def sweep_values(start, stop, step):
    count = round((stop - start) / step) + 1
    return [round(start + index * step, 9) for index in range(count)]


def nested(path, columns, inner, outer):
    """A nested DC sweep as {(outer, inner): values}, checking that it ran every point of both axes in order."""
    rows = read_sweep(path, columns)
    if len(rows) != len(inner) * len(outer):
        raise measure.MeasureError(f"{path}: {len(rows)} points where {len(inner)} x {len(outer)} were expected")
    table = {}
    for index, row in enumerate(rows):
        first, second = outer[index // len(inner)], inner[index % len(inner)]
        if abs(row[0] - second) > 1e-6 * max(1.0, abs(second)):
            raise measure.MeasureError(f"{path}: point {index} is at {row[0]:g} where {second:g} was expected")
        table[(first, second)] = row[1:]
    return table


def mean_between(rows, column, start, stop):
    """Time average of one column of wrdata rows between start and stop, by the trapezoid rule."""
    if not stop > start:
        raise measure.MeasureError(f"empty window from {start:g} to {stop:g} s")
    area = 0.0
    for before, after in zip(rows, rows[1:]):
        low, high = max(before[0], start), min(after[0], stop)
        if high > low:
            slope = (after[column] - before[column]) / (after[0] - before[0])
            area += (before[column] + slope * ((low + high) / 2 - before[0])) * (high - low)
    if rows[0][0] > start or rows[-1][0] < stop:
        raise measure.MeasureError(f"the waveform does not cover {start:g} to {stop:g} s")
    return area / (stop - start)


def agreement(pairs):
    """Per cent deviation of each (name, frequency, reference), such as the model against the transistors, and the
    largest in size."""
    if not pairs:
        raise measure.MeasureError("no points to compare")
    deviations = []
    for name, frequency, reference in pairs:
        if not (frequency > 0 and reference > 0):
            raise measure.MeasureError(f"no frequency at {name}: {frequency!r} against a reference of {reference!r}")
        deviations.append((name, (frequency / reference - 1) * 100))
    return deviations, max(abs(value) for _, value in deviations)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and its own seed, as signoff writes it for a sample."""
    lines, changed = [], 0
    for line in text.splitlines():
        found = re.fullmatch(r"(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+)\s*", line)
        if found and not found[2].endswith("_mismatch"):
            line = f"{found[1]}{found[2]}_mismatch"
            changed += 1
        lines.append(line)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", "\n".join(lines) + "\n")
    if changed == 0 or seeds != 1:
        raise measure.MeasureError(f"the header has {changed} device sections and {seeds} seeds to set")
    return text


def clock_corners(path, corner):
    """Transistor points of one corner at 27 C and 3.3 V from the clock bench's record, as {code: frequency}."""
    points, inside = {}, False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if line.rstrip().endswith(f"/clock/{corner}"):
            inside = True
        elif inside and words[:1] == ["code"]:
            continue
        elif inside and len(words) >= 5 and words[0].isdigit():
            code, temperature, supply, frequency = int(words[0]), float(words[1]), float(words[2]), float(words[3])
            if temperature == trim_point()[0] and supply == trim_point()[1]:
                points[code] = frequency * 1e6
        elif inside:
            inside = False
    if not points:
        raise measure.MeasureError(f"{path}: no points of {corner} at 27 C and 3.3 V")
    return points


def trim_point():
    return clock.TRIM_TEMPERATURE, clock.TRIM_SUPPLY


def generator_lines(generator, offset=SWING_OFFSET):
    """The generator's table of the parameter file, I_COMP and I_REF per volt of its reference V_SW - V_OFF."""
    temperatures = sorted({key[0] for key in generator})
    swings = sorted({key[1] for key in generator})
    lines = [f"swing_offset {offset:.4f}", f"generator_grid {len(temperatures)} {len(swings)}"]
    for temperature in temperatures:
        for swing in swings:
            icomp, iref = generator[(temperature, swing)]
            reference = swing - offset
            lines.append(f"generator {temperature:g} {swing:g} {icomp / reference:.9e} {iref / reference:.9e}")
    return lines


def replace_generator(parameters, generator, offset):
    """A parameter file's text with the generator's table of another block run in place of its own."""
    lines = parameters.splitlines()
    kept = [line for line in lines if not line.startswith(("generator ", "generator_grid ", "swing_offset "))]
    first = next((i for i, line in enumerate(lines) if line.startswith("generator_grid ")), None)
    if first is None:
        raise measure.MeasureError("the parameter file has no generator table")
    first -= sum(1 for line in lines[:first] if line.startswith("swing_offset "))
    return "\n".join(kept[:first] + generator_lines(generator, offset) + kept[first:]) + "\n"


def parameter_file(corner, ldo, generator, dac, ring, supply_point, supply_up, offset=SWING_OFFSET):
    """The model's parameter file: every table on its grid, each row under its table's key."""
    lines = [f"# caltide model parameters at {corner}, from the block runs of python3 -m caltide.model", f"corner {corner}",
             f"supply_up {supply_up:.6f}"]

    supplies = sorted({key[0] for key in ldo})
    temperatures = sorted({key[1] for key in ldo})
    lines.append(f"ldo_grid {len(supplies)} {len(temperatures)}")
    lines += [f"ldo {supply:g} {temperature:g} {ldo[(supply, temperature)]:.9f}" for supply in supplies for temperature in temperatures]

    lines += generator_lines(generator, offset)

    if sorted(dac) != list(range(128)):
        raise measure.MeasureError(f"the dac table has {len(dac)} codes")
    lines += [f"dac {code} {dac[code]:.9f}" for code in range(128)]

    tails = sorted({key[0] for key in ring})
    temperatures = sorted({key[1] for key in ring})
    lines.append(f"ring_grid {len(tails)} {len(temperatures)}")
    for tail in tails:
        for temperature in temperatures:
            vdd12, frequency, swing = ring[(tail, temperature)]
            lines.append(f"ring {tail:.6e} {temperature:g} {vdd12:.6f} {frequency:.9e} {swing:.9f}")
    (tail, temperature), (vdd12, frequency, swing) = supply_point
    lines.append(f"ring_supply {tail:.6e} {temperature:g} {vdd12:.6f} {frequency:.9e} {swing:.9f}")
    return "\n".join(lines) + "\n"


def points_of(text, expected):
    """Points printed by model/caltide_points.sv, one for each (code, temperature, VDDH) asked for."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) != 8:
            raise measure.MeasureError(f"model printed a garbled point: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"model printed a garbled point: {line!r}") from None
        points.append(Point(int(values[0]), *values[1:]))
    asked = [(point.code, point.temperature, point.supply) for point in points]
    if len(points) != len(expected) or any(code != key[0] or abs(temperature - key[1]) > 1e-9 or abs(supply - key[2]) > 1e-9
                                           for (code, temperature, supply), key in zip(asked, expected)):
        raise measure.MeasureError(f"model gave {len(points)} points for the {len(expected)} asked for")
    if any(not point.frequency > 0 for point in points):
        raise measure.MeasureError("model gave a point without a frequency")
    return points


class Blocks:
    """Block runs at one corner, each in its own folder under the bench's run folder."""

    def __init__(self, environment, folder=None, header=None, tails=RING_TAILS, temperatures=RING_TEMPERATURES):
        self.tails = tails
        self.temperatures = temperatures
        self.folder = pathlib.Path(folder or environment["SIGNOFF_DIR"])
        self.store = shared.store_of(environment["SIGNOFF_DIR"])
        self.header = header or environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.corner = environment.get("SIGNOFF_CORNER", "corner")
        self.supply = float(environment["SIGNOFF_VDD"])
        self.vbg = float(environment.get("SIGNOFF_VBG", "1.2"))

    def deck(self, title, circuit, parameters, control, options=()):
        return "\n".join([
            f"* {title}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()),
            f'.include "{ROOT}/benches/{circuit}"',
            *options,
            ".control",
            "set num_threads=1",
            *control,
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, text, output):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        (folder / output).unlink(missing_ok=True)

        def run():
            with open(folder / "ngspice.log", "w") as log:
                return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode

        # a block run that another bench of this run has made (model_drift repeats model's at tt) is copied from it
        returncode = shared.run_once(self.store, folder / "run.sp", folder, (output, "ngspice.log"), run)
        measure.check_log(folder / "ngspice.log")
        if returncode != 0 or not (folder / output).exists():
            raise measure.MeasureError(f"ngspice failed in {folder}")
        return folder / output

    def ldo(self):
        """VDD12 at every (VDDH, temperature) of the grid."""
        control = ["save v(vdd12)", "dc vddh {} {} {} temp {} {} {}".format(*LDO_SUPPLIES, *LDO_TEMPERATURES),
                   "wrdata ldo.txt v(vdd12)"]
        text = self.deck(f"caltide model: ldo at {self.corner}", "model_ldo.cir", {"vddh": self.supply, "vbg": self.vbg}, control)
        path = self.simulate("ldo", text, "ldo.txt")
        table = nested(path, 1, sweep_values(*LDO_SUPPLIES), sweep_values(*LDO_TEMPERATURES))
        return {(supply, temperature): values[0] for (temperature, supply), values in table.items()}

    def generator(self, name="generator"):
        """I_COMP and I_REF at code 64 at every (temperature, swing) of the grid."""
        control = ["save i(vcomp) i(vref)",
                   "dc temp {} {} {} vswing {} {} {}".format(*GENERATOR_TEMPERATURES, *GENERATOR_SWINGS),
                   "wrdata generator.txt i(vcomp) i(vref)"]
        parameters = {"vddh": clock.TRIM_SUPPLY, "vbg": self.vbg, "swing": GENERATOR_SWINGS[0]}
        text = self.deck(f"caltide model: generator at {self.corner}", "model_generator.cir", parameters, control)
        path = self.simulate(name, text, "generator.txt")
        table = nested(path, 2, sweep_values(*GENERATOR_TEMPERATURES), sweep_values(*GENERATOR_SWINGS))
        result = {}
        for (swing, temperature), (icomp, iref) in table.items():
            if not (icomp > 0 and iref > 0):
                raise measure.MeasureError(f"{path}: no current at {temperature:g} C and a swing of {swing:g} V")
            result[(temperature, swing)] = (icomp, iref)
        return result

    def dac(self):
        """I_REF at every code against I_COMP at code 64, at the trim temperature, the generator at a fixed swing.

        Only the ratio between codes is used (the model scales it by code 64's I_REF / I_COMP from the generator's
        table), so the table carries the change of I_COMP between the halves of the code range as well.
        """
        control = ["save i(vcomp) i(vref)", f"option temp={clock.TRIM_TEMPERATURE:g}",
                   f"dc vcount 0 127 {1 / DAC_STEPS}", "wrdata dac.txt i(vcomp) i(vref)"]
        parameters = {"vddh": clock.TRIM_SUPPLY, "vbg": self.vbg, "swing": DAC_SWING}
        text = self.deck(f"caltide model: trim dac at {self.corner}", "model_trimdac.cir", parameters, control)
        path = self.simulate("dac", text, "dac.txt")
        rows = read_sweep(path, 2)
        if len(rows) != 127 * DAC_STEPS + 1:
            raise measure.MeasureError(f"{path}: {len(rows)} points where {127 * DAC_STEPS + 1} were expected")
        currents = {}
        for code in range(128):
            count, icomp, iref = rows[code * DAC_STEPS]
            if count != code or not (icomp > 0 and iref > 0):
                raise measure.MeasureError(f"{path}: no currents at code {code}")
            currents[code] = (icomp, iref)
        return {code: iref / currents[trim.NOMINAL][0] for code, (_, iref) in currents.items()}

    def ring(self, tail, temperature, vdd12, centre=None):
        """Frequency, mean swing and mean VDD12 of the ring at a fixed tail current."""
        if centre is None:
            slowest = RING_SLOWEST * tail * (tail / RING_SUPPLY_POINT[0]) ** -0.24
        else:
            ratio = tail / RING_SUPPLY_POINT[0]
            slowest = RING_MARGIN * centre * ratio ** (0.8 if ratio < 1 else 0.7) * (0.94 if temperature < RING_SUPPLY_POINT[1] else 1.0)
        # the record must reach exactly the stop time that the deck gives
        stop = float(f"{RING_SKIP + RING_PERIODS / slowest:.4g}")
        control = ["save v(clk) v(vdd12) v(vbp)", f"option temp={temperature:g}",
                   f"tran 0.2n {stop:.4g} 0 {clock.STEP_LIMIT:.3g}", "wrdata ring.txt v(clk) v(vdd12) v(vbp)"]
        parameters = {"tail": f"{tail:.6e}", "vdd12": f"{vdd12:.6f}"}
        name = f"ring_{tail * 1e6:g}ua_{temperature:g}c_{vdd12:.3f}v"
        # the clock bench's integration and step limit, so that both read f with the same small error
        text = self.deck(f"caltide model: ring at {self.corner}, {tail * 1e6:g} uA, {temperature:g} C", "model_ring.cir",
                         parameters, control, [f".options method={clock.METHOD}"])
        path = self.simulate(name, text, "ring.txt")
        settled = measure.clock_of_file(path, stop, RING_SKIP, columns=3)
        rows = measure.read_columns(path, 3)
        supply = mean_between(rows, 2, settled.start, settled.stop)
        swing = supply - mean_between(rows, 3, settled.start, settled.stop)
        return supply, settled.frequency, swing

    def ring_keys(self, vdd12):
        """The centre point of the grid first, then the rest and the point at a higher VDD12."""
        keys = [(*RING_SUPPLY_POINT, vdd12)]
        keys += [(tail, temperature, vdd12) for tail in self.tails for temperature in self.temperatures
                 if (tail, temperature) != RING_SUPPLY_POINT]
        return keys + [(*RING_SUPPLY_POINT, vdd12 + RING_SUPPLY_STEP)]

    def rings(self, pool, keys):
        first = pool.submit(self.ring, *keys[0]).result()
        return [first, *pool.map(lambda key: self.ring(*key, centre=first[1]), keys[1:])]

    @staticmethod
    def ring_table(keys, results):
        table = {(tail, temperature): result for (tail, temperature, _), result in zip(keys[:-1], results[:-1])}
        return table, (RING_SUPPLY_POINT, results[-1])

    def parameters(self):
        """Runs every block, the regulator first for the ring's VDD12, and returns the text of the parameter file."""
        ldo = self.ldo()
        vdd12 = trim_vdd12(ldo)
        keys = self.ring_keys(vdd12)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            generator = pool.submit(self.generator)
            dac = pool.submit(self.dac)
            results = self.rings(pool, keys)
            ring, supply_point = self.ring_table(keys, results)
            return parameter_file(self.corner, ldo, generator.result(), dac.result(), ring, supply_point, SUPPLY_UP * vdd12)


def trim_vdd12(ldo):
    """VDD12 at 3.3 V and 27 C, between the regulator grid's temperatures."""
    supply, temperature = clock.TRIM_SUPPLY, clock.TRIM_TEMPERATURE
    temperatures = sorted(key[1] for key in ldo if key[0] == supply)
    below = max(value for value in temperatures if value <= temperature)
    above = min(value for value in temperatures if value >= temperature)
    if above == below:
        return ldo[(supply, below)]
    weight = (temperature - below) / (above - below)
    return (1 - weight) * ldo[(supply, below)] + weight * ldo[(supply, above)]


class Model:
    """The compiled real-number model, run on a parameter file for a list of points."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "caltide_points.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(self.binary),
                   *[str(ROOT / source) for source in MODEL_SOURCES]]
        finished = subprocess.run(command, capture_output=True, text=True)
        if finished.returncode != 0:
            raise measure.MeasureError(f"iverilog failed: {finished.stdout}{finished.stderr}")
        self.runs = 0

    def run(self, parameters, keys):
        self.runs += 1
        points = self.folder / f"points{self.runs}.txt"
        points.write_text("".join(f"{code} {temperature:g} {supply:g}\n" for code, temperature, supply in keys))
        finished = subprocess.run(["vvp", "-n", str(self.binary), f"+caltide_params={parameters}", f"+points={points}"],
                                  capture_output=True, text=True)
        (self.folder / f"points{self.runs}.log").write_text(finished.stdout + finished.stderr)
        if finished.returncode != 0 or "FATAL" in finished.stdout + finished.stderr:
            raise measure.MeasureError(f"the model failed on {parameters}: {(finished.stdout + finished.stderr).strip()[-400:]}")
        return points_of(finished.stdout, [(code, float(temperature), float(supply)) for code, temperature, supply in keys])

    def frequencies(self, parameters, codes, temperature=clock.TRIM_TEMPERATURE, supply=clock.TRIM_SUPPLY):
        points = self.run(parameters, [(code, temperature, supply) for code in codes])
        return {point.code: point.frequency for point in points}


@dataclasses.dataclass
class Drift:
    found: trim.Trim
    curve: list
    worst: tuple
    points: list


def model_drift(model, parameters, supply, temperatures=clock.TEMPERATURES):
    """The model's trim at 27 C and 3.3 V, then its trimmed code over temperature at the corner's VDDH."""
    found = trim.search(lambda codes: model.frequencies(parameters, codes), clock.TARGET)
    points = model.run(parameters, [(found.code, temperature, supply) for temperature in temperatures])
    curve, worst = measure.deviation([(point.temperature, point.frequency) for point in points], found.frequency)
    return Drift(found, curve, worst, points)


def print_drift(drift):
    tried = drift.found.tried
    print(f"model_code = {drift.found.code}")
    print(f"model_freq_mhz = {drift.found.frequency / 1e6:.6f}")
    for code in (trim.LOWEST, trim.NOMINAL, trim.HIGHEST):
        print(f"model_f_code{code}_mhz = {tried[code] / 1e6:.6f}")
    print(f"model_span_low_pct = {(tried[trim.LOWEST] / tried[trim.NOMINAL] - 1) * 100:.4f}")
    print(f"model_span_high_pct = {(tried[trim.HIGHEST] / tried[trim.NOMINAL] - 1) * 100:.4f}")
    for (temperature, value), point in zip(drift.curve, drift.points):
        print(f"model_f_{clock.name_of(temperature)}c_mhz = {point.frequency / 1e6:.6f}")
        print(f"model_dev_{clock.name_of(temperature)}c_pct = {value:.4f}")
    print(f"model_worst_temp_c = {drift.worst[0]:g}")
    print(f"model_drift_pct = {abs(drift.worst[1]):.4f}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compare(environment, blocks, model, parameters, drift):
    """The whole macro at the model's code at -40, 27 and 125 C and the corner's VDDH."""
    code = drift.found.code
    keys = [(code, temperature, blocks.supply) for temperature in AGREEMENT_TEMPERATURES]
    predicted = model.run(parameters, keys)
    macro = clock.Bench(environment)
    measured = macro.points(keys)
    pairs = []
    for point, (settled, _) in zip(predicted, measured):
        name = f"{clock.name_of(point.temperature)}c"
        print(f"macro_f_{name}_mhz = {settled.frequency / 1e6:.6f}")
        pairs.append((name, point.frequency, settled.frequency))
    deviations, worst = agreement(pairs)
    for name, value in deviations:
        print(f"agree_{name}_pct = {value:+.4f}")
    print(f"agree_pct = {worst:.4f}")


def records(blocks, model, parameters, drift, folder):
    """The 128-code curve, the temperature curve in 5 C steps and the trim search at every code of the curve."""
    curve = model.frequencies(parameters, range(128))
    transistors = clock_corners(ROOT / "runs/clock_corners.txt", blocks.corner)
    lines = [f"{blocks.corner}: model at 27 C and 3.3 V, every code, against the clock bench's points in runs/clock_corners.txt",
             " code  model_mhz  macro_mhz  model_vs_macro_pct"]
    deviations = []
    for code in range(128):
        line = f"{code:5d} {curve[code] / 1e6:10.5f}"
        if code in transistors:
            deviation = (curve[code] / transistors[code] - 1) * 100
            deviations.append(abs(deviation))
            line += f" {transistors[code] / 1e6:10.5f} {deviation:+19.4f}"
        lines.append(line)
    (folder / "trim_curve.txt").write_text("\n".join(lines) + "\n")
    print(f"curve_points = {len(deviations)}")
    print(f"curve_worst_pct = {max(deviations):.4f}")

    points = model.run(parameters, [(drift.found.code, temperature, blocks.supply) for temperature in CURVE_TEMPERATURES])
    lines = [f"{blocks.corner}: model at code {drift.found.code} (its own trim at 27 C and 3.3 V, "
             f"{drift.found.frequency / 1e6:.5f} MHz), VDDH {blocks.supply:g} V",
             " temp_c  model_mhz  dev_pct  tail_ua  swing_v  vdd12_v"]
    for point in points:
        lines.append(f"{point.temperature:7g} {point.frequency / 1e6:10.5f} {(point.frequency / drift.found.frequency - 1) * 100:+8.4f}"
                     f" {point.tail * 1e6:8.3f} {point.swing:8.5f} {point.vdd12:8.5f}")
    (folder / "temperature_curve.txt").write_text("\n".join(lines) + "\n")
    _, worst = measure.deviation([(point.temperature, point.frequency) for point in points], drift.found.frequency)
    print(f"curve_drift_pct = {abs(worst[1]):.4f}")

    lines = [f"{blocks.corner}: trim search of caltide.trim on the model's curve at 27 C and 3.3 V, target at each code's own frequency",
             " code  target_mhz  found  runs  result"]
    misses = 0
    for code in range(128):
        found = trim.search(lambda codes: {each: curve[each] for each in codes}, curve[code])
        misses += found.code != code
        lines.append(f"{code:5d} {curve[code] / 1e6:11.6f} {found.code:6d} {len(found.tried):5d}  "
                     f"{'ok' if found.code == code else 'MISSED'}")
    (folder / "trim_search.txt").write_text("\n".join(lines) + "\n")
    print(f"search_misses = {misses}")


def samples(environment, blocks, model, count):
    """The model's drift with the generator of each mismatch sample; ring, dac and regulator stay nominal."""
    header = pathlib.Path(blocks.header).read_text()
    ldo = blocks.ldo()
    vdd12 = trim_vdd12(ldo)
    keys = blocks.ring_keys(vdd12)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        dac = pool.submit(blocks.dac)
        ring, supply_point = blocks.ring_table(keys, blocks.rings(pool, keys))
        dac = dac.result()

    def one(seed):
        folder = blocks.folder / f"sample{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header, seed))
        sampled = Blocks(environment, folder=blocks.folder, header=folder / "header.spice")
        generator = sampled.generator(f"sample{seed}/generator")
        text = parameter_file(blocks.corner, ldo, generator, dac, ring, supply_point, SUPPLY_UP * vdd12)
        path = folder / "caltide.par"
        path.write_text(text)
        return model_drift(model, path, blocks.supply)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        drifts = list(pool.map(one, range(1, count + 1)))
    lines = [f"{blocks.corner}: model drift with the generator of each mismatch sample (seed = sample), ring, dac and ldo nominal",
             " seed  code  freq_mhz  worst_temp_c  drift_pct  " + "  ".join(f"dev_{clock.name_of(t)}c" for t in clock.TEMPERATURES)]
    for seed, drift in enumerate(drifts, 1):
        lines.append(f"{seed:5d} {drift.found.code:5d} {drift.found.frequency / 1e6:9.5f} {drift.worst[0]:13g} "
                     f"{abs(drift.worst[1]):10.4f}  " + "  ".join(f"{value:+9.4f}" for _, value in drift.curve))
    values = [abs(drift.worst[1]) for drift in drifts]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    lines.append(f"drift over {len(values)} samples: mean {mean:.4f}%, sigma {sigma:.4f}%, largest {max(values):.4f}%")
    (blocks.folder / "samples.txt").write_text("\n".join(lines) + "\n")
    print(f"samples = {len(values)}")
    print(f"sample_drift_mean_pct = {mean:.4f}")
    print(f"sample_drift_sigma_pct = {sigma:.4f}")
    print(f"sample_drift_max_pct = {max(values):.4f}")


def swing_offsets(blocks, model, parameters):
    """The model's trimmed curve in 5 C steps with the generator's reference taking V_SW - V_OFF, for each V_OFF."""
    lines = [f"{blocks.corner}: model with I_0 = (V_SW - V_OFF) / R_0, R_0 scaled to keep I_0 at a swing of {NOMINAL_SWING} V, the generator's current per volt of swing from its block run, VDDH {blocks.supply:g} V",
             " v_off_v  code  freq_mhz  drift_pct  tail_27c_ua  tail_125c_ua  " + "  ".join(f"dev_{clock.name_of(t)}c" for t in OFFSET_TEMPERATURES)]
    # the table per volt of swing, so that each V_OFF below is the whole offset
    base = replace_generator(pathlib.Path(parameters).read_text(), blocks.generator("generator_per_swing"), 0.0)
    for offset in SWING_OFFSETS:
        path = blocks.folder / f"caltide_offset_{offset:.3f}.par"
        path.write_text(base + f"swing_offset {offset:.4f}\nreference_scale {NOMINAL_SWING / (NOMINAL_SWING - offset):.6f}\n")
        drift = model_drift(model, path, blocks.supply, OFFSET_TEMPERATURES)
        tails = {point.temperature: point.tail for point in drift.points}
        lines.append(f"{offset:8.3f} {drift.found.code:5d} {drift.found.frequency / 1e6:9.5f} {abs(drift.worst[1]):10.4f} "
                     f"{tails[27.0] * 1e6:12.3f} {tails[125.0] * 1e6:13.3f}  " + "  ".join(f"{value:+9.4f}" for _, value in drift.curve))
        print(f"offset_{offset * 1000:03.0f}mv_code = {drift.found.code}")
        print(f"offset_{offset * 1000:03.0f}mv_drift_pct = {abs(drift.worst[1]):.4f}")
    (blocks.folder / "offsets.txt").write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m caltide.model")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--drift", action="store_true", help="block runs and the model only")
    mode.add_argument("--records", action="store_true", help="write the model's long records")
    mode.add_argument("--generator-samples", type=int, metavar="N", help="model drift over N mismatch samples")
    mode.add_argument("--swing-offsets", action="store_true", help="the model's trimmed curves for a range of V_OFF")
    options = parser.parse_args(arguments)

    # one thread for every ngspice, also in the whole-macro decks of caltide.clock
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    os.environ["OMP_NUM_THREADS"] = "1"
    if options.swing_offsets:
        blocks = Blocks(environment, tails=ESTIMATE_RING_TAILS, temperatures=ESTIMATE_RING_TEMPERATURES)
    else:
        blocks = Blocks(environment)
    model = Model(blocks.folder / "model")

    if options.generator_samples:
        samples(environment, blocks, model, options.generator_samples)
        print(f"cpu_s = {children_cpu():.0f}")
        return

    parameters = blocks.folder / "caltide.par"
    parameters.write_text(blocks.parameters())
    drift = model_drift(model, parameters, blocks.supply)
    block_cpu = children_cpu()
    print_drift(drift)
    print(f"block_cpu_s = {block_cpu:.0f}")
    if options.records:
        records(blocks, model, parameters, drift, blocks.folder)
    elif options.swing_offsets:
        swing_offsets(blocks, model, parameters)
    elif not options.drift:
        compare(environment, blocks, model, parameters, drift)
        print(f"macro_cpu_s = {children_cpu() - block_cpu:.0f}")


if __name__ == "__main__":
    measure.run_bench("model", lambda: main(sys.argv[1:]))
