#!/usr/bin/env python3
"""Bias DAC netlist generator."""
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
BITS = 5

# currents and mirror ratios
REFERENCE_UA = 50.0
OUTPUT_RATIO = 5
FIXED_UA = 4000.0 / 3.0
FIXED_RATIO = 32

# finger cells, width and length in um
UNIT = (0.2, 0.4)
CASCODE = (0.3, 0.45)
SWITCH = (0.3, 0.13)
PMOS = (4.0, 0.4)
PMOS_CASCODE = (4.0, 0.4)
FOLLOWER = (5.0, 0.13)

# finger counts
CASCODE_SHARE = 4
CASCODE_CELLS = 2
SUM_DIODE_FINGERS = 6
FIXED_DIODE_FINGERS = 2
FOLLOWER_FINGERS = 4
CASCODE_BIAS_FINGERS = 100
MIRROR_BIAS_FINGERS = 50

# resistors and capacitors, width and length in um
FOLLOWER_LOAD = (1.0, 11.5)
MIRROR_RESISTOR = (0.5, 108.0)
COMPENSATION = (52.0, 52.0)
BIAS_CAP = (26.0, 26.0)
RPPD_OHM = 260.0

# mismatch of the kit's LV nMOS, and the unit's gm/Id at tt
AVT_MV_UM = 3.9
ABETA_PCT_UM = 0.5
DW_NM = 4.0
DL_NM = 2.0
GM_OVER_ID = 21.0
SIGMA_LIMIT = 0.15


def read_law(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"code", "i_ua"}:
        sys.exit(f"gen_trim_dac: {path} must have the columns code,i_ua")
    try:
        law = {int(row["code"]): float(row["i_ua"]) for row in rows}
    except ValueError as error:
        sys.exit(f"gen_trim_dac: {path}: {error}")
    if sorted(law) != list(range(CODES)) or len(rows) != CODES:
        sys.exit(f"gen_trim_dac: {path} must give each code from 0 to {CODES - 1} once")
    currents = [law[code] for code in range(CODES)]
    if currents[0] <= 0 or any(high <= low for low, high in zip(currents, currents[1:])):
        sys.exit(f"gen_trim_dac: {path} is not positive and strictly increasing")
    return currents


def finger_counts(currents, reference_fingers):
    # Round the cumulative target, not each step, so every code stays within half a finger of the law.
    finger_ua = REFERENCE_UA / reference_fingers
    totals = [round(current / OUTPUT_RATIO / finger_ua) for current in currents]
    counts = [totals[0]] + [high - low for low, high in zip(totals, totals[1:])]
    return counts, finger_ua


def step_sigma(fingers):
    width, length = UNIT
    area = fingers * width * length
    threshold = GM_OVER_ID * AVT_MV_UM * 1e-3 / math.sqrt(area)
    beta = ABETA_PCT_UM * 1e-2 / math.sqrt(area)
    return math.sqrt(threshold ** 2 + beta ** 2 + (DW_NM * 1e-3 / width) ** 2 + (DL_NM * 1e-3 / length) ** 2)


def shared(fingers):
    return max(1, round(fingers / CASCODE_SHARE))


def mos(name, drain, gate, source, bulk, model, cell, fingers=1, note=""):
    width, length = cell
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u m={fingers} "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")
    return line + (f" $ {note}" if note else "")


def gate_library():
    lv_n, lv_p = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        "* Decoder gates, minimum length, the pull-up twice the pull-down",
        ".subckt trim_dac_inv a y vdd vss",
        mos("xp", "y", "a", "vdd", "vdd", lv_p, (1.0, 0.13)),
        mos("xn", "y", "a", "vss", "vss", lv_n, (0.5, 0.13)),
        ".ends trim_dac_inv",
        "",
        ".subckt trim_dac_and2 a b y vdd vss",
        mos("xpa", "y_bar", "a", "vdd", "vdd", lv_p, (1.0, 0.13)),
        mos("xpb", "y_bar", "b", "vdd", "vdd", lv_p, (1.0, 0.13)),
        mos("xna", "y_bar", "a", "stack", "vss", lv_n, (1.0, 0.13)),
        mos("xnb", "stack", "b", "vss", "vss", lv_n, (1.0, 0.13)),
        "xout y_bar y vdd vss trim_dac_inv",
        ".ends trim_dac_and2",
        "",
        ".subckt trim_dac_or2 a b y vdd vss",
        mos("xpa", "stack", "a", "vdd", "vdd", lv_p, (2.0, 0.13)),
        mos("xpb", "y_bar", "b", "stack", "vdd", lv_p, (2.0, 0.13)),
        mos("xna", "y_bar", "a", "vss", "vss", lv_n, (0.5, 0.13)),
        mos("xnb", "y_bar", "b", "vss", "vss", lv_n, (0.5, 0.13)),
        "xout y_bar y vdd vss trim_dac_inv",
        ".ends trim_dac_or2",
        "",
    ]


def decoder():
    lines = ["* Input buffers"]
    for bit in range(BITS):
        lines.append(f"xbuffer_{bit}a C{bit} bit_{bit}_bar VDD VSS trim_dac_inv")
        lines.append(f"xbuffer_{bit}b bit_{bit}_bar bit_{bit} VDD VSS trim_dac_inv")

    # Build each level from the one below: bit n-1 ORed into the lower half, ANDed into the upper.
    lines += ["", "* Thermometer decoder, output k high when the code is k or more"]
    nodes = {1: "bit_0"}
    for level in range(2, BITS + 1):
        half = 2 ** (level - 1)
        top = f"bit_{level - 1}"
        upper = {half: top}
        for k in range(1, 2 ** level):
            if k == half:
                continue
            node = f"therm_{k:02d}" if level == BITS else f"level{level}_{k:02d}"
            kind, lower = ("or2", nodes[k]) if k < half else ("and2", nodes[k - half])
            lines.append(f"xlevel{level}_{k:02d} {top} {lower} {node} VDD VSS trim_dac_{kind}")
            upper[k] = node
        nodes = upper

    # Buffer the middle output too, so that every switch gate has its own node.
    middle = 2 ** (BITS - 1)
    lines.append(f"xlevel{BITS}_{middle:02d}a bit_{BITS - 1} therm_{middle:02d}_bar VDD VSS trim_dac_inv")
    lines.append(f"xlevel{BITS}_{middle:02d}b therm_{middle:02d}_bar therm_{middle:02d} VDD VSS trim_dac_inv")
    nodes[middle] = f"therm_{middle:02d}"
    return lines, nodes


def netlist(currents, counts, finger_ua, law_name):
    lv_n, hv_n, hv_p = "sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"
    reference_fingers = round(REFERENCE_UA / finger_ua)
    fixed_fingers = round(FIXED_UA / FIXED_RATIO / finger_ua)
    lines = [
        f"* trim_dac: generated by scripts/gen_trim_dac.py from the code law {law_name}, do not edit by hand",
        "",
        "* Code law, I1 at each code",
    ]
    lines += [f".param trim_law_{code:02d} = {current:.4f}u" for code, current in enumerate(currents)]
    lines += [""] + gate_library()

    decoder_lines, thermometer = decoder()
    gate_fingers = reference_fingers + sum(counts) + fixed_fingers + CASCODE_BIAS_FINGERS + MIRROR_BIAS_FINGERS
    follower_ua = 0.3 / (RPPD_OHM * FOLLOWER_LOAD[1] / FOLLOWER_LOAD[0]) * 1e6
    shift_v = MIRROR_BIAS_FINGERS * finger_ua * 1e-6 * RPPD_OHM * MIRROR_RESISTOR[1] / MIRROR_RESISTOR[0]
    lines += [
        ".subckt trim_dac VCC VDD VSS IREF C0 C1 C2 C3 C4 I1 I2 I3",
        "* Every nMOS leg is the reference leg in fingers: HV cascode over LV mirror over LV switch. The",
        "* cascodes run at one current a finger, so every LV mirror sees the drain voltage of the",
        "* reference, which the ratios need because the short LV fingers have a low output resistance.",
        "",
        "* Reference leg and gate line",
        mos("xreference_cascode", "IREF", "cascode_bias", "reference_drain", "VSS", hv_n, CASCODE,
            shared(reference_fingers), f"one finger for {CASCODE_SHARE} unit fingers, fewer drains on the sum node"),
        mos("xreference", "reference_drain", "gate", "reference_source", "VSS", lv_n, UNIT, reference_fingers,
            f"{finger_ua:.4g} uA a finger sets the resolution of the law, short and narrow for a light gate line"),
        mos("xreference_switch", "reference_source", "VDD", "VSS", "VSS", lv_n, SWITCH, reference_fingers,
            "always on, one finger a unit finger, copies the drop of a code switch"),
        mos("xfollower", "VDD", "IREF", "gate", "VSS", lv_n, FOLLOWER, FOLLOWER_FINGERS,
            "drives the gate line with about twice the conductance of a diode"),
        f"xfollower_load gate VSS VSS rppd w={FOLLOWER_LOAD[0]:g}u l={FOLLOWER_LOAD[1]:g}u $ "
        f"about {follower_ua:.0f} uA, and pulls the gate line to VSS while IREF is absent",
        f"xcompensation IREF VSS cap_cmim w={COMPENSATION[0]:g}u l={COMPENSATION[1]:g}u $ "
        "dominant pole of the reference loop, also keeps the loop from lifting the gate line after a kick",
        f"xwire_gate gate VSS cparasitic c=60f $ gate line along {gate_fingers} fingers",
        "",
        "* Cascode bias, one unit Vgs and one cascode Vgs above VSS",
        mos("xbias_unit", "bias_drain", "gate", "bias_source", "VSS", lv_n, UNIT, CASCODE_BIAS_FINGERS,
            f"{CASCODE_BIAS_FINGERS * finger_ua:.4g} uA, enough to recharge the bias line within a code step"),
        mos("xbias_switch", "bias_source", "VDD", "VSS", "VSS", lv_n, SWITCH, CASCODE_BIAS_FINGERS),
        mos("xbias_cascode", "bias_mirror", "VDD", "bias_drain", "VSS", hv_n, CASCODE, CASCODE_BIAS_FINGERS,
            "gate on VDD, so the cascode bias cannot hold itself off"),
        mos("xbias_diode", "bias_mirror", "bias_mirror", "VCC", "VCC", hv_p, PMOS, 1),
        mos("xbias_output", "cascode_bias", "bias_mirror", "VCC", "VCC", hv_p, PMOS, 1),
        mos("xbias_stack_cascode", "cascode_bias", "cascode_bias", "stack_drain", "VSS", hv_n, CASCODE,
            shared(CASCODE_BIAS_FINGERS), "the finger current of every cascode"),
        mos("xbias_stack", "stack_drain", "stack_drain", "stack_source", "VSS", lv_n, UNIT, CASCODE_BIAS_FINGERS,
            "the finger current of every unit, so the units' drains sit at their own Vgs"),
        mos("xbias_stack_switch", "stack_source", "VDD", "VSS", "VSS", lv_n, SWITCH, CASCODE_BIAS_FINGERS),
        f"xbias_capacitor cascode_bias VSS cap_cmim w={BIAS_CAP[0]:g}u l={BIAS_CAP[1]:g}u $ "
        "holds the cascode gates while the units switch",
        "xwire_bias cascode_bias VSS cparasitic c=60f $ cascode bias line",
        "",
        "* Code units, unit k on when the code is k or more",
    ]
    for code, fingers in enumerate(counts):
        step = currents[0] if code == 0 else currents[code] - currents[code - 1]
        actual = fingers * finger_ua * OUTPUT_RATIO
        control = "VDD" if code == 0 else thermometer[code]
        reason = "always on, code 0" if code == 0 else f"step {step:.2f} uA in the law"
        lines += [
            mos(f"xcascode_{code:02d}", "sum", "cascode_bias", f"drain_{code:02d}", "VSS", hv_n, CASCODE,
                shared(fingers)),
            mos(f"xunit_{code:02d}", f"drain_{code:02d}", "gate", f"source_{code:02d}", "VSS", lv_n, UNIT, fingers,
                f"{reason}, {actual:.2f} uA at I1, sigma {100 * step_sigma(fingers):.1f} %"),
            mos(f"xswitch_{code:02d}", f"source_{code:02d}", control, "VSS", "VSS", lv_n, SWITCH, fingers),
        ]
    lines += [
        "",
        "* Output mirror bias, a fixed Vsd for the main devices under their cascodes",
        mos("xmirror_bias_unit", "mirror_bias_drain", "gate", "mirror_bias_source", "VSS", lv_n, UNIT,
            MIRROR_BIAS_FINGERS),
        mos("xmirror_bias_switch", "mirror_bias_source", "VDD", "VSS", "VSS", lv_n, SWITCH, MIRROR_BIAS_FINGERS),
        mos("xmirror_bias_cascode", "mirror_bias", "cascode_bias", "mirror_bias_drain", "VSS", hv_n, CASCODE,
            shared(MIRROR_BIAS_FINGERS)),
        mos("xmirror_bias_diode", "mirror_bias", "mirror_bias", "mirror_bias_top", "VCC", hv_p, PMOS_CASCODE, 1,
            "the finger current of the PMOS cascodes near mid code"),
        f"xmirror_bias_resistor VCC mirror_bias_top VSS rppd w={MIRROR_RESISTOR[0]:g}u l={MIRROR_RESISTOR[1]:g}u $ "
        f"{shift_v:.2f} V, keeps the main devices saturated at code 31",
        f"xmirror_bias_capacitor VCC mirror_bias cap_cmim w={BIAS_CAP[0]:g}u l={BIAS_CAP[1]:g}u $ "
        "holds the cascode gates while the sum node swings",
        "",
        "* Output mirror, separate devices for I1 and I2",
        mos("xsum_diode", "sum_tap", "sum", "VCC", "VCC", hv_p, PMOS, SUM_DIODE_FINGERS,
            f"{currents[-1] / OUTPUT_RATIO:.0f} uA at code 31, short and small for a fast sum node"),
        mos("xsum_cascode", "sum", "mirror_bias", "sum_tap", "VCC", hv_p, PMOS_CASCODE,
            SUM_DIODE_FINGERS * CASCODE_CELLS, "twice the main device, so its Vsg moves little with the code"),
        mos("xoutput_1", "output_1_tap", "sum", "VCC", "VCC", hv_p, PMOS, SUM_DIODE_FINGERS * OUTPUT_RATIO,
            f"ratio {OUTPUT_RATIO} keeps the summed current low"),
        mos("xoutput_1_cascode", "I1", "mirror_bias", "output_1_tap", "VCC", hv_p, PMOS_CASCODE,
            SUM_DIODE_FINGERS * OUTPUT_RATIO * CASCODE_CELLS),
        mos("xoutput_2", "output_2_tap", "sum", "VCC", "VCC", hv_p, PMOS, SUM_DIODE_FINGERS * OUTPUT_RATIO),
        mos("xoutput_2_cascode", "I2", "mirror_bias", "output_2_tap", "VCC", hv_p, PMOS_CASCODE,
            SUM_DIODE_FINGERS * OUTPUT_RATIO * CASCODE_CELLS),
        "xwire_sum sum VSS cparasitic c=40f $ diode to both output devices",
        "",
        "* Fixed I3",
        mos("xfixed_cascode", "fixed", "cascode_bias", "fixed_drain", "VSS", hv_n, CASCODE, shared(fixed_fingers)),
        mos("xfixed_unit", "fixed_drain", "gate", "fixed_source", "VSS", lv_n, UNIT, fixed_fingers,
            f"{fixed_fingers * finger_ua:.2f} uA into a mirror of {FIXED_RATIO}, little current of its own"),
        mos("xfixed_switch", "fixed_source", "VDD", "VSS", "VSS", lv_n, SWITCH, fixed_fingers),
        mos("xfixed_diode", "fixed_tap", "fixed", "VCC", "VCC", hv_p, PMOS, FIXED_DIODE_FINGERS),
        mos("xfixed_diode_cascode", "fixed", "mirror_bias", "fixed_tap", "VCC", hv_p, PMOS_CASCODE,
            FIXED_DIODE_FINGERS * CASCODE_CELLS),
        mos("xoutput_3", "output_3_tap", "fixed", "VCC", "VCC", hv_p, PMOS, FIXED_DIODE_FINGERS * FIXED_RATIO),
        mos("xoutput_3_cascode", "I3", "mirror_bias", "output_3_tap", "VCC", hv_p, PMOS_CASCODE,
            FIXED_DIODE_FINGERS * FIXED_RATIO * CASCODE_CELLS),
        "",
    ]
    lines += decoder_lines
    lines += [".ends trim_dac", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--law", default=str(ROOT / "circuit" / "trim_law.csv"), help="code law, columns code,i_ua")
    parser.add_argument("--output", default=str(ROOT / "circuit" / "trim_dac.sp"))
    parser.add_argument("--reference-fingers", type=int, default=200,
                        help="fingers of the reference leg, which set the finger current")
    args = parser.parse_args()

    # read the law
    currents = read_law(args.law)
    print(f"gen_trim_dac: {CODES} codes from {args.law}, {currents[0]:g} to {currents[-1]:g} uA")

    # size the units
    counts, finger_ua = finger_counts(currents, args.reference_fingers)
    print(f"gen_trim_dac: {finger_ua:.4g} uA a finger, {sum(counts)} unit fingers")
    print(" code  law uA  step uA  fingers  error %  sigma %")
    failures = []
    for code, fingers in enumerate(counts):
        law_step = currents[0] if code == 0 else currents[code] - currents[code - 1]
        actual = fingers * finger_ua * OUTPUT_RATIO
        error = 100 * (actual - law_step) / law_step
        sigma = step_sigma(fingers) if fingers else math.inf
        print(f"{code:5d} {currents[code]:7.2f} {law_step:8.2f} {fingers:8d} {error:8.2f} {100 * sigma:8.2f}")
        if fingers < 1 or sigma > SIGMA_LIMIT:
            failures.append(code)
    if failures:
        sys.exit(f"gen_trim_dac: codes {failures} need more fingers: raise --reference-fingers")

    # write the netlist
    law_name = Path(args.law).resolve()
    law_name = law_name.relative_to(ROOT) if law_name.is_relative_to(ROOT) else law_name
    Path(args.output).write_text(netlist(currents, counts, finger_ua, law_name))
    print(f"gen_trim_dac: wrote {args.output}")


if __name__ == "__main__":
    main()
