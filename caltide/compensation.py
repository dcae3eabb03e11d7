"""The uncompensated bench: the clock bench on a generator whose pair outputs are taken out.

Run by signoff as a command bench (make compensation), from the project's root. The pairs' output units, found by
their nets in the drawn generator's extraction (gate on a pair's load diode d[ab]1 to d[ab]3, drain on share_c or
ICOMP), are removed, and every unit of I_0's share (gate on REFGATE, drain on share_c) is scaled by one factor so
that I_COMP at 27 C, at code 64 and a swing of 0.65 V, stays what it was with the pairs. The trim then lands near
the same code, and the drift that remains is what the pairs took out.
"""

import os
import pathlib
import re
import sys

from . import clock, measure, model

SWING = 0.65
STEPS = 4
TOLERANCE = 1e-3
PAIR_GATE = re.compile(r"^d[ab][123]$")
# a pair output unit drains into the sum directly or through its pair's cascode (sb1_c)
SHARED = ("share_c", "ICOMP", "sb1_c", "sb2_c", "sb3_c")


def terminals(line):
    """Drain, gate, source and bulk of a MOS line of a subcircuit, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
        return None
    return words[1:5]


def generator_span(text):
    start = text.index(".subckt caltide_tcgen ")
    return start, text.index(".ends", start)


def without_pairs(text, scale):
    """The netlist's text with the generator's pair outputs removed and its share units scaled by scale."""
    start, end = generator_span(text)
    kept, removed, scaled = [], 0, 0
    for line in text[start:end].split("\n"):
        nets = terminals(line)
        if nets and PAIR_GATE.match(nets[1]) and {nets[0], nets[2]} & set(SHARED):
            removed += 1
            continue
        if nets and nets[1] == "REFGATE" and "share_c" in (nets[0], nets[2]):
            words = [word for word in line.split() if not word.startswith("m=")]
            multiplier = next((float(word[2:]) for word in line.split() if word.startswith("m=")), 1.0)
            line = " ".join(words + [f"m={multiplier * scale:.6g}"])
            scaled += 1
        kept.append(line)
    if removed == 0 or scaled == 0:
        raise measure.MeasureError(f"found {removed} pair output units and {scaled} share units in caltide_tcgen")
    return text[:start] + "\n".join(kept) + text[end:], removed, scaled


def icomp(environment, netlist, folder):
    """I_COMP at 27 C, code 64 and the fixed swing, from the model's generator deck."""
    blocks = model.Blocks(dict(environment, SIGNOFF_NETLIST=str(netlist)), folder=folder)
    control = ["save i(vcomp)", f"option temp={clock.TRIM_TEMPERATURE:g}", f"dc vswing {SWING} {SWING} 0.1",
               "wrdata icomp.txt i(vcomp)"]
    parameters = {"vddh": clock.TRIM_SUPPLY, "vbg": blocks.vbg, "swing": SWING}
    text = blocks.deck("caltide uncompensated: I_COMP at 27 C", "model_generator.cir", parameters, control)
    rows = model.read_sweep(blocks.simulate("icomp", text, "icomp.txt"), 1)
    if len(rows) != 1 or not rows[0][1] > 0:
        raise measure.MeasureError(f"no I_COMP in {folder}/icomp")
    return rows[0][1]


def main(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    target = icomp(environment, netlist, folder / "with_pairs")
    trial, _, _ = without_pairs(text, 1.0)
    (folder / "share_only.spice").write_text(trial)
    share = icomp(environment, folder / "share_only.spice", folder / "share_only")
    # I_COMP's node moves with the sum, and the generator's output units feel it, so the factor is found again
    # from the scaled netlist until I_COMP agrees within TOLERANCE
    scale, check = target / share, share
    for step in range(STEPS):
        final, removed, scaled = without_pairs(text, scale)
        (folder / "cells_without_pairs.spice").write_text(final)
        check = icomp(environment, folder / "cells_without_pairs.spice", folder / f"scaled{step}")
        if abs(check / target - 1) <= TOLERANCE:
            break
        scale *= target / check
    else:
        raise measure.MeasureError(f"I_COMP without the pairs is {check * 1e6:.4f} uA against {target * 1e6:.4f} uA "
                                   f"after {STEPS} steps")
    print(f"pair_units_removed = {removed}")
    print(f"share_units_scaled = {scaled}")
    print(f"share_scale = {scale:.5f}")
    print(f"icomp_27c_ua = {target * 1e6:.4f}")
    print(f"icomp_27c_without_pairs_ua = {check * 1e6:.4f}")
    clock.main([], clock.Bench(environment, netlist=folder / "cells_without_pairs.spice"))


if __name__ == "__main__":
    measure.run_bench("uncompensated", lambda: main(dict(os.environ, OMP_NUM_THREADS="1")))
