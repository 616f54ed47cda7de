#!/usr/bin/env python3
"""Datasheet plots: ENR against alpha and stage-1 current, ENR against code and frequency, and |S22|."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def sweep(output):
    """ENR at 150 GHz against alpha and against stage-1 current from doc/sweep.csv."""
    curves = {}
    with (ROOT / "doc" / "sweep.csv").open() as table:
        for row in csv.DictReader(line for line in table if not line.startswith("#")):
            if row["sweep"] == "alpha" and float(row["alpha"]) < 0.01:
                continue
            x = float(row["alpha"]) if row["sweep"] == "alpha" else float(row["stage1_ma"])
            curves.setdefault((row["sweep"], row["corner"]), []).append((x, float(row["enr_150_db"])))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90, sharey=True)
    for (kind, corner), points in curves.items():
        axes = left if kind == "alpha" else right
        axes.semilogx(*zip(*sorted(points)), marker=".", label=corner)
    left.set_xticks([0.15, 0.21, 0.3, 0.5, 0.7, 0.97])
    left.set_xticklabels(["0.15", "0.21", "0.3", "0.5", "0.7", "0.97"])
    left.set_xlabel("alpha (I1 nominal)")
    left.set_ylabel("ENR at 150 GHz (dB)")
    right.set_xticks([2, 3, 5, 8, 12])
    right.set_xticklabels(["2", "3", "5", "8", "12"])
    right.set_xlabel("stage-1 current (mA), alpha 0.97")
    for axes in (left, right):
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.axhline(measure.ENR_TARGET_DB, color="grey", linewidth=0.8)
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle("sweep bench, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def finish(figure, axes, xlabel, ylabel, title, output):
    """Label, title and write a plot of one set of axes."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def trim(output, folders, title="trim bench, schematic"):
    """ENR at 150 GHz against code, one curve for each CORNER=FOLDER of trim bench data."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for item in folders:
        corner, folder = item.split("=", 1)
        enr = []
        for code in measure.CODES:
            temperature = measure.center_temperature(Path(folder) / f"trim_hot_{code:02d}.dat")
            enr.append(measure.enr_db(temperature))
        axes.plot(list(measure.CODES), enr, marker=".", label=corner)
    axes.axhspan(17.5, 18.5, color="grey", alpha=0.2)
    finish(figure, axes, "CODE", "ENR at 150 GHz (dB)", title, output)


def band(output, folders, title):
    """ENR against frequency at the trimmed code, one curve for each CORNER=FOLDER of trim bench data."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for item in folders:
        corner, folder = item.split("=", 1)
        code = int(measure.family(Path(folder), "trim_band_hot_*.dat")[0].stem.rsplit("_", 1)[1])
        path = measure.band_file(Path(folder), "hot", code)
        enr = [measure.enr_db(temperature) for temperature in measure.band_temperatures(path)]
        axes.plot([frequency / 1e9 for frequency in measure.BAND_HZ], enr, label=f"{corner}, code {code}")
    axes.axhline(15, color="grey", linewidth=0.8)
    axes.axhspan(17.5, 18.5, color="grey", alpha=0.2)
    finish(figure, axes, "frequency (GHz)", "ENR (dB)", title, output)


def s22(output, folders, title):
    """Highest |S22| over the 32 codes in both states, for each CORNER=FOLDER of sparam bench data."""
    figure, (on, off) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90, sharey=True)
    for item in folders:
        corner, folder = item.split("=", 1)
        for axes, state in ((on, "on"), (off, "off")):
            highest = None
            for path in measure.code_files(Path(folder), f"s22_{state}"):
                columns = measure.read_table(path, ["frequency", "s22_re", "s22_im"])
                magnitude = [measure.magnitude_db(real, imaginary)
                             for real, imaginary in zip(columns["s22_re"], columns["s22_im"])]
                highest = magnitude if highest is None else [max(pair) for pair in zip(highest, magnitude)]
            axes.plot([frequency / 1e9 for frequency in columns["frequency"]], highest, label=corner)
    for axes, state in ((on, "on"), (off, "off")):
        axes.axhline(-8, color="grey", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(f"{state} state (EN {int(state == 'on')}), highest over the codes", fontsize=9)
        axes.grid(True, alpha=0.3)
    on.set_ylabel("|S22| (dB)")
    on.legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["sweep", "trim", "band", "s22"])
    parser.add_argument("output")
    parser.add_argument("folders", nargs="*", help="for the others: CORNER=FOLDER of a trim or sparam bench run")
    parser.add_argument("--title", help="title naming the bench, the view and the run")
    args = parser.parse_intermixed_args()
    if args.plot == "sweep":
        sweep(args.output)
    elif not args.folders:
        sys.exit(f"plots: {args.plot} needs at least one CORNER=FOLDER")
    elif args.plot == "trim":
        trim(args.output, args.folders, *([args.title] if args.title else []))
    elif args.plot == "band":
        band(args.output, args.folders, args.title or "trim bench")
    else:
        s22(args.output, args.folders, args.title or "sparam bench")
    print(f"plots: wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
