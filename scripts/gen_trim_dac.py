#!/usr/bin/env python3
"""Bias DAC netlist generator."""
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_soa  # noqa: E402

CODES = 32
BITS = 5

# output currents at 27 C, tt, in uA
I1_UA = 1200.0
I2_UA = 1000.0
I3_UA = 4600.0 / 3.0
STEER_UA = 1150.0 / 3.0

# I3 release at power-up, resistor and capacitor in um
RELEASE_RESISTOR = (0.5, 368.0)
RELEASE_CAPACITOR = (64.0, 64.0)

# internal currents at 27 C, tt, in uA
REFERENCE_UA = 50.0
PTAT_UA = 200.0 / 3.0
SHAPED_UA = 100.0

# finger counts of the IREF mirror and the shaper
REFERENCE_FINGERS = 3
PTAT_FINGERS = 4
SHAPER_FEED_FINGERS = 2
ARRAY_FEED_FINGERS = 2
ARRAY_UA = ARRAY_FEED_FINGERS * PTAT_UA
DRIVER_FINGERS = 4
STEER_DIODE_FINGERS = 24

# shaper voltage at 27 C, and the kit resistors' length per ohm at the widths used
SHAPER_V = 0.3
RSIL_WIDTH = 1.0
RSIL_UM_PER_OHM = 324.6 / 2236.6
RPPD_WIDTH = 2.0
RPPD_UM_PER_OHM = 23.1 / 3020.1

# finger cells, width and length in um
NMOS_CELL = (10.0, 2.0)
PMOS_CELL = (10.0, 1.0)
STEER_CELL = (10.0, 2.0)
UNIT = (0.3, 8.0)
SWITCH = (0.3, 0.13)
CASCODE = (10.0, 0.5)
TAIL = (0.6, 1.0)
PAIR = (4.0, 2.0)
LOAD = (1.0, 4.0)
BIAS_FEED = (1.0, 1.0)
RELEASE_FEED = (1.0, 1.0)
RELEASE_PASS = (1.0, 4.0)
RELEASE_HOLD = (1.0, 1.0)

# decoder devices, widths in um, pull-up first
DECODER_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GATE_LENGTH = 0.45
INVERTER = (1.0, 0.5)
NAND = (1.0, 1.0)
NOR = (2.0, 0.5)
LATE = (0.5, 0.5)
DRIVER = (0.6, 1.0)
TOP_BUFFER_FINGERS = 8
EDGE_CAP = (4.5, 4.5)

# decoder rail, resistors and capacitor in um
RAIL_RESISTOR = (1.0, 3.64)
RAIL_RESISTOR_OHM = 1000.0
RAIL_BLEED = (0.5, 40.1)
RAIL_BLEED_OHM = 130000.0
RAIL_CAP = (50.0, 50.0)

# capacitors, width and length in um
COMPENSATION = (60.0, 60.0)
BIAS_CAP = (20.0, 20.0)

# mismatch of the kit's LV nMOS, and the unit's gm/Id at tt
AVT_MV_UM = 3.9
ABETA_PCT_UM = 0.5
DW_NM = 4.0
DL_NM = 2.0
GM_OVER_ID = 18.0
SIGMA_LIMIT = 0.15


def read_law(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"code", "alpha"}:
        sys.exit(f"gen_trim_dac: {path} must have exactly the columns code,alpha")
    try:
        law = {int(row["code"]): float(row["alpha"]) for row in rows}
    except ValueError as error:
        sys.exit(f"gen_trim_dac: {path}: {error}")
    if sorted(law) != list(range(CODES)) or len(rows) != CODES:
        sys.exit(f"gen_trim_dac: {path} must give each code from 0 to {CODES - 1} once")
    alphas = [law[code] for code in range(CODES)]
    if alphas[0] <= 0 or alphas[-1] >= 1 or any(high <= low for low, high in zip(alphas, alphas[1:])):
        sys.exit(f"gen_trim_dac: {path} is not strictly increasing between 0 and 1")
    return alphas


def finger_counts(alphas, total):
    # Round the cumulative signal share, not each step, so every code stays within half a finger of the law.
    signal = [round(alpha * total) for alpha in alphas]
    counts = [signal[0]] + [high - low for low, high in zip(signal, signal[1:])]
    return counts, total - signal[-1]


def step_sigma(fingers):
    width, length = UNIT
    area = fingers * width * length
    threshold = GM_OVER_ID * AVT_MV_UM * 1e-3 / math.sqrt(area)
    beta = ABETA_PCT_UM * 1e-2 / math.sqrt(area)
    return math.sqrt(threshold ** 2 + beta ** 2 + (DW_NM * 1e-3 / width) ** 2 / fingers
                     + (DL_NM * 1e-3 / length) ** 2 / fingers)


def mos(name, drain, gate, source, bulk, model, cell, fingers=1, note=""):
    width, length = cell
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u m={fingers} "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")
    return line + (f" $ {note}" if note else "")


def static_gate(kind):
    n, p = DECODER_MODELS
    length = GATE_LENGTH
    lines = [f".subckt trim_dac_{kind} a b y y_bar vdd vss"]
    if kind == "and2":
        lines += [
            mos("xpa", "y_bar", "a", "vdd", "vdd", p, (NAND[0], length)),
            mos("xpb", "y_bar", "b", "vdd", "vdd", p, (NAND[0], length)),
            mos("xna", "y_bar", "a", "stack", "vss", n, (NAND[1], length)),
            mos("xnb", "stack", "b", "vss", "vss", n, (NAND[1], length)),
        ]
    else:
        lines += [
            mos("xpa", "stack", "a", "vdd", "vdd", p, (NOR[0], length)),
            mos("xpb", "y_bar", "b", "stack", "vdd", p, (NOR[0], length)),
            mos("xna", "y_bar", "a", "vss", "vss", n, (NOR[1], length)),
            mos("xnb", "y_bar", "b", "vss", "vss", n, (NOR[1], length)),
        ]
    return lines + ["xout y_bar y vdd vss trim_dac_inv", f".ends trim_dac_{kind}", ""]


def switch_driver(kind, fingers=1, suffix=""):
    n, p = DECODER_MODELS
    length = GATE_LENGTH
    up, down = DRIVER
    if kind == "buffer":
        lines = [
            f".subckt trim_dac_switch_buffer{suffix} a a_bar y y_bar vdd vss",
            mos("xlate_p", "late_bar", "a", "vdd", "vdd", p, (LATE[0], length)),
            mos("xlate_n", "late_bar", "a", "vss", "vss", n, (LATE[1], length)),
            mos("xdown", "y", "a_bar", "vss", "vss", n, (down, length), fingers),
            mos("xdown_bar", "y_bar", "a", "vss", "vss", n, (down, length), fingers),
        ]
    elif kind == "and2":
        lines = [
            ".subckt trim_dac_switch_and2 a a_bar b b_bar y y_bar vdd vss",
            mos("xlate_pa", "late_bar", "a", "vdd", "vdd", p, (LATE[0], length)),
            mos("xlate_pb", "late_bar", "b", "vdd", "vdd", p, (LATE[0], length)),
            mos("xlate_na", "late_bar", "a", "late_stack", "vss", n, (2 * LATE[1], length)),
            mos("xlate_nb", "late_stack", "b", "vss", "vss", n, (2 * LATE[1], length)),
            mos("xdown_a", "y", "a_bar", "vss", "vss", n, (down, length)),
            mos("xdown_b", "y", "b_bar", "vss", "vss", n, (down, length)),
            mos("xdown_bar_a", "y_bar", "a", "stack", "vss", n, (2 * down, length)),
            mos("xdown_bar_b", "stack", "b", "vss", "vss", n, (2 * down, length)),
        ]
    else:
        lines = [
            ".subckt trim_dac_switch_or2 a a_bar b b_bar y y_bar vdd vss",
            mos("xlate_pa", "late_stack", "a", "vdd", "vdd", p, (2 * LATE[0], length)),
            mos("xlate_pb", "late_bar", "b", "late_stack", "vdd", p, (2 * LATE[0], length)),
            mos("xlate_na", "late_bar", "a", "vss", "vss", n, (LATE[1], length)),
            mos("xlate_nb", "late_bar", "b", "vss", "vss", n, (LATE[1], length)),
            mos("xdown_a", "y", "a_bar", "stack", "vss", n, (2 * down, length)),
            mos("xdown_b", "stack", "b_bar", "vss", "vss", n, (2 * down, length)),
            mos("xdown_bar_a", "y_bar", "a", "vss", "vss", n, (down, length)),
            mos("xdown_bar_b", "y_bar", "b", "vss", "vss", n, (down, length)),
        ]
    return lines + [
        mos("xup", "y", "late_bar", "vdd", "vdd", p, (up, length), fingers,
            note="let go only by the late complement, once the pull-down tree holds y"),
        mos("xup_bar", "y_bar", "y", "vdd", "vdd", p, (up, length), fingers,
            note="let go only once y has risen, after the pull-down tree holds y_bar"),
        f".ends trim_dac_switch_{kind}{suffix}",
        "",
    ]


def gate_library():
    n, p = DECODER_MODELS
    length = GATE_LENGTH
    lines = [
        "* Decoder gates in HV devices, so that their own edges reach no LV device",
        ".subckt trim_dac_inv a y vdd vss",
        mos("xp", "y", "a", "vdd", "vdd", p, (INVERTER[0], length)),
        mos("xn", "y", "a", "vss", "vss", n, (INVERTER[1], length)),
        ".ends trim_dac_inv",
        "",
        ".subckt trim_dac_inv_wide a y vdd vss",
        mos("xp", "y", "a", "vdd", "vdd", p, (INVERTER[0], length), TOP_BUFFER_FINGERS),
        mos("xn", "y", "a", "vss", "vss", n, (INVERTER[1], length), TOP_BUFFER_FINGERS),
        ".ends trim_dac_inv_wide",
        "",
    ]
    lines += static_gate("and2") + static_gate("or2")
    lines += [
        "* Switch drivers. A pull-down tree takes each output from the inputs, and each pull-up is",
        "* released only after that tree conducts, so that no pull-up dumps its channel into a held",
        "* switch gate.",
    ]
    lines += switch_driver("buffer") + switch_driver("buffer", TOP_BUFFER_FINGERS, "_wide")
    return lines + switch_driver("and2") + switch_driver("or2")


def decoder():
    # The top bit is combined in each unit's own switches, so the gates stop one level short and
    # that level's gates are the switch drivers.
    drive = BITS - 1
    lines = ["* Input buffers. The driver level's top bit has a wide second buffer for its drivers, and",
             "* its first stays narrow, because a fast edge on its complement lifts held switch gates",
             "* through the trees."]
    for bit in range(BITS):
        second = "trim_dac_inv_wide" if bit == drive - 1 else "trim_dac_inv"
        lines.append(f"xbuffer_{bit}a C{bit} bit_{bit}_bar logic VSS trim_dac_inv")
        lines.append(f"xbuffer_{bit}b bit_{bit}_bar bit_{bit} logic VSS {second}")

    # Build each level from the one below: bit n-1 ORed into the lower half, ANDed into the upper.
    lines += ["", "* Thermometer decoder of the lower bits, output k high when they are k or more, and its complement"]
    nodes = {1: "bit_0"}
    for level in range(2, drive + 1):
        half = 2 ** (level - 1)
        top = f"bit_{level - 1}"
        upper = {half: top}
        for k in range(1, 2 ** level):
            if k == half:
                continue
            node = f"level{level}_{k:02d}"
            kind, lower = ("or2", nodes[k]) if k < half else ("and2", nodes[k - half])
            if level == drive:
                lines.append(f"xlevel{level}_{k:02d} {top} {top}_bar {lower} {lower}_bar {node} {node}_bar logic VSS "
                             f"trim_dac_switch_{kind}")
            else:
                lines.append(f"xlevel{level}_{k:02d} {top} {lower} {node} {node}_bar logic VSS trim_dac_{kind}")
            upper[k] = node
        nodes = upper

    # Drive the middle pair and the top bit too, so that every switch gate has a driver of its own.
    middle = 2 ** (drive - 1)
    node = f"level{drive}_{middle:02d}"
    lines.append(f"xlevel{drive}_{middle:02d} bit_{drive - 1} bit_{drive - 1}_bar {node} {node}_bar logic VSS "
                 "trim_dac_switch_buffer")
    nodes[middle] = node
    lines.append(f"xtop bit_{BITS - 1} bit_{BITS - 1}_bar top top_bar logic VSS trim_dac_switch_buffer_wide")

    # Load every driver input below the driver level's top bit.
    lines += ["", "* Edge capacitors, about 30 fF. A fast input edge couples through the pull-down tree into a",
              "* switch gate that its pull-up still holds, and would lift it above the rail."]
    inputs = [f"level{drive - 1}_{k:02d}" for k in range(1, middle) if k != middle // 2] + [f"bit_{drive - 2}"]
    for node in inputs:
        for name in (node, f"{node}_bar"):
            lines.append(f"xedge_{name} {name} VSS cap_cmim w={EDGE_CAP[0]:g}u l={EDGE_CAP[1]:g}u")
    return lines, nodes


def unit_switches(code, fingers, lower):
    """Switches of unit k, which steer it to the signal side when the code is k or more.

    Below half scale the unit is on the signal side if the top bit or the lower bits say so, so its
    signal switches are in parallel and its dump switches in series; above half scale the reverse.
    """
    half = 2 ** (BITS - 1)
    unit = f"unit_{code:02d}"
    if code == half:
        return [mos(f"xsignal_{code:02d}", "signal_low", "top", unit, "VSS", "sg13_lv_nmos", SWITCH, fingers),
                mos(f"xdump_{code:02d}", "dump_low", "top_bar", unit, "VSS", "sg13_lv_nmos", SWITCH, fingers)]
    gate = lower[code % half]
    sides = {"signal": ("signal_low", "top", gate), "dump": ("dump_low", "top_bar", f"{gate}_bar")}
    series = "dump" if code < half else "signal"
    lines = []
    for side, (sum_node, first, second) in sides.items():
        if side == series:
            middle = f"{side}_{code:02d}_middle"
            lines += [mos(f"x{side}_{code:02d}a", sum_node, first, middle, "VSS", "sg13_lv_nmos", SWITCH, fingers),
                      mos(f"x{side}_{code:02d}b", middle, second, unit, "VSS", "sg13_lv_nmos", SWITCH, fingers)]
        else:
            lines += [mos(f"x{side}_{code:02d}a", sum_node, first, unit, "VSS", "sg13_lv_nmos", SWITCH, fingers),
                      mos(f"x{side}_{code:02d}b", sum_node, second, unit, "VSS", "sg13_lv_nmos", SWITCH, fingers)]
    return lines


def resistors():
    shaper_rsil = SHAPER_V / (SHAPER_FEED_FINGERS * PTAT_UA * 1e-6)
    shaper_rppd = SHAPER_V / (SHAPED_UA * 1e-6)
    return shaper_rsil, shaper_rppd


def netlist(alphas, counts, dump_fingers, law_name, currents):
    lv_n, hv_n, hv_p = "sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"
    total = sum(counts) + dump_fingers
    finger_ua = ARRAY_UA / total
    steer_ratio = currents["steer"] / ARRAY_UA
    shaper_rsil, shaper_rppd = resistors()
    output_1 = round(currents["i1"] / SHAPED_UA)
    output_2 = round(currents["i2"] / SHAPED_UA)
    output_3 = round(currents["i3"] / PTAT_UA)
    bias_ua = PTAT_UA * BIAS_FEED[0] / BIAS_FEED[1] / (PMOS_CELL[0] / PMOS_CELL[1])
    bias_fingers = round(bias_ua / finger_ua)
    tail_ua = PTAT_UA * TAIL[0] / TAIL[1] / (PMOS_CELL[0] / PMOS_CELL[1])
    lines = [
        f"* trim_dac: generated by scripts/gen_trim_dac.py from the code law {law_name}, do not edit by hand",
        "",
        "* Code law, alpha at each code",
    ]
    lines += [f".param trim_law_{code:02d} = {alpha:.6f}" for code, alpha in enumerate(alphas)]
    lines += [""] + gate_library()

    decoder_lines, lower = decoder()
    lines += [
        ".subckt trim_dac VCC VDD VSS IREF C0 C1 C2 C3 C4 I1 I2 I3 IS ID",
        "",
        "* IREF mirror",
        mos("xreference", "IREF", "IREF", "VSS", "VSS", hv_n, NMOS_CELL, REFERENCE_FINGERS,
            "wide, so the pin stays low and little of IREF is lost in the generator's compliance"),
        mos("xptat_sink", "ptat", "IREF", "VSS", "VSS", hv_n, NMOS_CELL, PTAT_FINGERS,
            f"{PTAT_UA:.1f} uA"),
        mos("xptat_diode", "ptat", "ptat", "VCC", "VCC", hv_p, PMOS_CELL, 1),
        "xwire_ptat ptat VSS cparasitic c=60f $ PTAT gate line to I3, the shaper and the array",
        "",
        "* PTAT output I3",
        mos("xoutput_3", "I3", "i3_gate", "VCC", "VCC", hv_p, PMOS_CELL, output_3,
            f"{output_3 * PTAT_UA:.1f} uA at 27 C"),
        "",
        "* I3 release at power-up",
        "* I3's gate is held at VCC until a PTAT copy charges the release node, 2.5 to 4 us after",
        "* IREF arrives and at least 1.4 us after IS and ID have raised the output stage's cascode",
        "* bases. The output stage's common-emitter device would otherwise conduct while those bases",
        "* are still rising, and a cascode with its base still low would hold about 2.2 V. The gate",
        "* is switched rather than filtered, because an RC on it kept I3 outside 1 % for up to 17 us.",
        mos("xrelease_feed", "release", "ptat", "VCC", "VCC", hv_p, RELEASE_FEED, 1),
        f"xrelease_resistor release VSS VSS rhigh w={RELEASE_RESISTOR[0]:g}u l={RELEASE_RESISTOR[1]:g}u $ "
        "1 Mohm, holds the node low while IREF is absent",
        f"xrelease_capacitor release VSS cap_cmim w={RELEASE_CAPACITOR[0]:g}u l={RELEASE_CAPACITOR[1]:g}u $ "
        f"{1.48e-3 * RELEASE_CAPACITOR[0] * RELEASE_CAPACITOR[1]:.1f} pF",
        mos("xrelease_pass", "ptat", "release", "i3_gate", "VSS", hv_n, RELEASE_PASS, 1,
            "long, so that I3 rises in about 0.3 us and barely moves the PTAT line"),
        mos("xrelease_hold", "i3_gate", "release", "VCC", "VCC", hv_p, RELEASE_HOLD, 1),
        "",
        "* Shaper input, the PTAT current through rsil",
        mos("xshaper_feed", "shaper_input", "ptat", "VCC", "VCC", hv_p, PMOS_CELL, SHAPER_FEED_FINGERS),
        f"xshaper_rsil shaper_input VSS VSS rsil w={RSIL_WIDTH:g}u l={shaper_rsil * RSIL_UM_PER_OHM:.4g}u $ "
        f"{shaper_rsil:.0f} ohm, {SHAPER_V:g} V at 27 C",
        "",
        "* Shaper amplifier, PMOS pair for inputs near VSS",
        mos("xtail", "tail", "ptat", "VCC", "VCC", hv_p, TAIL, 1, f"{tail_ua:.1f} uA, low gm for a slow loop"),
        mos("xpair_input", "amplifier_mirror", "shaper_input", "tail", "VCC", hv_p, PAIR, 1),
        mos("xpair_feedback", "control", "shaper_feedback", "tail", "VCC", hv_p, PAIR, 1),
        mos("xload_diode", "amplifier_mirror", "amplifier_mirror", "VSS", "VSS", hv_n, LOAD, 1),
        mos("xload_output", "control", "amplifier_mirror", "VSS", "VSS", hv_n, LOAD, 1),
        f"xcompensation control VSS cap_cmim w={COMPENSATION[0]:g}u l={COMPENSATION[1]:g}u $ "
        "dominant pole, and holds the driver off until IREF arrives",
        "",
        "* Shaper driver and the rppd feedback resistor",
        mos("xdriver", "shaped", "control", "VSS", "VSS", hv_n, PMOS_CELL, DRIVER_FINGERS),
        mos("xshaped_diode", "shaped", "shaped", "VCC", "VCC", hv_p, PMOS_CELL, 1,
            f"{SHAPED_UA:g} uA at 27 C"),
        mos("xshaper_mirror", "shaper_feedback", "shaped", "VCC", "VCC", hv_p, PMOS_CELL, 1),
        f"xshaper_rppd shaper_feedback VSS VSS rppd w={RPPD_WIDTH:g}u l={shaper_rppd * RPPD_UM_PER_OHM:.4g}u $ "
        f"{shaper_rppd:.0f} ohm",
        "xwire_shaped shaped VSS cparasitic c=60f $ shaped gate line to I1 and I2",
        "",
        "* Shaped outputs I1 and I2",
        mos("xoutput_1", "I1", "shaped", "VCC", "VCC", hv_p, PMOS_CELL, output_1,
            f"{output_1 * SHAPED_UA:g} uA at 27 C"),
        mos("xoutput_2", "I2", "shaped", "VCC", "VCC", hv_p, PMOS_CELL, output_2,
            f"{output_2 * SHAPED_UA:g} uA at 27 C"),
        "",
        "* Unit array reference",
        "* The array is fed from the PTAT line, so IS + ID follows the same law as I3.",
        mos("xarray_feed", "unit_gate", "ptat", "VCC", "VCC", hv_p, PMOS_CELL, ARRAY_FEED_FINGERS,
            f"{ARRAY_UA:.1f} uA at 27 C"),
        mos("xarray_reference", "unit_gate", "unit_gate", "VSS", "VSS", lv_n, UNIT, total,
            f"{finger_ua:.3g} uA a finger, as many fingers as the array"),
        "xwire_unit unit_gate VSS cparasitic c=60f $ gate line along the array",
        "",
        "* Cascode bias, one unit Vgs and one cascode Vgs above VSS",
        mos("xbias_feed", "cascode_bias", "ptat", "VCC", "VCC", hv_p, BIAS_FEED, 1, f"{bias_ua:.1f} uA"),
        mos("xbias_cascode", "cascode_bias", "cascode_bias", "bias_foot", "VSS", hv_n, CASCODE, 1,
            "the density of the sum cascodes near mid code"),
        mos("xbias_foot", "bias_foot", "bias_foot", "VSS", "VSS", lv_n, UNIT, bias_fingers,
            "the density of a unit"),
        f"xbias_capacitor cascode_bias VSS cap_cmim w={BIAS_CAP[0]:g}u l={BIAS_CAP[1]:g}u $ "
        "holds the cascode gates while the units switch",
        "",
        "* Sum cascodes, which keep the sum nodes' swing off the LV switches",
        mos("xsignal_cascode", "signal_sum", "cascode_bias", "signal_low", "VSS", hv_n, CASCODE,
            round(ARRAY_UA / 2 / bias_ua)),
        mos("xdump_cascode", "dump_sum", "cascode_bias", "dump_low", "VSS", hv_n, CASCODE,
            round(ARRAY_UA / 2 / bias_ua)),
        "",
        "* Code units, unit k on the signal side when the code is k or more",
    ]
    for code, fingers in enumerate(counts):
        step = alphas[0] if code == 0 else alphas[code] - alphas[code - 1]
        reason = "code 0 share, always on the signal side" if code == 0 else f"step {step:.5f} of alpha in the law"
        lines.append(mos(f"xunit_{code:02d}", f"unit_{code:02d}", "unit_gate", "VSS", "VSS", lv_n, UNIT, fingers,
                         f"{reason}, sigma {100 * step_sigma(fingers):.1f} %"))
        if code == 0:
            lines.append(mos("xsignal_00", "signal_low", "logic", "unit_00", "VSS", lv_n, SWITCH, fingers))
        else:
            lines += unit_switches(code, fingers, lower)
    lines += [
        mos("xunit_dump", "unit_dump", "unit_gate", "VSS", "VSS", lv_n, UNIT, dump_fingers,
            "dump share, always on the dump side"),
        mos("xdump_fixed", "dump_low", "logic", "unit_dump", "VSS", lv_n, SWITCH, dump_fingers),
        "",
        "* Steering mirrors, matched for IS and ID",
        mos("xsignal_diode", "signal_sum", "signal_sum", "VCC", "VCC", hv_p, STEER_CELL, STEER_DIODE_FINGERS,
            "wide, so the outputs keep their current 0.3 V below VCC"),
        mos("xoutput_signal", "IS", "signal_sum", "VCC", "VCC", hv_p, STEER_CELL,
            round(STEER_DIODE_FINGERS * steer_ratio)),
        mos("xdump_diode", "dump_sum", "dump_sum", "VCC", "VCC", hv_p, STEER_CELL, STEER_DIODE_FINGERS),
        mos("xoutput_dump", "ID", "dump_sum", "VCC", "VCC", hv_p, STEER_CELL,
            round(STEER_DIODE_FINGERS * steer_ratio)),
        "",
    ]
    rail_drop = RAIL_RESISTOR_OHM / RAIL_BLEED_OHM * 1.32
    lines += [
        "* Decoder rail, held below VDD so that no kick into a switch gate or a gate output reaches VDD",
        f"xrail_resistor VDD logic VSS rppd w={RAIL_RESISTOR[0]:g}u l={RAIL_RESISTOR[1]:g}u $ "
        f"{RAIL_RESISTOR_OHM / 1e3:g} kohm",
        f"xrail_bleed logic VSS VSS rhigh w={RAIL_BLEED[0]:g}u l={RAIL_BLEED[1]:g}u $ "
        f"{RAIL_BLEED_OHM / 1e3:g} kohm, {1e3 * rail_drop:.0f} mV below VDD at 1.32 V",
        f"xrail_capacitor logic VSS cap_cmim w={RAIL_CAP[0]:g}u l={RAIL_CAP[1]:g}u $ supplies the gates' edges",
        "",
    ]
    lines += decoder_lines
    lines += [".ends trim_dac", ""]
    return "\n".join(lines)


def device_checks(output):
    """Control lines for a bench: the largest voltage across two terminals of every LV and HV MOS."""
    found = gen_soa.subcircuits()
    ports = {"VCC": "vcc", "VDD": "vdd", "VSS": "0", "IREF": "iref"}
    for port in found["trim_dac"]["ports"]:
        ports.setdefault(port, port.lower())
    devices = []
    gen_soa.flatten(found, "trim_dac", "xdac", ports, devices)
    lines = ["* trim_dac: largest voltage across two terminals of every MOS",
             "* Written by scripts/gen_trim_dac.py, and sourced by the DAC's own benches after their runs.",
             ".control", "set lv_max = 0", "set hv_max = 0", "set lv_device = none", "set hv_device = none"]
    for line in gen_soa.vectors(devices, False, plot=""):
        name, expression = line.split()[1], line.split("=", 1)[1].strip()
        kind = "lv" if name.startswith("vlv") else "hv"
        lines += [f"let across = vecmax(abs({expression}))",
                  f"if across gt ${kind}_max", f"  set {kind}_max = \"$&across\"",
                  f"  set {kind}_device = {name[4:]}", "end"]
    lines += [".endc", ".end"]
    Path(output).write_text("\n".join(lines) + "\n")
    return len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--law", default=str(ROOT / "circuit" / "trim_law.csv"), help="code law, columns code,alpha")
    parser.add_argument("--output", default=str(ROOT / "circuit" / "trim_dac.sp"))
    parser.add_argument("--checks", default=str(ROOT / "benches" / "blocks" / "trim_dac_devices.ctl"),
                        help="device voltage lines for the DAC's own benches")
    parser.add_argument("--fingers", type=int, default=2000, help="unit fingers of the whole array")
    parser.add_argument("--i1", type=float, default=I1_UA, help="I1 at 27 C in uA")
    parser.add_argument("--i2", type=float, default=I2_UA, help="I2 at 27 C in uA")
    parser.add_argument("--steer", type=float, default=STEER_UA, help="IS + ID at 27 C in uA")
    parser.add_argument("--i3", type=float, default=I3_UA, help="I3 at 27 C in uA")
    args = parser.parse_args()
    currents = {"i1": args.i1, "i2": args.i2, "steer": args.steer, "i3": args.i3}

    # read the law
    alphas = read_law(args.law)
    print(f"gen_trim_dac: {CODES} codes from {args.law}, alpha {alphas[0]:g} to {alphas[-1]:g}")

    # check that each output is a whole number of fingers
    for name, step in (("i1", SHAPED_UA), ("i2", SHAPED_UA), ("i3", PTAT_UA), ("steer", ARRAY_UA / STEER_DIODE_FINGERS)):
        fingers = currents[name] / step
        if abs(fingers - round(fingers)) > 0.01 or round(fingers) < 1:
            sys.exit(f"gen_trim_dac: {name} of {currents[name]:g} uA is not a whole number of {step:.4g} uA fingers")

    # size the units
    counts, dump_fingers = finger_counts(alphas, args.fingers)
    print(f"gen_trim_dac: {args.fingers} unit fingers, code 0 share {counts[0]}, dump share {dump_fingers}")
    print(" code  alpha law  alpha DAC  error dB  fingers  sigma %")
    failures = []
    signal = 0
    worst = 0.0
    for code, fingers in enumerate(counts):
        signal += fingers
        actual = signal / args.fingers
        error = 20 * math.log10(actual / alphas[code])
        worst = max(worst, abs(error))
        sigma = step_sigma(fingers) if fingers else math.inf
        print(f"{code:5d} {alphas[code]:10.5f} {actual:10.5f} {error:9.4f} {fingers:8d} {100 * sigma:8.2f}")
        if fingers < 1 or sigma > SIGMA_LIMIT:
            failures.append(code)
    print(f"gen_trim_dac: largest rounding error {worst:.4f} dB")
    if failures:
        sys.exit(f"gen_trim_dac: codes {failures} need more fingers: raise --fingers")

    # keep a dump finger at code 31, or the dump cascode's base floats
    if dump_fingers < 1:
        sys.exit(f"gen_trim_dac: alpha {alphas[-1]:g} at code 31 leaves no dump finger: raise --fingers")

    # write the netlist and the device checks
    law_name = Path(args.law).resolve()
    law_name = law_name.relative_to(ROOT) if law_name.is_relative_to(ROOT) else law_name
    Path(args.output).write_text(netlist(alphas, counts, dump_fingers, law_name, currents))
    print(f"gen_trim_dac: wrote {args.output}")
    devices = device_checks(args.checks)
    print(f"gen_trim_dac: wrote {args.checks}, {devices} devices")


if __name__ == "__main__":
    main()
