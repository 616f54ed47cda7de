#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges."""
import argparse
import datetime
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import gen_trim_dac  # noqa: E402
import spice_run  # noqa: E402
from sweep import bias_parameters  # noqa: E402

WORKERS = 3
KELVIN_27C = 300.15
SHAPER_PPM_PER_K = 2930e-6
SHAPED_TOLERANCE = 0.02
LAW = ROOT / "circuit/trim_law.csv"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LAYOUT_SCRIPT = ROOT / "layout/output_core.py"
LAYOUT = ROOT / "build/layout/output_core.gds"
EXTRACTED = ROOT / "build/extracted/output_core.spice"
SCHEMATIC = "circuit/output_core.sp"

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


def law_ends():
    """alpha at code 0 and at code 31 of the committed code law."""
    alphas = gen_trim_dac.read_law(LAW)
    return alphas[0], alphas[-1]


ALPHA_BOTTOM, ALPHA_TOP = law_ends()


def ptat_law(celsius):
    """I3 and IS + ID factor against 27 C."""
    return (celsius + 273.15) / KELVIN_27C


def shaped_law(celsius):
    """I1 factor against 27 C: PTAT times the rsil to rppd ratio."""
    return ptat_law(celsius) * (1 + SHAPER_PPM_PER_K * (celsius - 27))


# Each check is (figure, kind, limit): kind is max, min, above, equal, near or record. A bench with
# core=True holds output_core, which runs extracted unless --schematic is given. The benches are
# listed longest first, so the pool starts the DAC's codes runs (about 4 minutes each) before the rest.
STABILITY_CHECKS = [("mu_stage1_min", "min", 1.1), ("mu_stage2_min", "min", 1.1),
                    ("mu_core_min", "min", 1.1), ("mu_chain_min", "above", 1.0)]
BENCHES = {
    "trim_dac_codes": dict(block="trim_dac", deck="benches/blocks/trim_dac_codes.sp", params={}, core=False,
                           checks=[
        ("alpha_backward_steps", "equal", 0), ("alpha_step_min_db", "above", 0.0),
        ("decoder_errors", "equal", 0),
        ("i1_factor_cold", "near", shaped_law(-40)), ("i1_factor_hot", "near", shaped_law(85)),
        ("steer_factor_cold", "near", ptat_law(-40)), ("steer_factor_hot", "near", ptat_law(85)),
        ("steer_to_i3_error_cold_pct", "record", None), ("steer_to_i3_error_hot_pct", "record", None),
        ("alpha_code_00", "record", None), ("alpha_code_31", "record", None),
        ("alpha_error_max_db", "record", None), ("i3_ptat_error_cold_pct", "record", None),
        ("i3_ptat_error_hot_pct", "record", None)]),
    "rf_chain_stability_top": dict(block="rf_chain", deck="benches/blocks/rf_chain_stability.sp",
                                   params=dict(alpha=ALPHA_TOP, en=1), core=True, checks=STABILITY_CHECKS),
    "rf_chain_stability_bottom": dict(block="rf_chain", deck="benches/blocks/rf_chain_stability.sp",
                                      params=dict(alpha=ALPHA_BOTTOM, en=1), core=True, checks=STABILITY_CHECKS),
    "output_core_noise": dict(block="output_core", deck="benches/blocks/output_core_noise.sp", params={},
                              core=True, checks=[("tcold_max_k", "max", 580.0), ("thot_150_k", "record", None)]),
    "output_core_sparam": dict(block="output_core", deck="benches/blocks/output_core_sparam.sp", params={},
                               core=True, checks=[("s22_on_max_db", "max", -8.0), ("s22_off_max_db", "max", -8.0)]),
    "sweep_ends": dict(block="chain ENR", deck="benches/sweep.sp", params={}, core=True, checks=[
        ("enr_150_alpha_top_db", "record", None), ("enr_150_alpha_bottom_db", "record", None),
        ("enr_band_min_alpha_top_db", "record", None)]),
}


def sweep_ends_deck(folder):
    """The sweep deck with only the two alpha ends, so a crossing costs two noise runs."""
    text = (ROOT / "benches/sweep.sp").read_text()
    start = text.find("foreach value ")
    cut = text.find("* stage-1 current at alpha 0.97")
    if start < 0 or cut < start:
        sys.exit("crossings: benches/sweep.sp no longer has the alpha loop and stage-1 section that sweep_ends cuts")
    line_end = text.index("\n", start)
    text = text[:start] + f"foreach value {ALPHA_TOP:.4f} {ALPHA_BOTTOM:.4f}" + text[line_end:cut]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep_ends.sp"
    deck.write_text(text + ".endc\n.end\n")
    return deck


def sweep_figures(folder):
    figures = {}
    for end, alpha in (("top", ALPHA_TOP), ("bottom", ALPHA_BOTTOM)):
        path = folder / f"sweep_alpha_{alpha:.4f}.dat"
        band = measure.band_temperatures(path)
        figures[f"enr_150_alpha_{end}_db"] = measure.enr_db(band[measure.CENTER])
        if end == "top":
            figures[f"enr_band_min_alpha_{end}_db"] = min(measure.enr_db(value) for value in band)
    return figures


def check_netlist():
    """Stop unless the extracted output_core is there and newer than its layout."""
    if not LAYOUT.is_file():
        sys.exit(f"crossings: no layout at {LAYOUT.relative_to(ROOT)}: run make layout")
    if not EXTRACTED.is_file():
        sys.exit(f"crossings: no extracted output_core at {EXTRACTED.relative_to(ROOT)}: "
                 "run signoff extract signoff/output_core.toml")
    if LAYOUT_SCRIPT.stat().st_mtime > LAYOUT.stat().st_mtime:
        sys.exit("crossings: the layout script is newer than its GDS: run make layout")
    if LAYOUT.stat().st_mtime > EXTRACTED.stat().st_mtime:
        sys.exit("crossings: the extracted output_core is older than its layout: "
                 "run signoff extract signoff/output_core.toml")


def parts(crossing):
    return ",".join(f"{key}={value}" for key, value in CROSSINGS[crossing].items())


def core_of(bench, schematic):
    if not BENCHES[bench]["core"]:
        return "not in bench"
    return "schematic" if schematic else "extracted"


class Progress:
    """Counts finished runs and prints one line a run."""

    def __init__(self, total):
        self.total = total
        self.finished = 0
        self.kept = 0
        self.lock = threading.Lock()

    def say(self, text):
        print(f"crossings: {text}", file=sys.stderr, flush=True)

    def done(self, crossing, bench, seconds, problems, kept=False):
        with self.lock:
            self.finished += 1
            self.kept += kept
            state = "failed" if problems else "kept" if kept else "done"
            self.say(f"[{self.finished}/{self.total}] {crossing} {bench} {state} in {seconds:.0f} s")


def run(crossing, bench, top, decks, schematic, keep, progress):
    """Run one bench at one crossing and return its figures and what went wrong, if anything."""
    spec = BENCHES[bench]
    folder = top / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(spec["params"], **bias_parameters(CROSSINGS[crossing]["temp"]))
    deck = decks / "sweep_ends.sp" if bench == "sweep_ends" else ROOT / spec["deck"]
    extracted = core_of(bench, schematic) == "extracted"
    log = folder / "run.log"
    stamp = folder / "run.done"
    command = [sys.executable, str(ROOT / "scripts/spice_run.py"), str(deck), "--crossing", parts(crossing),
               "--dir", str(folder)] + [f"--param={key}={value}" for key, value in params.items()]
    if extracted:
        command.append(f"--extracted={EXTRACTED}")
    started = time.monotonic()

    # run, unless --keep finds a finished run of the same command
    kept = keep and stamp.is_file() and log.is_file() and stamp.read_text() == "\n".join(command)
    if not kept:
        for old in [log, stamp, *folder.glob("*.dat")]:
            old.unlink(missing_ok=True)
        progress.say(f"{crossing} {bench} started")
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        if result.returncode or not log.is_file():
            problems = [line for line in result.stderr.strip().splitlines() if line.startswith("spice_run:")][-1:]
            problems = problems or result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
            progress.done(crossing, bench, time.monotonic() - started, problems)
            return {}, problems
        stamp.write_text("\n".join(command))
    text = log.read_text()

    # read the log's errors
    problems = spice_run.ngspice_errors(text)

    # check that the extracted output_core took the schematic's place
    if extracted:
        written = (folder / deck.name).read_text()
        if f"spice_run: output_core extracted, {EXTRACTED}" not in text or f".include {EXTRACTED}" not in written:
            problems.append("the log does not show the extracted output_core")
        if re.search(rf"^\s*\.include\s+\S*{re.escape(SCHEMATIC)}", written, re.IGNORECASE | re.MULTILINE):
            problems.append(f"the deck still includes {SCHEMATIC}")

    # collect the printed figures
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and measure.NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    if bench == "sweep_ends" and not problems:
        try:
            figures = sweep_figures(folder)
        except measure.MeasureError as error:
            problems.append(str(error))
    missing = [figure for figure, _, _ in spec["checks"] if figure not in figures]
    if missing and not problems:
        problems.append("not printed: " + " ".join(missing))
    progress.done(crossing, bench, time.monotonic() - started, problems, kept)
    return figures, problems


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
    parser.add_argument("--schematic", action="store_true", help="simulate output_core's schematic, not its extraction")
    parser.add_argument("--keep", action="store_true", help="reuse a run folder's finished run of the same command")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        help=f"runs at a time, at most {WORKERS}")
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.csv"))
    args = parser.parse_args()
    top = Path(args.dir).resolve()
    source = spice_run.commit()
    crossings = [name for name in CROSSINGS if name in (args.crossing or CROSSINGS)]
    benches = [name for name in BENCHES if name in (args.bench or BENCHES)]
    if not args.schematic and any(BENCHES[bench]["core"] for bench in benches):
        check_netlist()
    decks = top / "decks"
    if "sweep_ends" in benches:
        sweep_ends_deck(decks)

    # run every bench at every crossing, longest benches first
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    progress = Progress(len(jobs))
    progress.say(f"{len(jobs)} runs of {len(benches)} benches at {len(crossings)} crossings, "
                 f"{args.workers} at a time, output_core {'schematic' if args.schematic else 'extracted'}")
    wall = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = {job: pool.submit(run, *job, top, decks, args.schematic, args.keep, progress) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    wall = time.monotonic() - wall
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # judge each figure
    rows = []
    for crossing in crossings:
        for bench in benches:
            figures, problems = results[(crossing, bench)]
            spec = BENCHES[bench]
            for figure, kind, limit in spec["checks"]:
                if figure in figures and not problems:
                    value = figures[figure]
                    verdict, value, note = judge(kind, value, limit), f"{value:.6g}", ""
                else:
                    verdict, value, note = "no figure", "", "; ".join(problems[:2]).replace(",", ";")
                rows.append((crossing, spec["block"], bench, core_of(bench, args.schematic), figure, value,
                             limit_text(kind, limit), verdict, note))

    # write the table, to the run folder only if a run failed
    failed = sorted({(crossing, bench) for (crossing, bench), (_, problems) in results.items() if problems})
    out = top / "crossings.csv" if failed else Path(args.out)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cores = sorted({row[3] for row in rows} - {"not in bench"})
    with out.open("w") as table:
        table.write(f"# written by scripts/crossings.py (make crossings) on {stamp} at commit {source}, not part "
                    f"of CI: {len(jobs)} runs ({progress.kept} kept from an earlier run), {args.workers} at a time, {wall / 60:.1f} min wall, "
                    f"{cpu / 60:.1f} min CPU; output_core {' and '.join(cores) or 'not run'}, as the column "
                    f"output_core says for each bench\n")
        table.write("crossing,block,bench,output_core,figure,value,limit,result,note\n")
        for row in rows:
            table.write(",".join(row) + "\n")

    # summarize
    print(f"{'crossing':24s} {'bench':27s} {'figure':28s} {'value':>11s}  result")
    for crossing, _, bench, _, figure, value, limit, verdict, note in rows:
        if verdict != "recorded":
            print(f"{crossing:24s} {bench:27s} {figure:28s} {value:>11s}  {verdict} ({limit}){' ' + note if note else ''}")
    counts = {verdict: sum(row[7] == verdict for row in rows) for verdict in ("met", "missed", "no figure", "recorded")}
    print(", ".join(f"{count} {verdict}" for verdict, count in counts.items()))
    progress.say(f"{wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU")
    progress.say(f"wrote {out}")
    if failed:
        for crossing, bench in failed:
            progress.say(f"{crossing} {bench} failed: {'; '.join(results[(crossing, bench)][1][:2])}")
        sys.exit(f"crossings: {len(failed)} of {len(jobs)} runs failed, {args.out} left as it was")


if __name__ == "__main__":
    main()
