"""Generator fit: variants of the generator's schematic, each through its own block run and the model.

At one corner (a command bench, no rows) every block is run once, then for each variant only the generator's block
run is repeated, on the schematic with the variant's edits, and the model trims and runs it over temperature.
With --rank the corners' tables are joined and the variants ranked by their worst drift against its limit.
"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import re
import sys

from . import clock, measure, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "xschem" / "caltide_tcgen.spice"

# the swing offset in divider units of DIVIDER_UNITS, pair 1's tap in ladder units, its output units and the share's
OFFSET_UNITS = (5, 6, 7)
TAPS = (25, 26, 27)
OUTPUTS = (17, 19, 21, 23)
SHARES = (14, 15)

# divider of rppd units from VDD12, its tap at VDD12 - V_OFF; R_0 below it is cut so that the Thevenin resistance
# and R_0 together keep I_0 at the nominal swing
DIVIDER_UNITS = 40
DIVIDER_UNIT = "w=0.5u l=10.7u"
UNIT_SQUARES = 21.4
R0_SQUARES = 214.0

# the drift limits of the specification, typical and at the other corners
LIMITS = {"tt": 1.0}
OTHER_LIMIT = 1.5
# a trimmed frequency further than this from 12 MHz, or a code at the end of the range, rules a variant out
FREQUENCY_MARGIN_PCT = 0.25
CODE_MARGIN = 2


def variants():
    """Every variant of the grid as (name, edits)."""
    for units, tap, outputs, share in itertools.product(OFFSET_UNITS, TAPS, OUTPUTS, SHARES):
        yield (f"off{units}_tap{tap}_out{outputs}_share{share}",
               {"offset_units": units, "tap1": tap, "out1": outputs, "share": share})


def offset_of(edits):
    """V_OFF of a variant at a VDD12 of 1.2 V."""
    return 1.2 * edits.get("offset_units", 0) / DIVIDER_UNITS


def divider(units):
    """R_0 and its divider for a swing offset of units / DIVIDER_UNITS of VDD12."""
    offset = 1.2 * units / DIVIDER_UNITS
    total = R0_SQUARES * (model.NOMINAL_SWING - offset) / model.NOMINAL_SWING
    thevenin = UNIT_SQUARES * units * (DIVIDER_UNITS - units) / DIVIDER_UNITS
    if total - thevenin <= 0:
        raise measure.MeasureError(f"a divider of {units} units leaves no R_0")
    if units == 0:
        return [f"XR0 VDD12 vr0 VSS rppd w=1u l={R0_SQUARES:g}u m=1 b=0"]
    lines = [f"XR0 r0top vr0 VSS rppd w=1u l={total - thevenin:.2f}u m=1 b=0"]
    nodes = ["VDD12"] + [f"offset{unit}" for unit in range(1, units)] + ["r0top"]
    lines += [f"XRDA{unit} {nodes[unit - 1]} {nodes[unit]} VSS rppd {DIVIDER_UNIT} m=1 b=0" for unit in range(1, units + 1)]
    nodes = ["r0top"] + [f"offset{unit}" for unit in range(units, DIVIDER_UNITS - 1)] + ["VSS"]
    lines += [f"XRDB{unit} {nodes[unit - 1]} {nodes[unit]} VSS rppd {DIVIDER_UNIT} m=1 b=0"
              for unit in range(1, DIVIDER_UNITS - units + 1)]
    return lines


def ladder_node(lines, position):
    """Name of the ladder node at a position in units from VSS: the top of segment RL<position>."""
    for line in lines:
        words = line.split()
        if words and words[0] == f"XRL{position}":
            return words[1]
    raise measure.MeasureError(f"no ladder segment XRL{position} in the generator's schematic")


def repeated(lines, prefix, count):
    """The lines of the units named prefix1, prefix2, ..., replaced by count copies of the first."""
    pattern = re.compile(rf"^{re.escape(prefix)}(\d+) ")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if not found:
        raise measure.MeasureError(f"no unit {prefix}1 in the generator's schematic")
    template = lines[found[0]].split(" ", 1)[1]
    copies = [f"{prefix}{unit} {template}" for unit in range(1, count + 1)]
    kept = [line for index, line in enumerate(lines) if index not in found]
    return kept[:found[0]] + copies + kept[found[0]:]


def edited(text, edits):
    """The generator's schematic netlist with a variant's edits."""
    lines = text.splitlines()
    if "tap1" in edits:
        node = ladder_node(lines, edits["tap1"])
        index = next((i for i, line in enumerate(lines) if line.startswith("XMB1 ")), None)
        if index is None:
            raise measure.MeasureError("no XMB1 in the generator's schematic")
        words = lines[index].split()
        words[2] = node
        lines[index] = " ".join(words)
    if "out1" in edits:
        lines = repeated(lines, "XMSB1_", edits["out1"])
    if "share" in edits:
        lines = repeated(lines, "XMSZ", edits["share"])
    if "offset_units" in edits:
        if any(line.startswith(("XRDA", "XRDB")) for line in lines):
            raise measure.MeasureError("the generator's schematic has a divider already")
        index = next((i for i, line in enumerate(lines) if line.startswith("XR0 ")), None)
        if index is None:
            raise measure.MeasureError("no XR0 in the generator's schematic")
        lines[index:index + 1] = divider(edits["offset_units"])
    return "\n".join(lines) + "\n"


def with_generator(netlist, subcircuit):
    """The cells of a run with the generator's subcircuit replaced."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt caltide_tcgen .*?^\.ends\b[^\n]*\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasureError(f"{netlist}: no caltide_tcgen subcircuit")
    body = re.search(r"^\.subckt caltide_tcgen .*?^\.ends\b[^\n]*\n", subcircuit, re.MULTILINE | re.DOTALL)
    if not body:
        raise measure.MeasureError("the variant has no caltide_tcgen subcircuit")
    return text[:match.start()] + body.group(0) + text[match.end():]


def corner(environment, count=None):
    blocks = model.Blocks(environment, tails=model.OFFSET_RING_TAILS)
    base = blocks.parameters()
    (blocks.folder / "caltide.par").write_text(base)
    schematic = SCHEMATIC.read_text()
    chosen = list(variants())[:count] if count else list(variants())

    def one(name, edits):
        folder = blocks.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells.spice"
        cells.write_text(with_generator(blocks.netlist, edited(schematic, edits)))
        own = model.Blocks(dict(environment, SIGNOFF_NETLIST=str(cells)), folder=blocks.folder, header=blocks.header)
        generator = own.generator(f"{name}/generator")
        path = folder / "caltide.par"
        path.write_text(model.replace_generator(base, generator, offset_of(edits)))
        drift = model.model_drift(model.Model(folder / "model"), path, blocks.supply)
        return name, drift

    with concurrent.futures.ThreadPoolExecutor(model.WORKERS) as pool:
        results = list(pool.map(lambda item: one(*item), chosen))

    lines = [f"{blocks.corner}: model drift of each generator variant (schematic), the other blocks as in the bench",
             " variant                      code  freq_mhz  worst_temp_c  drift_pct  " +
             "  ".join(f"dev_{clock.name_of(t)}c" for t in clock.TEMPERATURES)]
    for name, drift in results:
        lines.append(f" {name:27} {drift.found.code:5d} {drift.found.frequency / 1e6:9.5f} {drift.worst[0]:13g} "
                     f"{abs(drift.worst[1]):10.4f}  " + "  ".join(f"{value:+9.4f}" for _, value in drift.curve))
    (blocks.folder / "fit.txt").write_text("\n".join(lines) + "\n")
    print(f"variants = {len(results)}")


def read_table(path):
    """{variant: (code, frequency in MHz, drift in per cent)} from one corner's fit.txt."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3 or lines[1].split()[:1] != ["variant"]:
        raise measure.MeasureError(f"{path}: no table of variants")
    table = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 5 + len(clock.TEMPERATURES):
            raise measure.MeasureError(f"{path}: garbled row {line!r}")
        try:
            table[words[0]] = (int(words[1]), float(words[2]), float(words[4]))
        except ValueError:
            raise measure.MeasureError(f"{path}: garbled row {line!r}") from None
    return lines[0].split(":")[0], table


def rank(paths):
    tables = dict(read_table(path) for path in paths)
    names = sorted(set.intersection(*(set(table) for table in tables.values())))
    if not names:
        raise measure.MeasureError("the corners' tables share no variant")
    rows = []
    for name in names:
        scores, valid = [], True
        for corner_name, table in tables.items():
            code, frequency, drift = table[name]
            scores.append(drift / LIMITS.get(corner_name, OTHER_LIMIT))
            if abs(frequency / (clock.TARGET / 1e6) - 1) * 100 > FREQUENCY_MARGIN_PCT:
                valid = False
            if not CODE_MARGIN <= code <= 127 - CODE_MARGIN:
                valid = False
        rows.append((not valid, max(scores), name))
    rows.sort()
    corners = list(tables)
    print(f"Variants ranked by the largest of drift / limit over {', '.join(corners)} (limit 1.0% at tt, "
          f"{OTHER_LIMIT}% elsewhere). A variant is ruled out when a corner trims more than {FREQUENCY_MARGIN_PCT}% "
          f"from 12 MHz or at a code within {CODE_MARGIN} of the range's ends.")
    print(" variant                      score  " + "  ".join(f"{name:>18}" for name in corners) + "  ruled_out")
    for out, score, name in rows:
        cells = [f"{tables[c][name][0]:4d} {tables[c][name][2]:6.3f}%" for c in corners]
        print(f" {name:27} {score:6.3f}  " + "  ".join(f"{cell:>18}" for cell in cells) + f"  {'yes' if out else 'no'}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m caltide.fit")
    parser.add_argument("--rank", nargs="+", metavar="FIT_TXT", help="rank the variants of the corners' fit.txt")
    parser.add_argument("--count", type=int, help="only the first COUNT variants")
    options = parser.parse_args(arguments)
    if options.rank:
        rank(options.rank)
        return
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    os.environ["OMP_NUM_THREADS"] = "1"
    corner(environment, options.count)


if __name__ == "__main__":
    measure.run_bench("fit", lambda: main(sys.argv[1:]))
