#!/usr/bin/env python3
# Trim by the hot-to-cold ratio on transistors
import csv
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spice_run  # noqa: E402

CONFIG = "signoff/spotnoise.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
WORKERS = 3
COMMAND = "make ratio-trim"
ENR_WINDOW_DB = (17.5, 18.5)
# signoff sim sums a bench up as "name=value" pairs with commas between them
MODEL_FIGURE = re.compile(r"\bt_cold_model_k\s*=\s*([^\s,]+)")

# cold noise at 150 GHz at every code
CONTROL = """.control
set wr_singlescale
set wr_vecnames
foreach cc 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$cc
  alterparam en=0
  reset
  noise v(rfout) vvcc lin 1 150e9 150e9
  setplot noise1
  wrdata ratio_cold_{$cc}.dat onoise_spectrum
  setplot const
  destroy all
end
.endc
"""


# Arithmetic

def ratio_target(t_cold_model_k, enr_db=measure.ENR_TARGET_DB):
    """Hot-to-cold ratio that the search must reach, from the typical model's T_cold."""
    if not t_cold_model_k > 0:
        raise measure.MeasureError(f"T_cold of {t_cold_model_k} K gives no ratio target")
    return 1 + 10 ** (enr_db / 10) * measure.T_REFERENCE / t_cold_model_k


def ratio_search(ratios, target):
    """First code whose ratio meets the target, as the trim search steps: (code, over_range, not_found)."""
    if len(ratios) != len(measure.CODES):
        raise measure.MeasureError(f"{len(ratios)} ratios, not one a code")
    return measure.trim_search(ratios, target)


def model_t_cold(output):
    """T_cold at the model's trimmed code, from signoff sim's summary of the model bench."""
    found = MODEL_FIGURE.findall(output)
    if len(found) != 1:
        raise measure.MeasureError(f"the model bench printed t_cold_model_k {len(found)} times, not once")
    value = measure.parse_number(found[0])
    if not value > 0:
        raise measure.MeasureError(f"the model bench printed t_cold_model_k = {found[0]}")
    return value


def die_temperature(deck):
    found = re.findall(r"^\.temp\s+(\S+)\s*$", deck, flags=re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the trim deck has {len(found)} .temp lines, not one")
    return measure.parse_number(found[0])


def cold_deck(netlist):
    """The trim run's deck with its .control replaced by the cold sweep."""
    return spice_run.with_control(netlist, CONTROL)


def corner_row(corner, trim_folder, cold_folder, t_cold_model_k):
    """Ratio trim and absolute trim of one corner from its hot and cold files."""
    t_hot = [measure.center_temperature(path) for path in measure.code_files(trim_folder, "trim_hot")]
    t_cold = [measure.center_temperature(path) for path in measure.code_files(cold_folder, "ratio_cold")]
    if min(t_cold) <= 0:
        raise measure.MeasureError(f"{corner}: a cold noise temperature of zero")
    enr = [measure.enr_db(temperature) for temperature in t_hot]
    target = ratio_target(t_cold_model_k)
    code, over_range, not_found = ratio_search([hot / cold for hot, cold in zip(t_hot, t_cold)], target)
    absolute, _, absolute_not_found = measure.trim_search(enr)
    low, high = ENR_WINDOW_DB
    return {"corner": corner, "t_cold_model_k": t_cold_model_k, "target": target,
            "ratio_code": code, "over_range": over_range, "not_found": not_found,
            "t_cold_k": t_cold[code], "enr_ratio_db": enr[code],
            "absolute_code": absolute, "absolute_not_found": absolute_not_found, "enr_absolute_db": enr[absolute],
            "in_window": int(low <= enr[code] <= high)}


# Runs

def run(command, log):
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(result.stdout)
    return result.stdout


def run_model(folder, temp_c):
    # the model bench exits non-zero where a row misses, so it is judged by its figure
    print(f"ratio_trim: typical model at {temp_c:g} C", flush=True)
    out = folder / f"model_{temp_c:g}"
    output = run(["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0",
                  "--at", f"temp={temp_c:g}", "--out", str(out)], folder / f"model_{temp_c:g}.log")
    try:
        return model_t_cold(output)
    except measure.MeasureError as error:
        sys.exit(f"ratio_trim: model at {temp_c:g} C: {error} (log in {folder / f'model_{temp_c:g}.log'})")


def run_corner(folder, corner):
    # run the configured trim bench, which holds the extracted core, then the cold sweep beside it
    print(f"ratio_trim: {corner}: trim bench", flush=True)
    try:
        trim_folder = spice_run.trim_run(corner, folder / f"trim_{corner}", folder / f"trim_{corner}.log")
    except RuntimeError as error:
        sys.exit(f"ratio_trim: {corner}: {error}")

    print(f"ratio_trim: {corner}: cold noise at every code", flush=True)
    cold = folder / f"cold_{corner}"
    for old in cold.glob("ratio_cold_*.dat"):
        old.unlink()
    netlist = (trim_folder / "run.sp").read_text()
    try:
        spice_run.run_beside(trim_folder, cold, "cold.sp", cold_deck(netlist))
    except RuntimeError as error:
        sys.exit(f"ratio_trim: {corner}: cold sweep: {error}")
    return trim_folder, cold, die_temperature(netlist)


def main():
    args, folder = spice_run.beside_args("Ratio trim at every corner with the typical model's target.", "ratio_trim")

    # run the corners, then the model at each die temperature that they need
    with ThreadPoolExecutor(WORKERS) as pool:
        corners = dict(zip(CORNERS, pool.map(lambda corner: run_corner(folder, corner), CORNERS)))
        temps = sorted({temp for _, _, temp in corners.values()})
        models = dict(zip(temps, pool.map(lambda temp: run_model(folder, temp), temps)))

    rows = []
    try:
        for corner, (trim_folder, cold, temp_c) in corners.items():
            row = corner_row(corner, trim_folder, cold, models[temp_c])
            row["temp_c"] = temp_c
            rows.append(row)
            flag = " (not found)" if row["not_found"] else " (over range)" if row["over_range"] else ""
            print(f"ratio_trim: {corner}: target {row['target']:.3f} from the model's {row['t_cold_model_k']:.1f} K, "
                  f"code {row['ratio_code']}{flag}, {row['enr_ratio_db']:.3f} dB; absolute trim code "
                  f"{row['absolute_code']}, {row['enr_absolute_db']:.3f} dB", flush=True)
    except measure.MeasureError as error:
        sys.exit(f"ratio_trim: {error}")

    # write the table
    output = ROOT / args.output
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    fields = ["corner", "temp_c", "t_cold_model_k", "target", "ratio_code", "over_range", "not_found", "t_cold_k",
              "enr_ratio_db", "absolute_code", "absolute_not_found", "enr_absolute_db", "in_window"]
    with output.open("w", newline="") as table:
        table.write(f"# generated by `{COMMAND}` (scripts/ratio_trim.py) on {stamp} at commit {spice_run.commit()}, do not edit\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{row[name]:.3f}" if isinstance(row[name], float) else row[name] for name in fields])
    print(f"ratio_trim: wrote {output.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
