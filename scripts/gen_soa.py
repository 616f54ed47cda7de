#!/usr/bin/env python3
"""Write the soa bench from the circuit files."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ["tline", "stub", "rf_pad", "gain_stage", "output_core", "trim_dac", "rf_chain", "amplifier", "spotnoise"]
TOP = ("spotnoise", "xdut")
PASSIVE = {"rsil", "rppd", "rhigh", "cap_cmim", "cparasitic"}
MOS = {"sg13_lv_nmos": "vlv", "sg13_lv_pmos": "vlv", "sg13_hv_nmos": "vhv", "sg13_hv_pmos": "vhv"}
CHUNK = 120
COMMON_EMITTER = re.compile(r"\.xchain\.x[123]\.xq1$")
PAIRS = [("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("s", "b"), ("g", "b")]


def cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", " " + line)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(extracted=None):
    """Each subcircuit's ports and instances (name, nodes, model, parameters).

    With extracted, output_core's instances come from its extracted netlist, whose device names
    are the ones the benches simulate.
    """
    found = {}
    for name in CIRCUITS:
        current = None
        path = ROOT / "circuit" / f"{name}.sp"
        if name == "output_core" and extracted:
            path = Path(extracted)
            if not path.is_file():
                sys.exit(f"gen_soa: no extracted netlist at {path} (signoff extract signoff/output_core.toml writes it)")
        for card in cards(path.read_text()):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                params = {key.lower(): value for key, value in (w.split("=", 1) for w in words[1:] if "=" in w)}
                found[current]["instances"].append((words[0], plain[:-1], plain[-1], params))
    return found


def flatten(found, cell, path, nodes, devices):
    """Walk down from a cell and collect the kit devices with their flat node names."""
    for name, pins, model, params in found[cell]["instances"]:
        local = [nodes.get(pin, f"{path}.{pin}" if path else pin) for pin in pins]
        inner = f"{path}.{name}" if path else name
        if model in found:
            flatten(found, model, inner, dict(zip(found[model]["ports"], local)), devices)
        elif model.lower() == "npn13g2" or model in MOS:
            devices.append((inner, model, local, params))
        elif model not in PASSIVE:
            sys.exit(f"gen_soa: {inner} is a {model!r}, which is neither a subcircuit nor a known device")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    if not match:
        sys.exit(f"gen_soa: can't read the number {text!r}")
    return float(match[1]) * scale.get(match[2].lower(), 1)


def vectors(devices, currents, plot="{$simplot}."):
    """ngspice let lines for every column of the soa files, reading node voltages from plot."""
    lines = []
    for path, model, (one, two, three, four), params in devices:
        label = path.replace(".", "_")
        voltage = lambda node: "0" if node in ("0", "VSS") else f"{plot}v({node})"
        if model.lower() == "npn13g2":
            lines.append(f"let vce_{label} = {voltage(one)} - {voltage(three)}")
            lines.append(f"let dtj_{label} = {plot}v({path}.t)")
            if currents and COMMON_EMITTER.search(path):
                lines.append(f"let vbc_{label} = {voltage(two)} - {voltage(one)}")
            if currents:
                nx = number(params.get("nx", "1"))
                lines.append(f"let icpe_{label} = @q.{path}.qnpn13g2[ic] / {nx:g}")
        else:
            terminal = dict(zip("dgsb", (one, two, three, four)))
            for first, second in PAIRS:
                lines.append(f"let {MOS[model]}_{label}_{first}{second} = {voltage(terminal[first])} - {voltage(terminal[second])}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/output_core.spice"),
                        help="output_core's extracted netlist, which every whole-circuit bench simulates")
    args = parser.parse_args()
    found = subcircuits(args.extracted)
    devices = []
    flatten(found, TOP[0], TOP[1], {"VSS": "0", "RFOUT": "rfout", "VCC": "vcc", "VDD": "vdd", "EN": "en", "IREF": "iref",
                                      **{f"C{k}": f"c{k}" for k in range(5)}}, devices)
    def peaks(lines):
        """The same let lines reduced to each column's largest magnitude over the transient."""
        reduced = []
        for line in lines:
            _, name, _, expression = line.split(" ", 3)
            peak = "vecmax({})" if name.startswith("dtj_") else "vecmax(abs({}))"
            reduced.append(f"let {name} = {peak.format(expression)}")
        return reduced

    def writes(lines, stem):
        """wrdata lines of at most CHUNK columns each, every file with its temp_c."""
        names = [line.split()[1] for line in lines]
        return [f"  wrdata {stem}_{start // CHUNK:02d}.dat temp_c {' '.join(names[start:start + CHUNK])}"
                for start in range(0, len(names), CHUNK)]

    with_current, without = vectors(devices, True), vectors(devices, False)

    # write the deck
    body = [
        "* soa bench: device voltages, currents and junctions",
        f"* Written by scripts/gen_soa.py from the circuit files and output_core's extracted netlist; run",
        "* `make soa-bench` after a circuit or layout change.",
        ".param code=31 en=1 ramp=0 iref_on=1",
        ".include benches/fixture.inc",
        "xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise",
        "rload rfout 0 50",
        ".include benches/nodeset.inc",
        "",
        "* the simulation temperature as a node voltage",
        "btemp tempnode 0 v=temper",
        "rtemp tempnode 0 1meg",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear reltol=1e-4",
        "",
        "* operating points: both states at codes 31 and 0",
        "set points = ( hot31 hot00 cold31 cold00 )",
        "set codes = ( 31 0 31 0 )",
        "set states = ( 1 1 0 0 )",
        "let index = 1",
        "while index le 4",
        "  set point = $points[$&index]",
        "  alterparam code=$codes[$&index]",
        "  alterparam en=$states[$&index]",
        "  reset",
        "  op",
        "",
        "  * Work in a plot of its own, which keeps ngspice's vector lookups short.",
        "  set simplot = $curplot",
        "  setplot new",
        "  let temp_c = {$simplot}.v(tempnode)",
        "  let time = 0*temp_c",
        "  setscale time",
        *("  " + line for line in with_current),
        *writes(with_current, "soa_{$point}"),
        "  destroy all",
        "  let index = index + 1",
        "end",
        "",
        "* power-up in 10 us with IREF absent, then with IREF arriving after the supplies",
        "* The output stage's cascode bases must be up before I3 reaches its common-emitter",
        "* device, at both code ends, since the dump side carries 3 % at code 31.",
        "set runs = ( noiref_hot noiref_cold ramp_hot ramp_cold ramp_hot00 )",
        "set references = ( 0 0 1 1 1 )",
        "set states = ( 1 0 1 0 1 )",
        "set codes = ( 31 31 31 31 0 )",
        "let index = 1",
        "while index le 5",
        "  set run = $runs[$&index]",
        "  alterparam code=$codes[$&index]",
        "  alterparam ramp=1",
        "  alterparam iref_on=$references[$&index]",
        "  alterparam en=$states[$&index]",
        "  reset",
        "  tran 10n 20u 0 10n",
        "",
        "  * keep each column's peak, which is all that is judged, as one row",
        "  set simplot = $curplot",
        "  setplot new",
        "  let temp_c = vecmax({$simplot}.v(tempnode))",
        *("  " + line for line in peaks(without)),
        "  let time = 0*temp_c",
        "  setscale time",
        *writes(without, "soa_{$run}"),
        "  destroy all",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
    ]
    (ROOT / "benches" / "soa.sp").write_text("\n".join(body) + "\n")
    print(f"gen_soa: {len(devices)} devices, {len(with_current)} columns", file=sys.stderr)


if __name__ == "__main__":
    main()
