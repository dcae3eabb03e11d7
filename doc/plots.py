"""Writes the datasheet's plots from the records in runs/ (make plots)."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = pathlib.Path("runs")
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


def clock_points():
    """Every point of runs/clock_corners.txt as {corner: [(code, temp, vddh, mhz)]}, and each corner's trim code."""
    points, codes, corner = {}, {}, None
    for line in (RUNS / "clock_corners.txt").read_text().splitlines():
        if found := re.match(r"clock (\w+): trim_code=(\d+)", line):
            codes[found[1]] = int(found[2])
        elif found := re.search(r"/clock/(\w+)$", line.strip()):
            corner = found[1]
            points[corner] = []
        elif corner and (found := re.match(r"\s*(\d+)\s+(-?[\d.]+)\s+([\d.]+)\s+([\d.]+)\s", line)):
            code, temperature, supply, mhz = found.groups()
            points[corner].append((int(code), float(temperature), float(supply), float(mhz)))
    missing = [name for name in CORNERS if name not in points or name not in codes]
    if missing:
        sys.exit(f"runs/clock_corners.txt has no points or trim code for {', '.join(missing)}")
    return points, codes


def model_curves():
    curves, corner = {}, None
    for line in (RUNS / "model_trim_curve.txt").read_text().splitlines():
        if found := re.match(r"(\w+): model at 27 C", line):
            corner = found[1]
            curves[corner] = []
        elif corner and (found := re.match(r"\s*(\d+)\s+([\d.]+)", line)):
            curves[corner].append((int(found[1]), float(found[2])))
    return curves


def drift(points, codes, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        trimmed = {temperature: mhz for code, temperature, supply, mhz in points[corner]
                   if code == codes[corner] and (temperature != 27 or supply == 3.3)}
        reference = trimmed[27.0]
        temperatures = sorted(trimmed)
        axes.plot(temperatures, [100 * (trimmed[t] / reference - 1) for t in temperatures], "o-",
                  color=COLOURS[corner], label=f"{corner}, code {codes[corner]}")
    axes.axhspan(-1.0, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f against 27 C (%)")
    axes.set_title("Trimmed frequency against temperature")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def trim(points, curves, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        measured = sorted((code, mhz) for code, temperature, supply, mhz in points[corner]
                          if temperature == 27 and supply == 3.3)
        axes.plot(*zip(*measured), "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    axes.axhline(12.0, color="0.5", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("f at 27 C, 3.3 V (MHz)")
    axes.set_title("Frequency against trim code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def startup(path):
    rows = [[float(word) for word in line.split()] for line in (RUNS / "startup_tt.txt").read_text().splitlines()
            if re.match(r"[-+\d.]+(e[-+]\d+)?\s", line)]
    if not rows:
        sys.exit("runs/startup_tt.txt holds no waveform")
    time, clk, vdd12, vddh = zip(*rows)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot([t * 1e6 for t in time], vddh, color="0.5", label="VDDH")
    axes.plot([t * 1e6 for t in time], vdd12, color="tab:blue", label="VDD12")
    axes.plot([t * 1e6 for t in time], clk, color="black", linewidth=0.5, label="CLK")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Power-up at tt, 5 us VDDH ramp")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    points, codes = clock_points()
    drift(points, codes, "doc/drift.png")
    trim(points, model_curves(), "doc/trim.png")
    startup("doc/startup.png")


if __name__ == "__main__":
    main()
