#!/usr/bin/env python3
"""Write the whole circuit's operating-point guesses, benches/nodeset.inc, from typical runs."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "nodeset.inc"
CODES = range(32)
STATES = (1, 0)
LOGIC_SWING = 0.3
STATE_SPLIT = 0.05
RAIL = 0.1
FLAT = 0.005
VDD_LOGIC = 1.2

# Inside the output core only its nets and the HBTs' thermal nodes are kept, because the
# extracted view takes those names from the schematic but names the devices' inner nodes
# its own way. Newton needs them at 85 C.
CORE = "xdut.xamp.xchain.x3."
CORE_KEPT = re.compile(r"^xdut\.xamp\.xchain\.x3\.([a-z0-9_]+|x(q[a-z0-9]*|r[sd][0-9]+)\.t)$")


def kept(name):
    """Whether a node of the op deck gets a nodeset."""
    return not name.startswith(CORE) or bool(CORE_KEPT.match(name))

DECK = """* operating points of the whole circuit at every code and state
.param code=0 en=1 ramp=0 iref_on=1
.include benches/fixture.inc
xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise
rload rfout 0 50 noisy=0

.control
foreach enval 1 0
  alter venable dc = $enval
  foreach cc {codes}
    alter vcode dc = $cc
    op
    print all > nodes_{{$enval}}_{{$cc}}.txt
    destroy all
  end
end
.endc
.end
"""


def read_nodes(path):
    """Node voltages of one operating point, by name."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or "#" in match.group(1):
            continue
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        sys.exit(f"gen_nodeset: no node voltages in {path}")
    return values


def mask(bits):
    """Integer whose bit k is bits[k]."""
    return sum(1 << k for k, bit in enumerate(bits) if bit)


def bit(number):
    """Expression of bit `code` of a constant."""
    return f"(floor({number}/nodeset_weight) - 2*floor({number}/nodeset_weight/2))"


def polynomial(values):
    """Expression of a cubic in code through the values, and its largest error."""
    if max(values) - min(values) < FLAT:
        return f"{sum(values) / len(values):.4f}", (max(values) - min(values)) / 2
    coefficients = numpy.polyfit(list(CODES), values, 3)
    error = max(abs(numpy.polyval(coefficients, list(CODES)) - values))
    terms = " + ".join(f"({c:.6g})*pow(code,{3 - k})" if k < 3 else f"({c:.6g})"
                       for k, c in enumerate(coefficients))
    return f"({terms})", error


def guess(table):
    """Nodeset expression for one node, from its voltage at each state and code."""
    values = [v for state in STATES for v in table[state]]

    # logic nodes, high or low by the code's bit in a mask for each state
    if max(values) - min(values) > LOGIC_SWING and all(min(abs(v), abs(v - VDD_LOGIC)) < RAIL for v in values):
        masks = {state: mask([v > VDD_LOGIC / 2 for v in table[state]]) for state in STATES}
        if masks[1] == masks[0]:
            return f"vdd_logic*{bit(masks[1])}", 0.0
        return f"vdd_logic*(en*{bit(masks[1])} + (1-en)*{bit(masks[0])})", 0.0

    # analog nodes, a cubic in the code for each state
    fits = {state: polynomial(numpy.array(table[state])) for state in STATES}
    error = max(fit[1] for fit in fits.values())
    if all(abs(a - b) < STATE_SPLIT for a, b in zip(table[1], table[0])):
        return fits[1][0], error
    return f"en*{fits[1][0]} + (1-en)*{fits[0][0]}", error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/nodeset", help="run folder")
    parser.add_argument("--reuse", action="store_true", help="read the last run's files")
    args = parser.parse_args()
    folder = (ROOT / args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run every code in both states at tt
    if not args.reuse:
        deck = folder / "nodeset_ops.sp"
        deck.write_text(DECK.format(codes=" ".join(f"{c:02d}" for c in CODES)))
        print(f"gen_nodeset: {len(CODES) * len(STATES)} operating points at tt", file=sys.stderr)
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spice_run.py"), str(deck),
                                 "--corner", "tt", "--dir", str(folder)], cwd=ROOT,
                                stdout=subprocess.DEVNULL)
        if result.returncode:
            sys.exit("gen_nodeset: the operating points failed")

    # gather each node's voltages
    tables = {}
    for state in STATES:
        for code in CODES:
            path = folder / f"nodes_{state}_{code:02d}.txt"
            if not path.exists():
                sys.exit(f"gen_nodeset: missing {path}")
            for name, value in read_nodes(path).items():
                if kept(name):
                    tables.setdefault(name, {s: [None] * len(CODES) for s in STATES})[state][code] = value
    names = sorted(name for name, table in tables.items()
                   if all(v is not None for state in STATES for v in table[state]))
    if not names:
        sys.exit("gen_nodeset: no nodes of the circuit found")

    # write one nodeset a node
    lines = ["* operating-point guesses of the whole circuit, for Newton's first iterate",
             "* Generated by scripts/gen_nodeset.py from typical operating points at every",
             "* code and state; run `make nodeset` after a change of its nodes. The guesses",
             "* only start Newton near the answer and are released before it converges. They",
             "* scale with the supplies' start, so a power-up from 0 V starts from 0 V."]
    lines.append(".param nodeset_weight={pow(2, code)}")

    # anchor the output core's kept nodes
    lines += ["* The output core's nodes keep these names only where its extracted view matches",
              "* its schematic. A 1e15 ohm anchor gives each name a node in any view, because a",
              "* nodeset on a missing node stops the deck."]
    anchored = [name for name in names if name.startswith(CORE)]
    lines += [f"rnodeset_{index} {name} 0 1e15 noisy=0" for index, name in enumerate(anchored, 1)]
    worst = 0.0
    hot_only = []
    for name in names:
        expression, error = guess(tables[name])
        worst = max(worst, error)
        line = f".nodeset v({name})={{start*({expression})}}"
        if name.startswith(CORE) and not name.endswith(".t"):
            hot_only.append(line)
        else:
            lines.append(line)

    # The output core's nets help Newton in the hot state at slow_hot and hinder it in the
    # cold state there, so they are guessed only in the hot state.
    lines += [".if (en == 1)", *hot_only, ".endif"]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"gen_nodeset: largest fit error {worst * 1e3:.1f} mV", file=sys.stderr)
    print(f"gen_nodeset: {len(names)} nodes written to {OUTPUT.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
