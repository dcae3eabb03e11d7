"""Frequency and duty cycle of every point that a clock bench ran, from its run folders, failed points included."""

import pathlib
import re
import sys

from . import clock, measure

POINT = re.compile(r"code(\d+)_(-?[\d.]+)C_([\d.]+)V")


def main(folders):
    for folder in map(pathlib.Path, folders):
        print(f"{folder}")
        print(f"{'code':>5} {'temp_c':>7} {'vddh_v':>6} {'freq_mhz':>10} {'duty_pct':>8}  note")
        points = sorted((int(code), float(temperature), float(supply), path)
                        for path in folder.iterdir() if (match := POINT.fullmatch(path.name))
                        for code, temperature, supply in [match.groups()])
        if not points:
            raise measure.MeasureError(f"{folder} holds no point folders")
        for code, temperature, supply, path in points:
            log = (path / "ngspice.log").read_text(errors="replace") if (path / "ngspice.log").exists() else ""
            note = "ngspice stopped: " + measure.FAILED.search(log)[0].strip() if measure.FAILED.search(log) else ""
            try:
                found = measure.clock_of_file(path / "clock.txt", clock.stop_of_deck(path / "clock.sp"), clock.SETTLE,
                                              columns=3)
                print(f"{code:>5} {temperature:>7g} {supply:>6g} {found.frequency / 1e6:>10.5f} {found.duty * 100:>8.3f}  {note}")
            except (OSError, measure.MeasureError) as error:
                print(f"{code:>5} {temperature:>7g} {supply:>6g} {'':>10} {'':>8}  {note or error}")


if __name__ == "__main__":
    measure.run_bench("summary", lambda: main(sys.argv[1:]))
