#!/usr/bin/env python3
# ENR against die temperature
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spice_run  # noqa: E402

CONFIG = "signoff/spotnoise.toml"
PROCESSES = {"tt": "tt", "slow": "slow_hot", "fast": "fast_cold"}
TRIM_TEMP_C = 27
TEMPS_C = [-40, 0, 27, 55, 85]
COMMAND = "make temperature"

# one hot point at 150 GHz at the code in force
CONTROL = """.control
set wr_singlescale
set wr_vecnames
alterparam code={code}
alterparam en=1
reset
noise v(rfout) vvcc lin 1 150e9 150e9
setplot noise1
wrdata {data} onoise_spectrum
.endc
"""


def enr_150(path):
    temperature = measure.center_temperature(path)
    with measure.blame(path):
        return measure.enr_db(temperature)


def trimmed_code(folder):
    """Code trimmed by the trim bench's own rule, from its trim_hot_CC.dat files."""
    enr = [enr_150(path) for path in measure.code_files(folder, "trim_hot")]
    code, _, not_found = measure.trim_search(enr)
    return code, bool(not_found), enr[code]


def temperature_deck(netlist, temp_c, code, data):
    """The trim run's deck with its .temp and .control replaced."""
    if not re.search(r"^\.temp\s", netlist, flags=re.M):
        raise measure.MeasureError("the trim deck has no .temp line")
    if not re.search(r"^\.control\b.*?^\.endc\b", netlist, flags=re.M | re.S):
        raise measure.MeasureError("the trim deck has no .control section")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp_c}", netlist, flags=re.M)
    control = CONTROL.format(code=code, data=data)
    return re.sub(r"^\.control\b.*?^\.endc\b[^\n]*\n", lambda _: control, text, flags=re.M | re.S)


def run_trim(name, corner, folder):
    # run the configured trim bench at 27 C, which holds the extracted core
    out = folder / f"{name}_trim"
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", "0",
               "--at", f"temp={TRIM_TEMP_C}", "--out", str(out)]
    print(f"temperature: {name}: trim bench at {corner} process, {TRIM_TEMP_C} C", flush=True)
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}_trim.log").write_text(result.stdout)

    # the bench exits non-zero for a missed row, so judge it by its data
    decks = sorted(out.glob("spec/trim/*/run.sp"))
    if len(decks) != 1:
        sys.exit(f"temperature: {name}: expected one trim run under {out}, found {len(decks)} "
                 f"(log in {folder / f'{name}_trim.log'})")
    return decks[0].parent


def run_point(name, trim_folder, temp_c, code, folder):
    # write the deck and run ngspice beside the trim run's cells
    point = folder / f"{name}_{temp_c}"
    point.mkdir(parents=True, exist_ok=True)
    spice_run.spiceinit(point)
    (point / "cells.spice").write_text((trim_folder / "cells.spice").read_text())
    data = "temperature.dat"
    (point / data).unlink(missing_ok=True)
    deck = temperature_deck((trim_folder / "run.sp").read_text(), temp_c, code, data)
    (point / "temperature.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(point))
    result = subprocess.run(["ngspice", "-b", "temperature.sp"], cwd=point, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (point / "run.log").write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if result.returncode or bad:
        sys.exit(f"temperature: {name} at {temp_c} C: ngspice failed ({result.returncode}): {bad[:3]}")
    return enr_150(point / data)


def main():
    parser = argparse.ArgumentParser(description="ENR at 150 GHz against temperature at the code trimmed at 27 C.")
    parser.add_argument("--dir", default="build/temperature", help="run folder")
    parser.add_argument("--output", default="doc/temperature.csv")
    args = parser.parse_args()
    folder = (ROOT / args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rows = []
    try:
        for name, corner in PROCESSES.items():
            # find the code trimmed at 27 C
            trim_folder = run_trim(name, corner, folder)
            code, not_found, trim_enr = trimmed_code(trim_folder)
            found = "not found, top code" if not_found else "trimmed"
            print(f"temperature: {name}: code {code} ({found}), {trim_enr:.3f} dB at 27 C", flush=True)

            # take ENR at that code at each temperature
            for temp_c in TEMPS_C:
                enr = run_point(name, trim_folder, temp_c, code, folder)
                print(f"temperature: {name}: {temp_c:4d} C  {enr:.3f} dB", flush=True)
                if temp_c == TRIM_TEMP_C and abs(enr - trim_enr) > measure.SAME_POINT_DB:
                    sys.exit(f"temperature: {name}: {enr:.3f} dB at 27 C against {trim_enr:.3f} dB "
                             "in the trim bench at the same code")
                rows.append([name, corner, code, int(not_found), temp_c, f"{enr:.3f}"])
    except measure.MeasureError as error:
        sys.exit(f"temperature: {error}")

    # write the table
    output = ROOT / args.output
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    with output.open("w", newline="") as table:
        table.write(f"# generated by `{COMMAND}` (scripts/temperature.py) on {stamp}, do not edit\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["process", "corner", "code", "not_found", "temp_c", "enr_150_db"])
        writer.writerows(rows)
    print(f"temperature: wrote {output.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
