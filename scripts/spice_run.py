#!/usr/bin/env python3
"""Run a deck that sign-off does not run, at one corner or at a crossing of corner parts."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

LIMITS = ROOT / "signoff" / "spotnoise.limits.toml"
CONFIG = ROOT / "signoff" / "spotnoise.toml"
SECTIONS = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_{res}",
            "CAP": "cap_{cap}", "HBT": "hbt_{hbt}", "DIO": "dio_{process}"}
PARTS = ("process", "res", "cap", "hbt", "temp", "vdd", "vdd_logic")


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"spice_run: no corner {name!r} in {LIMITS.name} (have {', '.join(corners)})")
    entry = dict(res="typ", cap="typ", hbt="typ")
    entry.update(corners[name])
    entry["params"] = dict(entry.get("params", {}))
    return entry


def crossing(entry, text):
    """Replace parts of a corner, given as process=ff,res=bcs,...,vdd_logic=1.08."""
    for item in filter(None, text.split(",")):
        key, _, value = item.partition("=")
        key, value = key.strip(), value.strip()
        if key not in PARTS or not value:
            sys.exit(f"spice_run: bad crossing part {item!r} (parts are {', '.join(PARTS)})")
        if key == "vdd_logic":
            entry["params"][key] = float(value)
        elif key in ("temp", "vdd"):
            entry[key] = float(value)
        else:
            entry[key] = value
    return entry


def header(entry, mismatch):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("spice_run: PDK_ROOT is not set")
    models = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    lines = []
    for part, section in SECTIONS.items():
        name = section.format(**entry)
        if part != "DIO":
            name += end
        lines.append(f".lib {models}/corner{part}.lib {name}")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option {options}" if options else "",
              f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def extracted(text, netlist):
    """Put an extracted netlist in place of the deck's include of each schematic it holds."""
    path = Path(netlist).resolve()
    if not path.is_file():
        sys.exit(f"spice_run: no extracted netlist at {path} (signoff extract signoff/output_core.toml writes it)")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not names:
        sys.exit(f"spice_run: no subcircuit in {path}")

    # Replace the include instead of adding one after it, because ngspice keeps the first of two
    # subcircuits with one name.
    notes = []
    for name in names:
        schematic = re.compile(rf"^[ \t]*\.include[ \t]+[\"']?circuit/{re.escape(name)}\.sp[\"']?[ \t]*$",
                               re.IGNORECASE | re.MULTILINE)
        text, count = schematic.subn(lambda match: f".include {path}", text)
        if not count:
            sys.exit(f"spice_run: the deck does not include circuit/{name}.sp, so {path.name} would not be used")
        notes.append(f"spice_run: {name} extracted, {path} in place of circuit/{name}.sp")
    return text, notes


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def commit(paths=("circuit", "benches", "layout", "scripts", "signoff/spotnoise.toml", "signoff/output_core.toml")):
    """The commit a study runs from, marked when the files that make its figures differ from it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode or not result.stdout.strip():
        sys.exit("spice_run: cannot name the commit this run starts from")
    dirty = subprocess.run(["git", "status", "--porcelain", *paths], cwd=ROOT, capture_output=True, text=True)
    if dirty.returncode:
        sys.exit("spice_run: cannot read the work tree's state")
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def ngspice_errors(log):
    """The lines of an ngspice log that say a run failed: errors, fatal errors and a collapsed time step."""
    return [line.strip() for line in log.splitlines()
            if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]


def run_beside(run_folder, folder, name, deck):
    """Run a deck made from a signoff run beside a copy of that run's cells, and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "cells.spice").write_text((run_folder / "cells.spice").read_text())
    (folder / name).write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    bad = ngspice_errors(result.stdout)
    if result.returncode or bad:
        raise RuntimeError(f"ngspice failed ({result.returncode}): {bad[:3]}, log in {folder / 'run.log'}")
    return result.stdout


def with_control(netlist, control):
    """A deck made from a signoff run's netlist, with its .control section replaced."""
    if not re.search(r"^\.control\b.*?^\.endc\b", netlist, flags=re.M | re.S):
        raise measure.MeasureError("the trim deck has no .control section")
    return re.sub(r"^\.control\b.*?^\.endc\b[^\n]*\n", lambda _: control, netlist, flags=re.M | re.S)


def trim_run(corner, out, log, at=()):
    """Run the configured trim bench, which holds the extracted core, at one corner with no
    mismatch, and return its run folder. The bench exits non-zero where a row misses, so the run
    is judged by its data, not its exit."""
    command = ["signoff", "sim", str(CONFIG), "trim", "--corner", corner, "--samples", "0"]
    command += [word for setting in at for word in ("--at", setting)] + ["--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(result.stdout)
    decks = sorted(Path(out).glob("spec/trim/*/run.sp"))
    if len(decks) != 1:
        raise RuntimeError(f"expected one trim run under {out}, found {len(decks)} (log in {log})")
    return decks[0].parent


def beside_args(description, name):
    """Arguments of a study that runs beside signoff's runs: its run folder (made) and its csv."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=f"build/{name}", help="run folder")
    parser.add_argument("--output", default=f"doc/{name}.csv")
    args = parser.parse_args()
    folder = (ROOT / args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return args, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", default="", help="parts that replace the corner's, as process=ff,res=bcs,temp=85")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added after the corner's")
    parser.add_argument("--extracted", action="append", default=[],
                        help="extracted netlist that replaces the deck's include of the schematic it holds")
    args = parser.parse_args()

    # write header and deck
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    entry = crossing(corner(args.corner), args.crossing)
    title, _, body = Path(args.deck).read_text().partition("\n")
    notes = []
    for netlist in args.extracted:
        body, found = extracted(body, netlist)
        notes += found
    extra = "".join(f".param {item}\n" for item in args.param)
    seed = f".option seed={args.seed}\n" if args.seed else ""
    deck = folder / Path(args.deck).name
    deck.write_text(title + "\n" + header(entry, args.seed is not None) + seed + extra + body)

    # run ngspice in the run folder
    where = f"{args.corner} with {args.crossing}" if args.crossing else args.corner
    print(f"spice_run: {args.deck} at {where} in {folder}", file=sys.stderr)
    for note in notes:
        print(note, file=sys.stderr)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    # Keep stderr apart, so its notes cannot split a printed figure.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    (folder / "run.log").write_text("".join(note + "\n" for note in notes) + result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    bad = ngspice_errors(result.stdout + result.stderr)
    if result.returncode or bad:
        sys.exit(f"spice_run: ngspice failed ({result.returncode}): {bad[:3]}")


if __name__ == "__main__":
    main()
