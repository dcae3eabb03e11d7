"""The swing offset's estimate: each corner's trimmed curve from the model against tt's, for each V_OFF.

Reads the offsets.txt that python3 -m caltide.model --swing-offsets writes at each corner. At V_OFF = 0 the
estimate is held against the whole macro's curves from the clock bench's records, corner against tt as well.
"""

import pathlib
import re
import sys

from . import clock, measure

REFERENCE = "tt"
FIGURE = re.compile(r"\bdev_(m?\d+)c_pct=(-?[\d.]+)")


def read_offsets(path):
    """{V_OFF: (code, {temperature: deviation})} from one corner's offsets.txt."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[1].split()[:1] == ["v_off_v"]:
        raise measure.MeasureError(f"{path}: no table of offsets")
    temperatures = [float(word[4:-1].replace("m", "-")) for word in lines[1].split()[6:]]
    table = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 6 + len(temperatures):
            raise measure.MeasureError(f"{path}: garbled row {line!r}")
        try:
            table[float(words[0])] = (int(words[1]), dict(zip(temperatures, map(float, words[6:]))))
        except ValueError:
            raise measure.MeasureError(f"{path}: garbled row {line!r}") from None
    return table


def macro_curve(path, corner):
    """{temperature: deviation} of the clock bench's line for the corner in a record of signoff sim output."""
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith(f"clock {corner}:"):
            curve = {float(name.replace("m", "-")): float(value) for name, value in FIGURE.findall(line)}
            if sorted(curve) != sorted(clock.TEMPERATURES):
                raise measure.MeasureError(f"{path}: the clock line of {corner} has {len(curve)} temperatures")
            return curve
    raise measure.MeasureError(f"{path}: no clock line of {corner}")


def apart(curve, reference, temperatures):
    """Largest difference of two deviation curves, in per cent of frequency, over the given temperatures."""
    return max(abs(curve[temperature] - reference[temperature]) for temperature in temperatures)


def main(arguments):
    """Arguments: CORNER=OFFSETS_TXT for tt and each other corner, then MACRO=RECORD for each record of clock lines."""
    tables, records = {}, []
    for argument in arguments:
        name, _, path = argument.partition("=")
        if name == "MACRO":
            records.append(path)
        else:
            tables[name] = read_offsets(path)
    if REFERENCE not in tables or len(tables) < 2:
        raise measure.MeasureError(f"the estimate needs {REFERENCE} and another corner, not {sorted(tables)}")
    reference = tables.pop(REFERENCE)
    offsets = sorted(reference)

    print("Curves against tt's: the largest difference over -40 to 125 C, in per cent, each corner at its own code.")
    print(" v_off_v  " + "  ".join(f"{corner:>10}" for corner in tables) + "       worst")
    for offset in offsets:
        gaps = [apart(table[offset][1], reference[offset][1], reference[offset][1]) for table in tables.values()]
        print(f"{offset:8.3f}  " + "  ".join(f"{gap:10.4f}" for gap in gaps) + f"  {max(gaps):10.4f}")
    print(" codes   " + "  ".join(f"{corner:>10}" for corner in ["tt", *tables]))
    for offset in offsets:
        print(f"{offset:8.3f}  " + "  ".join(f"{table[offset][0]:10d}" for table in [reference, *tables.values()]))

    if records:
        print()
        print("At V_OFF = 0 against the whole macro, at the clock bench's temperatures: corner minus tt, in per cent.")
        print(" corner      temp_c   macro  estimate  difference")
        macro_reference = next(macro_curve(path, REFERENCE) for path in records if f"clock {REFERENCE}:" in pathlib.Path(path).read_text())
        worst = 0.0
        for corner, table in tables.items():
            found = [path for path in records if f"clock {corner}:" in pathlib.Path(path).read_text()]
            if not found:
                print(f" {corner:10}  no clock record")
                continue
            macro = macro_curve(found[0], corner)
            for temperature in clock.TEMPERATURES:
                measured = macro[temperature] - macro_reference[temperature]
                estimated = table[0.0][1][temperature] - reference[0.0][1][temperature]
                worst = max(worst, abs(estimated - measured))
                print(f" {corner:10} {temperature:7g} {measured:+7.3f} {estimated:+9.3f} {estimated - measured:+11.3f}")
        print(f"largest difference of the estimate from the macro at V_OFF = 0: {worst:.3f}%")


if __name__ == "__main__":
    measure.run_bench("estimate", lambda: main(sys.argv[1:]))
