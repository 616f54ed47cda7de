#!/usr/bin/env python3
# spotnoise model bench

import argparse
import math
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
from measure import MeasureError  # noqa: E402

KELVIN = 273.15
FREQUENCY_HZ = measure.CENTER_HZ
OMEGA = 2 * math.pi * FREQUENCY_HZ
LOAD_OHM = measure.LOAD_OHM
CODES = list(measure.CODES)

# the output block is characterised on a geometric grid of alpha, wider than the DAC's range
ALPHA_GRID = [0.12 * (0.99 / 0.12) ** (index / 40) for index in range(41)]

# whole-circuit search around the model's code
SEARCH_CODES_MAX = 8

# the chain's instances, block by block, as rf_chain places them
BLOCKS = {"stage1": ["x1", "xload1", "xl1", "xcmatch1", "xwmatch1"],
          "stage2": ["x2", "xload2", "xl2", "xcmatch2", "xwmatch2"],
          "output": ["x3", "xpad"]}
STAGE1_OUT = "in2"
STAGE2_OUT = "in3"

MODEL = ROOT / "model" / "spotnoise_model.sv"
MODEL_BENCH = ROOT / "model" / "spotnoise_model_tb.sv"
PARAMETERS = "spotnoise_model_params.svh"

# the shipped parameter set and the corner it was made at
COMMITTED_FOLDER = ROOT / "model"
COMMITTED_CORNER = "tt"

RESULT = re.compile(r"^model_result (\w+) = (\S+)$")

DAC_OUTPUTS = ("i1", "i2", "i3", "is", "id")


# Arithmetic

def available_temperature(open_density, output_impedance):
    """Available noise temperature of a source from its open-circuit density and impedance."""
    resistance = output_impedance.real
    if not resistance > 0:
        raise MeasureError(f"output resistance {resistance:g} ohm is not positive, so no power is available")
    return open_density ** 2 / (4 * measure.BOLTZMANN * resistance)


def available_gain(transfer, source_impedance, output_impedance):
    """Available gain from the open-circuit transfer, EMF to output, and both resistances."""
    if not source_impedance.real > 0 or not output_impedance.real > 0:
        raise MeasureError(f"available gain needs positive resistances, got {source_impedance.real:g} "
                           f"and {output_impedance.real:g} ohm")
    return abs(transfer) ** 2 * source_impedance.real / output_impedance.real


def transducer_gain(transfer, source_impedance, load_ohm=LOAD_OHM):
    """Power into the load over the power available from the source, EMF to load voltage."""
    if not source_impedance.real > 0:
        raise MeasureError(f"source resistance {source_impedance.real:g} ohm is not positive")
    return 4 * source_impedance.real * abs(transfer) ** 2 / load_ohm


def delivered_temperature(density, load_ohm=LOAD_OHM):
    return density ** 2 / (measure.BOLTZMANN * load_ohm)


def gain_db(gain):
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    return 10 * math.log10(gain)


def cascade_hot(source_k, stage1, stage2, output):
    """T into 50 ohm: stages by available gain and noise temperature, output block by its own."""
    stage1_gain, stage1_k = stage1
    stage2_gain, stage2_k = stage2
    output_gain, output_k = output
    available = stage2_gain * (stage1_gain * (source_k + stage1_k) + stage2_k)
    return output_gain * available + output_k


def source_elements(impedance):
    """A noiseless series R and L or C that has this impedance at 150 GHz."""
    if not impedance.real > 0:
        raise MeasureError(f"source resistance {impedance.real:g} ohm is not positive")
    lines = [f"rsource source_inner source_mid {impedance.real:.9g} noisy=0"]
    if impedance.imag >= 0:
        lines.append(f"lsource source_mid source_outer {max(impedance.imag, 1e-6) / OMEGA:.9g}")
    else:
        lines.append(f"csource source_mid source_outer {-1 / (OMEGA * impedance.imag):.9g}")
    lines.append("vground source_inner 0 dc 0")
    return lines


def read_results(text, names, where):
    """The "model_result NAME = VALUE" lines of a log, each once and each a finite number."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if match.group(1) in values:
                raise MeasureError(f"{where}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = measure.parse_number(match.group(2))
            except MeasureError as error:
                raise MeasureError(f"{where}: {match.group(1)}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)} in the log")
    return values


def dac_table(values):
    """Rows of I1, I2, I3, IS and ID at each code, with alpha = IS / (IS + ID)."""
    table = []
    for code in CODES:
        if abs(values[f"code_{code:02d}"] - code) > 1e-6:
            raise MeasureError(f"dac: the sweep's point for code {code} holds code {values[f'code_{code:02d}']:g}")
        row = {current: values[f"{current}_{code:02d}"] for current in DAC_OUTPUTS}
        if min(row.values()) <= 0:
            raise MeasureError(f"dac: a current at code {code} is not positive: {row}")
        row["alpha"] = row["is"] / (row["is"] + row["id"])
        table.append(row)
    return table


def check_alpha_range(dac, grid=ALPHA_GRID):
    """Every code's alpha must lie on the output block's grid, so the model never extrapolates."""
    outside = [code for code, row in enumerate(dac) if not grid[0] <= row["alpha"] <= grid[-1]]
    if outside:
        raise MeasureError(f"alpha at codes {outside} lies outside the output block's grid "
                           f"{grid[0]:.3f} to {grid[-1]:.3f}")


# Netlist pieces

def chain_instances():
    """Instance lines of rf_chain, by name, with VSS as ground."""
    text = (ROOT / "circuit" / "rf_chain.sp").read_text()
    body = re.search(r"^\.subckt rf_chain .*?$(.*?)^\.ends rf_chain\b", text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("rf_chain.sp holds no rf_chain subcircuit")
    instances = {}
    for line in body.group(1).splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = ["0" if field.upper() == "VSS" else field for field in line.split()]
        instances[fields[0].lower()] = " ".join(fields)
    assigned = [name for names in BLOCKS.values() for name in names]
    if sorted(assigned) != sorted(instances):
        raise MeasureError(f"rf_chain holds {sorted(instances)}, the model's blocks {sorted(assigned)}")
    return instances


def termination_line(node):
    """spotnoise's own Rterm, moved onto a node of the bench."""
    for line in (ROOT / "circuit" / "spotnoise.sp").read_text().splitlines():
        fields = line.split(";", 1)[0].split()
        if fields and fields[0].lower() == "xrterm":
            if fields[1].lower() != "in" or [field.upper() for field in fields[2:4]] != ["VSS", "VSS"]:
                raise MeasureError(f"Rterm is not between in and VSS: {line}")
            return " ".join([fields[0], node, "0", "0"] + fields[4:])
    raise MeasureError("spotnoise.sp has no xrterm")


class Bench:
    def __init__(self, folder, header, netlist, temperature_c):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.temperature_c = temperature_c
        self.instances = chain_instances()

    def deck(self, name, lines):
        text = [f"* model bench: {name}", f".include {self.header}", f".include {self.netlist}",
                f".include {ROOT / 'circuit' / 'rf_chain.sp'}"]
        text += lines + [".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text))
        return path

    def run(self, name, lines, names):
        path = self.deck(name, lines)
        print(f"model: simulating {name}", file=sys.stderr, flush=True)
        environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(self.folder))
        # Keep stderr apart, so that its notes cannot split a printed figure.
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        bad = spice_run.ngspice_errors(result.stdout + result.stderr)
        if result.returncode or bad:
            raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {bad[:3]}")
        return read_results(result.stdout, names, log.name)

    def supplies(self):
        return ["vvcc vcc_source 0 dc {vdd}", "rvcc vcc_source vcc 0.2",
                "vvdd vdd_source 0 dc {vdd_logic}", "rvdd vdd_source vdd 5"]

    def dac(self):
        """I1, I2, I3, IS and ID at every code, the code swept through its pins."""
        lines = self.supplies() + [
            "biref 0 iref i = 50u*(temper+273.15)/300.15",
            "riref iref 0 1meg",
            "vcode code 0 0"]
        for bit in range(5):
            low, high = 2 ** bit, 2 ** (bit + 1)
            lines.append(f"bc{bit} c{bit}_drive 0 v = v(vdd_source)*(floor((v(code)+0.5)/{low})"
                         f" - 2*floor((v(code)+0.5)/{high}))")
            lines.append(f"rc{bit} c{bit}_drive c{bit} 1k")
        lines += [
            "xdac vcc vdd 0 iref c0 c1 c2 c3 c4 i1 i2 i3 is id trim_dac",
            "* I1 and I2 held near the mirror references' base, I3 near the output mirror's input",
            "* behind its 330 ohm feed, IS and ID near the replica bases. Diode-connected HBTs in",
            "* their place double the time at slow_hot, where their self-heating needs gmin stepping.",
            "vi1 i1 0 0.9", "vi2 i2 0 0.9", "vi3 i3 0 1.35",
            "vis is 0 {vdd-0.5}", "vid id 0 {vdd-0.5}",
            "* The default gmin shortens the dynamic gmin stepping that some codes need",
            ".option gmin=1e-12",
            "* Sweep down from code 31. Upwards, 26 of the 32 codes need gmin stepping and the",
            "* sweep takes about three times as long.",
            ".control", "dc vcode 31 0 -1"]
        names = []
        for code in CODES:
            index = CODES[-1] - code
            lines.append(f"let value = v(code)[{index}]")
            lines.append(f"echo model_result code_{code:02d} = $&value")
            names.append(f"code_{code:02d}")
            for current in DAC_OUTPUTS:
                name = f"{current}_{code:02d}"
                lines.append(f"let value = i(v{current})[{index}]")
                lines.append(f"echo model_result {name} = $&value")
                names.append(name)
        lines.append(".endc")
        return dac_table(self.run("dac", lines, names))

    def two_port(self, name, source, block, output, bias, sweeps=None):
        """Output impedance, open-circuit density and transfer at 150 GHz, for each sweep point."""
        lines = self.supplies() + source + [self.instances[item] for item in block] + bias
        lines += [f"iprobe 0 {output} dc 0 ac 0", ".control"]
        sweeps = sweeps or [("0", [])]
        names = []
        for tag, alters in sweeps:
            lines += alters
            lines += ["alter @vsignal[acmag] = 0", "alter @iprobe[acmag] = 1",
                      "ac lin 1 150e9 150e9",
                      f"let value = real(v({output}))", f"echo model_result zre_{tag} = $&value",
                      f"let value = imag(v({output}))", f"echo model_result zim_{tag} = $&value",
                      "destroy all",
                      "alter @vsignal[acmag] = 1", "alter @iprobe[acmag] = 0",
                      f"noise v({output}) vsignal lin 1 150e9 150e9",
                      "setplot noise1",
                      "let value = onoise_spectrum", f"echo model_result onoise_{tag} = $&value",
                      "let value = onoise_spectrum/inoise_spectrum",
                      f"echo model_result transfer_{tag} = $&value",
                      "setplot const", "destroy all"]
            names += [f"{kind}_{tag}" for kind in ("zre", "zim", "onoise", "transfer")]
        lines.append(".endc")
        values = self.run(name, lines, names)
        return {tag: (complex(values[f"zre_{tag}"], values[f"zim_{tag}"]), values[f"onoise_{tag}"],
                      values[f"transfer_{tag}"]) for tag, _ in sweeps}

    def stage1(self, currents):
        source = [termination_line("termination"), "vsignal termination in dc 0 ac 1"]
        bias = [f"ii1 vcc ib1 dc {currents['i1']:.9g}"]
        impedance, density, transfer = self.two_port("stage1", source, BLOCKS["stage1"], STAGE1_OUT,
                                                      bias)["0"]
        source_impedance = self.termination()
        gain = available_gain(transfer, source_impedance, impedance)
        noise_k = available_temperature(density, impedance) / gain - (self.temperature_c + KELVIN)
        return {"gain": gain, "noise_k": noise_k, "impedance": impedance, "source": source_impedance}

    def termination(self):
        lines = self.supplies() + [termination_line("termination_probe"),
                                   "itermination 0 termination_probe dc 0 ac 1",
                                   ".control", "ac lin 1 150e9 150e9",
                                   "let value = real(v(termination_probe))",
                                   "echo model_result zre = $&value",
                                   "let value = imag(v(termination_probe))",
                                   "echo model_result zim = $&value", ".endc"]
        values = self.run("termination", lines, ["zre", "zim"])
        return complex(values["zre"], values["zim"])

    def stage2(self, currents, source_impedance):
        source = source_elements(source_impedance) + ["vsignal source_outer in2 dc 0 ac 1"]
        bias = [f"ii2 vcc ib2 dc {currents['i2']:.9g}"]
        impedance, density, transfer = self.two_port("stage2", source, BLOCKS["stage2"], STAGE2_OUT,
                                                      bias)["0"]
        gain = available_gain(transfer, source_impedance, impedance)
        return {"gain": gain, "noise_k": available_temperature(density, impedance) / gain,
                "impedance": impedance}

    def output(self, currents, steering, source_impedance):
        """Transducer gain and delivered noise of the output block, hot and cold, at each alpha."""
        lines = self.supplies() + source_elements(source_impedance) + [
            "vsignal source_outer in3 dc 0 ac 1",
            self.instances["x3"], self.instances["xpad"],
            f"ii3 vcc ib3 dc {currents['i3']:.9g}",
            f"iis vcc ibs dc {ALPHA_GRID[-1] * steering:.9g}",
            f"iid vcc ibd dc {(1 - ALPHA_GRID[-1]) * steering:.9g}",
            "venable enable_level 0 dc {vdd_logic}",
            "renable enable_level en 1k",
            "rload rfout 0 50 noisy=0",
            ".control"]
        names = []
        for state in ("hot", "cold"):
            if state == "cold":
                lines.append("alter venable dc = 0")
            for index, alpha in enumerate(ALPHA_GRID):
                tag = f"{state}_{index:02d}"
                lines += [f"alter iis dc = {alpha * steering:.9g}",
                          f"alter iid dc = {(1 - alpha) * steering:.9g}",
                          "noise v(rfout) vsignal lin 1 150e9 150e9", "setplot noise1",
                          "let value = onoise_spectrum", f"echo model_result onoise_{tag} = $&value",
                          "let value = onoise_spectrum/inoise_spectrum",
                          f"echo model_result transfer_{tag} = $&value",
                          "setplot const", "destroy all"]
                names += [f"onoise_{tag}", f"transfer_{tag}"]
        lines.append(".endc")
        values = self.run("output", lines, names)
        rows = []
        for index, alpha in enumerate(ALPHA_GRID):
            row = {"alpha": alpha}
            for state in ("hot", "cold"):
                tag = f"{state}_{index:02d}"
                row[f"gain_{state}"] = transducer_gain(values[f"transfer_{tag}"], source_impedance)
                row[f"noise_{state}_k"] = delivered_temperature(values[f"onoise_{tag}"])
            rows.append(row)
        return rows

    def circuit(self, codes):
        """ENR at 150 GHz of the whole circuit at each code, EN high."""
        cells = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        lines = [".param code=0 en=1 ramp=0 iref_on=1"]
        for line in (ROOT / "benches" / "fixture.inc").read_text().splitlines():
            match = re.match(r"\.include\s+circuit/(\w+)\.sp", line.strip(), re.I)
            if match and (match.group(1) in cells or match.group(1) == "rf_chain"):
                continue
            if match:
                line = f".include {ROOT / 'circuit' / (match.group(1) + '.sp')}"
            lines.append(line)
        lines += ["xdut rfout vcc vdd 0 en iref c0 c1 c2 c3 c4 spotnoise",
                  "rload rfout 0 50 noisy=0", f".include {ROOT / 'benches' / 'nodeset.inc'}", ".control"]
        for code in codes:
            lines += [f"alterparam code={code}", "reset", "noise v(rfout) vvcc lin 1 150e9 150e9", "setplot noise1",
                      "let value = onoise_spectrum", f"echo model_result onoise_{code:02d} = $&value",
                      "setplot const", "destroy all"]
        lines.append(".endc")
        values = self.run(f"circuit_{codes[0]:02d}", lines, [f"onoise_{code:02d}" for code in codes])
        return {code: measure.enr_db(delivered_temperature(values[f"onoise_{code:02d}"])) for code in codes}


# Model

OUTPUT_COLUMNS = (("output_alpha", "alpha"), ("output_gain_hot", "gain_hot"),
                  ("output_noise_hot_k", "noise_hot_k"), ("output_gain_cold", "gain_cold"),
                  ("output_noise_cold_k", "noise_cold_k"))


def parameters_text(corner, temperature_c, dac, stage1, stage2, output, source):
    """The model's include file, one parameter set."""
    def real(value):
        return f"{value:.9g}" if "e" in f"{value:.9g}" or "." in f"{value:.9g}" else f"{value:.9g}.0"

    # check what the model takes logarithms of
    if len(dac) != len(CODES):
        raise MeasureError(f"the code law has {len(dac)} codes, not {len(CODES)}")
    if len(output) < 2:
        raise MeasureError(f"the output block has {len(output)} alpha points, and interpolation needs two")
    for name, key in OUTPUT_COLUMNS:
        bad = [row[key] for row in output if not (math.isfinite(row[key]) and row[key] > 0)]
        if bad:
            raise MeasureError(f"{name} holds values that are not positive: {bad}")
    alphas = [row["alpha"] for row in output]
    if any(later <= earlier for earlier, later in zip(alphas, alphas[1:])):
        raise MeasureError(f"the output block's alpha points do not rise: {alphas}")
    for name, value in (("stage 1 gain", stage1["gain"]), ("stage 2 gain", stage2["gain"])):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value} is not positive")

    lines = [f"// model parameters at {corner} ({temperature_c:g} C), written by benches/model.py in "
             f"`signoff sim signoff/spotnoise.toml model --corner {corner} --samples 0`",
             f"localparam real PARAMETER_TEMP_C = {real(temperature_c)};",
             f"localparam real STAGE1_GAIN = {real(stage1['gain'])};",
             f"localparam real STAGE1_NOISE_K = {real(stage1['noise_k'])};",
             f"localparam real STAGE2_GAIN = {real(stage2['gain'])};",
             f"localparam real STAGE2_NOISE_K = {real(stage2['noise_k'])};",
             f"localparam int OUTPUT_POINTS = {len(output)};",
             "",
             "function automatic real alpha_at_code(input logic [4:0] code);",
             "  case (code)"]
    lines += [f"    5'd{code}: return {real(row['alpha'])};" for code, row in enumerate(dac)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    for name, key in OUTPUT_COLUMNS:
        lines += [f"function automatic real {name}(input int point);", "  case (point)"]
        lines += [f"    {index}: return {real(row[key])};" for index, row in enumerate(output)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    lines += [f"// source impedances at 150 GHz: stage 1 {source['stage1']:.4g} ohm, stage 2 "
              f"{source['stage2']:.4g} ohm, output block {source['output']:.4g} ohm"]
    return "\n".join(lines) + "\n"


def run_model(folder, temperature_c, include=None):
    """Every code in both states from the model in Icarus, as {code: (t_hot_k, t_cold_k)}, and the
    temperature of the parameter set that Icarus found in include (the run folder by default)."""
    include = (include or folder).resolve()
    if not (include / PARAMETERS).is_file():
        raise MeasureError(f"no parameter set {include / PARAMETERS}")
    binary = folder.resolve() / "spotnoise_model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(include), "-s", "spotnoise_model_tb",
                       f"-Pspotnoise_model_tb.TEMP_C={temperature_c}", str(MODEL), str(MODEL_BENCH)]
    print(f"model: running the model in Icarus with {include / PARAMETERS}", file=sys.stderr, flush=True)
    # Compile in the set's folder, because Icarus looks for an include in its working folder first.
    result = subprocess.run(compile_command, cwd=include, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    if result.returncode:
        raise MeasureError(f"iverilog failed: {result.stdout[-1000:]}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    (folder / "model.log").write_text(result.stdout)
    if result.returncode:
        raise MeasureError(f"vvp failed: {result.stdout[-1000:]}")
    names = [f"{state}_{code:02d}" for code in CODES for state in ("hot", "cold")]
    values = read_results(result.stdout, names + ["parameter_temp_c"], "model.log")
    table = {code: (values[f"hot_{code:02d}"], values[f"cold_{code:02d}"]) for code in CODES}
    return table, values["parameter_temp_c"]


def model_trim(table):
    """ENR at 150 GHz of the model at every code, and its trimmed code with the trim bench's flags."""
    enr = [measure.enr_db(table[code][0]) for code in CODES]
    return enr, *measure.trim_search(enr)


def whole_circuit_search(bench, start, target=measure.ENR_TARGET_DB):
    """The whole circuit's trimmed code, found by stepping from the model's code."""
    enr = {}
    code = start
    for _ in range(SEARCH_CODES_MAX):
        enr.update(bench.circuit([code]))
        above = enr[code] >= target
        if above and (code == 0 or (code - 1 in enr and enr[code - 1] < target)):
            return code, enr
        if not above and (code == CODES[-1] or (code + 1 in enr and enr[code + 1] >= target)):
            return (code + 1 if code < CODES[-1] else code), enr
        code = code - 1 if above else code + 1
    raise MeasureError(f"the whole circuit's trimmed code is more than {SEARCH_CODES_MAX} codes "
                       f"from the model's {start}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model the corner from block simulations and compare "
                                                 "it with the whole circuit.")
    parser.add_argument("--parameters", help="also copy the parameter set to this file")
    options = parser.parse_args(argv)

    try:
        # read the corner
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)} (run it as a sign-off command bench)")
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature_c = measure.parse_number(os.environ["SIGNOFF_TEMP"])
        spice_run.spiceinit(folder)
        bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      temperature_c)

        # characterise the blocks in cascade order
        dac = bench.dac()
        check_alpha_range(dac)
        currents = dac[-1]
        sums = [row["is"] + row["id"] for row in dac]
        steering = sum(sums) / len(sums)
        stage1 = bench.stage1(currents)
        stage2 = bench.stage2(currents, stage1["impedance"])
        output = bench.output(currents, steering, stage2["impedance"])
        text = parameters_text(corner, temperature_c, dac, stage1, stage2, output,
                               {"stage1": stage1["source"], "stage2": stage1["impedance"],
                                "output": stage2["impedance"]})
        (folder / PARAMETERS).write_text(text)
        if options.parameters:
            Path(options.parameters).write_text(text)

        # print the blocks
        print(f"IS + ID {steering * 1e3:.4f} mA, {min(sums) * 1e3:.4f} to {max(sums) * 1e3:.4f} mA over the codes")
        for name, block in (("stage 1", stage1), ("stage 2", stage2)):
            print(f"{name}: available gain {gain_db(block['gain']):.3f} dB, noise temperature "
                  f"{block['noise_k']:.1f} K, output impedance {block['impedance']:.4g} ohm")
        print("alpha   hot_gain_dB  hot_noise_K  cold_gain_dB  cold_noise_K")
        for row in output:
            print(f"{row['alpha']:.4f}  {gain_db(row['gain_hot']):11.3f}  {row['noise_hot_k']:11.1f}  "
                  f"{gain_db(row['gain_cold']):12.3f}  {row['noise_cold_k']:12.1f}")
        sys.stdout.flush()

        # trim the model
        model, parameter_temp_c = run_model(folder, temperature_c)
        if abs(parameter_temp_c - temperature_c) > 1e-3:
            raise MeasureError(f"the model compiled a parameter set for {parameter_temp_c:g} C, not this "
                               f"corner's {temperature_c:g} C")
        enr_model, code_model, _, model_not_found = model_trim(model)

        # run the whole circuit from the model's code
        code_transistor, enr_circuit = whole_circuit_search(bench, code_model)
        enr_transistor = enr_circuit[code_model]
        error = measure.abs_error_db(enr_model[code_model], enr_transistor)

        # the shipped set against the same circuit, at its own corner
        committed = None
        if corner == COMMITTED_CORNER:
            committed_folder = folder / "committed"
            committed_folder.mkdir(exist_ok=True)
            table, _ = run_model(committed_folder, temperature_c, include=COMMITTED_FOLDER)
            enr_committed, code_committed, _, _ = model_trim(table)
            if code_committed not in enr_circuit:
                enr_circuit.update(bench.circuit([code_committed]))
            committed = (code_committed, enr_committed[code_committed], enr_circuit[code_committed])
    except MeasureError as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1

    # print the codes then the figures
    print("code  alpha   model_hot_K  model_cold_K  model_ENR_dB  circuit_ENR_dB")
    for code in CODES:
        circuit = f"{enr_circuit[code]:14.3f}" if code in enr_circuit else ""
        print(f"{code:4d}  {dac[code]['alpha']:.4f}  {model[code][0]:11.1f}  {model[code][1]:12.1f}  "
              f"{enr_model[code]:12.3f}  {circuit}")
    print(f"model trimmed code {code_model}{' (not found, code 31)' if model_not_found else ''}, "
          f"whole circuit {code_transistor}; model {enr_model[code_model]:.3f} dB against transistors "
          f"{enr_transistor:.3f} dB")
    figures = [("enr_model_db", enr_model[code_model]), ("enr_transistor_db", enr_transistor),
               ("enr_error_db", error), ("code_model", code_model), ("code_transistor", code_transistor),
               ("t_cold_model_k", model[code_model][1])]
    if committed:
        code_committed, enr_committed, enr_circuit_committed = committed
        print(f"committed set trimmed code {code_committed}; model {enr_committed:.3f} dB against "
              f"transistors {enr_circuit_committed:.3f} dB")
        figures += [("code_committed", code_committed), ("enr_committed_model_db", enr_committed),
                    ("enr_committed_transistor_db", enr_circuit_committed),
                    ("enr_committed_error_db", measure.abs_error_db(enr_committed, enr_circuit_committed))]
    for name, value in figures:
        print(f"{name} = {measure.number_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
