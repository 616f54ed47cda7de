#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges."""
import argparse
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
from sweep import bias_parameters  # noqa: E402

WORKERS = 2
KELVIN_27C = 300.15
SHAPER_PPM_PER_K = 2930e-6
SHAPED_TOLERANCE = 0.02
ALPHA_TOP = 0.97
ALPHA_BOTTOM = 0.21
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# crossings of process, passives, temperature and both supplies
TYPICAL = dict(process="tt", res="typ", cap="typ", hbt="typ")
FAST = dict(process="ff", res="bcs", cap="bcs", hbt="bcs")
SLOW = dict(process="ss", res="wcs", cap="wcs", hbt="wcs")
FAST_PASSIVES = dict(process="ss", res="bcs", cap="bcs", hbt="wcs")
SLOW_PASSIVES = dict(process="ff", res="wcs", cap="wcs", hbt="bcs")
CROSSINGS = {
    "fast_hot_low_supply": dict(FAST, temp=85, vdd=2.2, vdd_logic=1.08),
    "slow_cold_high_supply": dict(SLOW, temp=-40, vdd=2.4, vdd_logic=1.32),
    "passives_fast_cold": dict(FAST_PASSIVES, temp=-40, vdd=2.3, vdd_logic=1.2),
    "passives_fast_hot": dict(FAST_PASSIVES, temp=85, vdd=2.3, vdd_logic=1.2),
    "passives_slow_cold": dict(SLOW_PASSIVES, temp=-40, vdd=2.3, vdd_logic=1.2),
    "passives_slow_hot": dict(SLOW_PASSIVES, temp=85, vdd=2.3, vdd_logic=1.2),
    "vdd_low_vcc_high": dict(TYPICAL, temp=27, vdd=2.4, vdd_logic=1.08),
    "vdd_high_vcc_low": dict(TYPICAL, temp=27, vdd=2.2, vdd_logic=1.32),
}


def shaped_law(celsius):
    """I1 factor against 27 C: PTAT times the rsil to rppd ratio."""
    return (celsius + 273.15) / KELVIN_27C * (1 + SHAPER_PPM_PER_K * (celsius - 27))


# Each check is (figure, kind, limit): kind is max, min, above, equal, near or record.
STABILITY_CHECKS = [("mu_stage1_min", "min", 1.1), ("mu_stage2_min", "min", 1.1),
                    ("mu_core_min", "min", 1.1), ("mu_chain_min", "above", 1.0)]
BENCHES = {
    "trim_dac_codes": dict(block="trim_dac", deck="benches/blocks/trim_dac_codes.sp", params={}, checks=[
        ("alpha_backward_steps", "equal", 0), ("alpha_step_min_db", "above", 0.0),
        ("decoder_errors", "equal", 0),
        ("i1_factor_cold", "near", shaped_law(-40)), ("i1_factor_hot", "near", shaped_law(85)),
        ("steer_factor_cold", "near", shaped_law(-40)), ("steer_factor_hot", "near", shaped_law(85)),
        ("alpha_code_00", "record", None), ("alpha_code_31", "record", None),
        ("alpha_error_max_db", "record", None), ("i3_ptat_error_cold_pct", "record", None),
        ("i3_ptat_error_hot_pct", "record", None)]),
    "rf_chain_stability_top": dict(block="rf_chain", deck="benches/blocks/rf_chain_stability.sp",
                                   params=dict(alpha=ALPHA_TOP, en=1), checks=STABILITY_CHECKS),
    "rf_chain_stability_bottom": dict(block="rf_chain", deck="benches/blocks/rf_chain_stability.sp",
                                      params=dict(alpha=ALPHA_BOTTOM, en=1), checks=STABILITY_CHECKS),
    "sweep_ends": dict(block="chain ENR", deck="benches/sweep.sp", params={}, checks=[
        ("enr_150_alpha_0.97_db", "record", None), ("enr_150_alpha_0.21_db", "record", None),
        ("enr_band_min_alpha_0.97_db", "record", None)]),
    "output_core_noise": dict(block="output_core", deck="benches/blocks/output_core_noise.sp", params={},
                              checks=[("tcold_max_k", "max", 580.0), ("thot_150_k", "record", None)]),
    "output_core_sparam": dict(block="output_core", deck="benches/blocks/output_core_sparam.sp", params={},
                               checks=[("s22_on_max_db", "max", -8.0), ("s22_off_max_db", "max", -8.0)]),
}


def sweep_ends_deck(folder):
    """The sweep deck with only the two alpha ends, so a crossing costs two noise runs."""
    text = (ROOT / "benches/sweep.sp").read_text()
    start = text.index("foreach value 0.9900 ")
    line_end = text.index("\n", start)
    text = text[:start] + f"foreach value {ALPHA_TOP:.4f} {ALPHA_BOTTOM:.4f}" + text[line_end:]
    cut = text.index("* stage-1 current at alpha 0.97")
    deck = folder / "sweep_ends.sp"
    deck.write_text(text[:cut] + ".endc\n.end\n")
    return deck


def sweep_figures(folder):
    figures = {}
    for alpha in (ALPHA_TOP, ALPHA_BOTTOM):
        path = folder / f"sweep_alpha_{alpha:.4f}.dat"
        band = measure.band_temperatures(path)
        figures[f"enr_150_alpha_{alpha:.2f}_db"] = measure.enr_db(band[measure.CENTER])
        if alpha == ALPHA_TOP:
            figures[f"enr_band_min_alpha_{alpha:.2f}_db"] = min(measure.enr_db(value) for value in band)
    return figures


def parts(crossing):
    return ",".join(f"{key}={value}" for key, value in CROSSINGS[crossing].items())


def run(crossing, bench, top, keep):
    """Run one bench at one crossing and return its figures, or the reason it gave none."""
    spec = BENCHES[bench]
    folder = top / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(spec["params"], **bias_parameters(CROSSINGS[crossing]["temp"]))
    deck = sweep_ends_deck(folder) if bench == "sweep_ends" else ROOT / spec["deck"]
    log = folder / "run.log"

    # run, unless a finished log may be kept
    if not (keep and log.is_file()):
        log.unlink(missing_ok=True)
        command = [sys.executable, str(ROOT / "scripts/spice_run.py"), str(deck), "--crossing", parts(crossing),
                   "--dir", str(folder)] + [f"--param={key}={value}" for key, value in params.items()]
        print(f"crossings: {crossing} {bench} started", file=sys.stderr, flush=True)
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        print(f"crossings: {crossing} {bench} done ({result.returncode})", file=sys.stderr, flush=True)
        if not log.is_file():
            return {}, result.stderr.strip().splitlines()[-1:] or ["no log"]
    text = log.read_text()

    # collect the printed figures
    bad = [line.strip() for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and measure.NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    if bench == "sweep_ends" and not bad:
        try:
            figures = sweep_figures(folder)
        except measure.MeasureError as error:
            bad.append(str(error))
    return figures, bad


def judge(kind, value, limit):
    if kind == "record":
        return "recorded"
    passed = {"max": lambda: value < limit, "min": lambda: value >= limit, "above": lambda: value > limit,
              "equal": lambda: value == limit,
              "near": lambda: abs(value / limit - 1) <= SHAPED_TOLERANCE}[kind]()
    return "met" if passed else "missed"


def limit_text(kind, limit):
    return {"max": "below {}", "min": "at least {}", "above": "above {}", "equal": "exactly {}",
            "near": f"within {SHAPED_TOLERANCE:.0%} of {{}}", "record": "record only"}[kind].format(
                f"{limit:.4g}" if isinstance(limit, float) else limit)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/crossings", help="run folders go under here")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="run only these crossings")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="run only these benches")
    parser.add_argument("--keep", action="store_true", help="read a run folder's finished log instead of running again")
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.csv"))
    args = parser.parse_args()
    top = Path(args.dir).resolve()

    # run every bench at every crossing, longest benches first
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or list(BENCHES)
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    print(f"crossings: {len(jobs)} runs, {WORKERS} at a time", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {job: pool.submit(run, *job, top, args.keep) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    # judge and write the table
    rows = []
    for crossing in crossings:
        for bench in benches:
            figures, bad = results[(crossing, bench)]
            spec = BENCHES[bench]
            for figure, kind, limit in spec["checks"]:
                if figure in figures and not bad:
                    value = figures[figure]
                    rows.append((crossing, spec["block"], bench, figure, f"{value:.6g}", limit_text(kind, limit),
                                 judge(kind, value, limit), ""))
                else:
                    note = "; ".join(bad[:2]) if bad else "not printed"
                    rows.append((crossing, spec["block"], bench, figure, "", limit_text(kind, limit), "no figure",
                                 note.replace(",", ";")))
    out = Path(args.out)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with out.open("w") as table:
        table.write(f"# written by scripts/crossings.py (make crossings) on {stamp}, schematic, "
                    f"not part of CI\n")
        table.write("crossing,block,bench,figure,value,limit,result,note\n")
        for row in rows:
            table.write(",".join(row) + "\n")

    # summarize
    print(f"{'crossing':24s} {'bench':27s} {'figure':28s} {'value':>11s}  result")
    for crossing, _, bench, figure, value, limit, verdict, note in rows:
        if verdict != "recorded":
            print(f"{crossing:24s} {bench:27s} {figure:28s} {value:>11s}  {verdict} ({limit}){' ' + note if note else ''}")
    counts = {verdict: sum(row[6] == verdict for row in rows) for verdict in ("met", "missed", "no figure", "recorded")}
    print(", ".join(f"{count} {verdict}" for verdict, count in counts.items()))
    print(f"crossings: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
