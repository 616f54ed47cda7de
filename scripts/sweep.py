#!/usr/bin/env python3
"""Sweep ENR at 150 GHz against stage current and fit the trim code law."""
import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "slow_hot", "fast_cold"]
CODES = 32


def run(corner, folder):
    """Run the sweep deck at one corner; return rows of (iref, stage current, ENR150, band min)."""
    print(f"sweep: {corner}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(ROOT / "scripts/spice_run.py"), str(ROOT / "benches/sweep.sp"),
                    "--corner", corner, "--dir", str(folder)], check=True, stdout=subprocess.DEVNULL)
    rows = []
    for path in sorted(folder.glob("sweep_*.dat")):
        columns = measure.read_table(path, ["frequency", "onoise_spectrum", "iref_a", "istage_a"])
        temperatures = [measure.noise_temperature(value) for value in columns["onoise_spectrum"]]
        enr = [measure.enr_db(value) for value in temperatures]
        center = min(range(len(enr)), key=lambda index: abs(columns["frequency"][index] - measure.CENTER_HZ))
        rows.append((columns["iref_a"][0], columns["istage_a"][0], enr[center], min(enr)))
    if len(rows) < 10:
        sys.exit(f"sweep: only {len(rows)} points at {corner}")
    return sorted(rows)


def interpolate(rows, current):
    """ENR150 at a reference current, linear in log current."""
    points = [(math.log(row[0]), row[2]) for row in rows]
    x = math.log(current)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{current:.3g} A is outside the sweep")


def fit(curves, low, high):
    """Reference currents for each code, with equal worst-corner steps from low to high."""
    ceiling = min(rows[-1][0] for rows in curves.values())

    def walk(step):
        currents = [low]
        for _ in range(CODES - 1):
            previous = currents[-1]
            start = [interpolate(rows, previous) for rows in curves.values()]
            lower, upper = previous, ceiling
            for _ in range(60):
                middle = math.sqrt(lower * upper)
                worst = max(interpolate(rows, middle) - base for rows, base in zip(curves.values(), start))
                lower, upper = (middle, upper) if worst < step else (lower, middle)
            currents.append(lower)
        return currents

    small, large = 0.05, 2.0
    for _ in range(60):
        step = (small + large) / 2
        small, large = (step, large) if walk(step)[-1] < high else (small, step)
    return walk(small)


def slope(rows, low, high):
    """ENR150 slope in dB per decade of stage current between two reference currents."""
    ratio = [row[1] for row in rows if row[0] >= high][0] / [row[1] for row in rows if row[0] >= low][0]
    return (interpolate(rows, high) - interpolate(rows, low)) / math.log10(ratio)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/sweep", help="run folders go under here")
    parser.add_argument("--low", type=float, default=250e-6, help="reference current at code 0")
    parser.add_argument("--high", type=float, default=1500e-6, help="reference current at code 31")
    args = parser.parse_args()

    # sweep each corner
    curves = {corner: run(corner, Path(args.dir) / corner) for corner in CORNERS}
    table = ROOT / "doc" / "sweep.csv"
    with table.open("w") as out:
        out.write("# written by scripts/sweep.py from benches/sweep.sp (schematic)\n")
        out.write("corner,iref_ua,stage_ma,enr_150_db,enr_band_min_db\n")
        for corner, rows in curves.items():
            for iref, stage, enr, band in rows:
                out.write(f"{corner},{iref * 1e6:.1f},{stage * 1e3:.4f},{enr:.3f},{band:.3f}\n")

    # report slopes
    for corner, rows in curves.items():
        print(f"{corner:10s} ENR150 {interpolate(rows, args.low):6.2f} dB at code-0 current, "
              f"{interpolate(rows, args.high):6.2f} dB at code-31 current, slope "
              f"{slope(rows, args.low, 2 * args.low):5.1f} / {slope(rows, 2 * args.low, 4 * args.low):5.1f} / "
              f"{slope(rows, 4 * args.low, args.high):5.1f} dB per decade (low, middle, high)")

    # fit the law
    currents = fit(curves, args.low, args.high)
    law = ROOT / "circuit" / "trim_law.csv"
    with law.open("w") as out:
        out.write("code,i_ua\n")
        for code, current in enumerate(currents):
            out.write(f"{code},{current * 1e6:.2f}\n")
    print("code  iref_ua  " + "  ".join(f"{corner:>9s}" for corner in CORNERS))
    for code, current in enumerate(currents):
        print(f"{code:4d}  {current * 1e6:7.1f}  " + "  ".join(f"{interpolate(rows, current):9.2f}" for rows in curves.values()))
    print(f"sweep: wrote {table.relative_to(ROOT)} and {law.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
