#!/usr/bin/env python3
# spotnoise bench figures

import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path

# physical constants and the load
BOLTZMANN = 1.380649e-23
LOAD_OHM = 50.0
T_REFERENCE = 290.0
ABSOLUTE_ZERO_C = -273.15

# band and trim
BAND_HZ = [130e9 + step * 1e9 for step in range(41)]
CENTER_HZ = 150e9
CENTER = BAND_HZ.index(CENTER_HZ)
MATCH_HZ = 1e6
CODES = range(32)
ENR_TARGET_DB = 17.75
SAME_POINT_DB = 0.01

# stability span
SPAN_HZ = (1e9, 300e9)
STABILITY_FILES = {"amp_on": "mu_on_min", "amp_off": "mu_off_min",
                   "stage1": "mu_stage1_min", "stage2": "mu_stage2_min",
                   "core_on": "mu_core_on_min", "core_off": "mu_core_off_min",
                   "core_on_code0": "mu_core_on_code0_min", "core_off_code0": "mu_core_off_code0_min"}

# transient windows
PS = 1e-12
KICK_T0 = 10 * PS
KICK_PERIOD = 510 * PS
KICK_EARLY = (5 * PS, 55 * PS)
KICK_LATE = 100 * PS
KICK_SETTLE = 20 * PS
POWER_TAIL = 0.1
MIN_SAMPLES = 5
TIME_SLACK = 1e-18

# operating-area columns
SOA_PREFIXES = {"vce": "vce_max_v", "dtj": "tj_max_c", "icpe": "ic_per_emitter_max_ma",
                "vlv": "lv_max_v", "vhv": "hv_max_v", "vbc": "vbc_max_v"}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


# Arithmetic

def noise_temperature(density):
    return density ** 2 / (BOLTZMANN * LOAD_OHM)


def enr_db(t_hot):
    if not t_hot > T_REFERENCE:
        raise MeasureError(f"T_hot of {t_hot:.1f} K is not above {T_REFERENCE:.0f} K, so it has no ENR")
    return 10 * math.log10((t_hot - T_REFERENCE) / T_REFERENCE)


def y_db(t_hot, t_cold):
    if not (t_hot > 0 and t_cold > 0):
        raise MeasureError(f"Y needs positive temperatures, got {t_hot:g} K over {t_cold:g} K")
    return 10 * math.log10(t_hot / t_cold)


def magnitude_db(real, imaginary):
    magnitude = math.hypot(real, imaginary)
    if magnitude == 0:
        raise MeasureError("a zero magnitude has no value in dB")
    return 20 * math.log10(magnitude)


def mu_load(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - delta * s11.conjugate()) + abs(s12 * s21)
    if denominator == 0:
        raise MeasureError("mu is unbounded for a two-port with S22 and S12 S21 both zero")
    return (1 - abs(s11) ** 2) / denominator


def abs_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def pick_worst(values, places, highest=True):
    # The first of equal values wins, so ties report the earliest place.
    worst = None
    for value, place in zip(values, places, strict=True):
        if worst is None or (value > worst[0] if highest else value < worst[0]):
            worst = (value, place)
    if worst is None:
        raise MeasureError("no value to pick from")
    return worst


def trim_search(enr_by_code, target=ENR_TARGET_DB):
    for code, enr in enumerate(enr_by_code):
        if enr >= target:
            return code, int(code == 0), 0
    return len(enr_by_code) - 1, 0, 1


def signed_steps(enr_by_code):
    return [later - earlier for earlier, later in zip(enr_by_code, enr_by_code[1:])]


def window(time, values, start, stop, what):
    samples = [(t, v) for t, v in zip(time, values) if start - TIME_SLACK <= t <= stop + TIME_SLACK]
    if len(samples) < MIN_SAMPLES:
        raise MeasureError(f"the {what} window from {start:.4g} s to {stop:.4g} s holds "
                           f"{len(samples)} samples, fewer than {MIN_SAMPLES}")
    return samples


def time_mean(samples):
    # Weight by time because ngspice steps are uneven.
    span = samples[-1][0] - samples[0][0]
    if span <= 0:
        raise MeasureError("a window of zero duration has no mean")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
    return area / span


def peak_deviation(samples, level):
    return max(abs(v - level) for _, v in samples)


def kick_decay(time, voltage, t0=KICK_T0):
    end = time[-1]
    if t0 + KICK_EARLY[1] > end - KICK_LATE:
        raise MeasureError(f"the run ends at {end:.4g} s, too soon after the kick at {t0:.4g} s "
                           "for the late window to follow the early one")
    final = time_mean(window(time, voltage, end - KICK_SETTLE, end, "settling"))
    early = peak_deviation(window(time, voltage, t0 + KICK_EARLY[0], t0 + KICK_EARLY[1], "early"), final)
    late = peak_deviation(window(time, voltage, end - KICK_LATE, end, "late"), final)
    if early == 0:
        raise MeasureError("no response in the early window, so no decay (check --t0)")
    return late / early, early, late


def tail_mean(time, values, fraction=POWER_TAIL):
    start = time[-1] - fraction * (time[-1] - time[0])
    return time_mean(window(time, values, start, time[-1], "averaging"))


# File readers

@contextlib.contextmanager
def blame(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def parse_number(field):
    if not NUMBER.fullmatch(field):
        if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasureError(f"{field!r} is not a finite number")
        raise MeasureError(f"cannot read {field!r} as a number")
    value = float(field)
    if not math.isfinite(value):
        raise MeasureError(f"{field!r} is not a finite number")
    return value


def read_table(path, required):
    with blame(path):
        if not path.is_file():
            raise MeasureError("missing")
        lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
                 if line.strip()]
        if not lines:
            raise MeasureError("empty")
        names = lines[0][1]
        if len(set(names)) != len(names):
            raise MeasureError(f"repeated column names in {' '.join(names)}")
        if NUMBER.fullmatch(names[0]):
            raise MeasureError("no column names on the first line (wrdata needs wr_vecnames)")
        missing = [name for name in required if name not in names]
        if missing:
            raise MeasureError(f"no column {', '.join(missing)} (has {' '.join(names)})")
        if len(lines) < 2:
            raise MeasureError("no data rows")

        columns = {name: [] for name in names}
        for number, fields in lines[1:]:
            if len(fields) != len(names):
                raise MeasureError(f"line {number} has {len(fields)} fields under {len(names)} names")
            for name, field in zip(names, fields):
                try:
                    columns[name].append(parse_number(field))
                except MeasureError as error:
                    raise MeasureError(f"line {number}, column {name}: {error}") from None
        return columns


def band_rows(frequency):
    rows = []
    for target in BAND_HZ:
        nearest = min(range(len(frequency)), key=lambda row: abs(frequency[row] - target))
        if abs(frequency[nearest] - target) > MATCH_HZ:
            raise MeasureError(f"no point at {target / 1e9:g} GHz (the band is 130 to 170 GHz in 1 GHz steps)")
        rows.append(nearest)
    return rows


def band_temperatures(path):
    columns = read_table(path, ["frequency", "onoise_spectrum"])
    with blame(path):
        rows = band_rows(columns["frequency"])
        densities = [columns["onoise_spectrum"][row] for row in rows]
        if min(densities) < 0:
            raise MeasureError("negative noise density")
        return [noise_temperature(density) for density in densities]


def center_temperature(path):
    columns = read_table(path, ["frequency", "onoise_spectrum"])
    with blame(path):
        rows = [row for row, frequency in enumerate(columns["frequency"])
                if abs(frequency - CENTER_HZ) <= MATCH_HZ]
        if not rows:
            raise MeasureError("no point at 150 GHz")
        density = columns["onoise_spectrum"][rows[0]]
        if density < 0:
            raise MeasureError("negative noise density")
        return noise_temperature(density)


def band_file(folder, state, code):
    paths = sorted(folder.glob(f"trim_band_{state}_*.dat"))
    if len(paths) != 1:
        raise MeasureError(f"needs exactly one trim_band_{state}_CC.dat, found "
                           f"{[path.name for path in paths] or 'none'}")
    match = re.fullmatch(rf"trim_band_{state}_(\d\d)\.dat", paths[0].name)
    if not match:
        raise MeasureError(f"{paths[0].name} does not name a two-digit code")
    if int(match.group(1)) != code:
        raise MeasureError(f"{paths[0].name} was taken at code {int(match.group(1))}, "
                           f"but the trimmed code is {code}")
    return paths[0]


def complex_column(columns, name):
    return [complex(real, imaginary) for real, imaginary in zip(columns[f"{name}_re"], columns[f"{name}_im"])]


def increasing_time(columns):
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time does not increase")
    return time


def code_files(folder, stem):
    expected = {f"{stem}_{code:02d}.dat" for code in CODES}
    found = {path.name for path in folder.glob(f"{stem}_*.dat")}
    if found != expected:
        missing = sorted(expected - found)
        extra = sorted(found - expected)
        raise MeasureError(f"{stem}_CC.dat needs exactly codes 00 to 31: "
                           f"{len(found)} found, missing {missing or 'none'}, unexpected {extra or 'none'}")
    return [folder / f"{stem}_{code:02d}.dat" for code in CODES]


def family(folder, pattern):
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise MeasureError(f"no file {pattern} in {folder}")
    return paths


def ghz(frequency):
    return f"{frequency / 1e9:.3f} GHz"


# Benches

def measure_trim(folder, options):
    hot_paths = code_files(folder, "trim_hot")
    enr_150 = []
    for path in hot_paths:
        temperature = center_temperature(path)
        with blame(path):
            enr_150.append(enr_db(temperature))

    # search at 150 GHz
    code, over_range, not_found = trim_search(enr_150)
    steps = signed_steps(enr_150)

    # take the band at the trimmed code in both states
    hot_path = band_file(folder, "hot", code)
    cold_path = band_file(folder, "cold", code)
    hot = band_temperatures(hot_path)
    cold = band_temperatures(cold_path)
    with blame(hot_path):
        enr_band = [enr_db(temperature) for temperature in hot]
        if abs(enr_band[CENTER] - enr_150[code]) > SAME_POINT_DB:
            raise MeasureError(f"ENR at 150 GHz is {enr_band[CENTER]:.3f} dB here but "
                               f"{enr_150[code]:.3f} dB in {hot_paths[code].name}")
    band_min, band_min_frequency = pick_worst(enr_band, BAND_HZ, highest=False)
    with blame(cold_path):
        y_150 = y_db(hot[CENTER], cold[CENTER])

    # tabulate every code
    table = ["code  ENR150 hot (dB)"]
    table += [f"{entry:4d}  {enr_150[entry]:15.3f}" for entry in CODES]
    table.append(f"trimmed code {code}, T_cold at 150 GHz {cold[CENTER]:.1f} K, "
                 f"lowest band ENR at {ghz(band_min_frequency)}")
    figures = [("enr_150_db", enr_150[code]), ("enr_band_min_db", band_min),
               ("enr_band_min_ghz", band_min_frequency / 1e9),
               ("enr_flatness_db", max(enr_band) - band_min), ("y_150_db", y_150),
               ("range_db", enr_150[-1] - enr_150[0]), ("min_step_db", min(steps)),
               ("max_step_db", max(steps)), ("code", code), ("over_range", over_range),
               ("not_found", not_found)]
    return figures, table


def measure_cold(folder, options):
    path = folder / "cold.dat"
    temperatures = band_temperatures(path)
    highest, frequency = pick_worst(temperatures, BAND_HZ)
    return [("tcold_max_k", highest)], [f"T_cold highest {highest:.1f} K at {ghz(frequency)}"]


def measure_sparam(folder, options):
    figures, table = [], []
    for state in ("on", "off"):
        values, places = [], []
        for code, path in zip(CODES, code_files(folder, f"s22_{state}")):
            columns = read_table(path, ["frequency", "s22_re", "s22_im"])
            with blame(path):
                for row in band_rows(columns["frequency"]):
                    values.append(magnitude_db(columns["s22_re"][row], columns["s22_im"][row]))
                    places.append((code, columns["frequency"][row]))
        worst, (code, frequency) = pick_worst(values, places)
        figures.append((f"s22_{state}_max_db", worst))
        table.append(f"S22 {state} worst {worst:.2f} dB at code {code}, {ghz(frequency)}")
    return figures, table


def measure_stability(folder, options):
    expected = {f"mu_{name}.dat" for name in STABILITY_FILES}
    extra = sorted(path.name for path in folder.glob("mu_*.dat") if path.name not in expected)
    if extra:
        raise MeasureError(f"unexpected stability files {extra}")

    figures, table = [], []
    names = ["frequency"] + [f"{parameter}_{part}" for parameter in ("s11", "s12", "s21", "s22")
                             for part in ("re", "im")]
    for name, figure in STABILITY_FILES.items():
        path = folder / f"mu_{name}.dat"
        columns = read_table(path, names)
        with blame(path):
            frequency = columns["frequency"]
            if min(frequency) > SPAN_HZ[0] + MATCH_HZ or max(frequency) < SPAN_HZ[1] - MATCH_HZ:
                raise MeasureError(f"spans {ghz(min(frequency))} to {ghz(max(frequency))}, "
                                   "not 1 to 300 GHz")
            parameters = [complex_column(columns, parameter) for parameter in ("s11", "s12", "s21", "s22")]
            mu = [mu_load(*point) for point in zip(*parameters)]
            lowest, where = pick_worst(mu, frequency, highest=False)
        figures.append((figure, lowest))
        table.append(f"{path.name} lowest mu {lowest:.4f} at {ghz(where)}")
    return figures, table


def kick_columns(columns):
    """The kicked nodes of a file, as (index, name), from columns named kNN_NODE."""
    kicks = []
    for name in columns:
        if name == "time":
            continue
        match = re.fullmatch(r"k(\d\d)_(\w+)", name)
        if not match or int(match.group(1)) < 1:
            raise MeasureError(f"column {name} is not kNN_NODE with NN from 01")
        kicks.append((int(match.group(1)), name))
    if not kicks:
        raise MeasureError("no kNN_NODE column")
    indices = [index for index, _ in kicks]
    if len(set(indices)) != len(indices):
        raise MeasureError(f"a kick index is repeated in {' '.join(name for _, name in kicks)}")
    return sorted(kicks)


def measure_kick(folder, options):
    decays, places, table = [], [], []
    for path in family(folder, "kick_*.dat"):
        columns = read_table(path, ["time"])
        with blame(path):
            time = increasing_time(columns)
            for index, name in kick_columns(columns):
                # Kick k lands t0 into its own period and is judged before the next one lands.
                start = (index - 1) * options.period
                samples = window(time, columns[name], start, start + options.period, f"{name} period")
                decay, early, late = kick_decay([t for t, _ in samples], [v for _, v in samples],
                                                start + options.t0)
                decays.append(decay)
                places.append(f"{path.name}, {name}")
                table.append(f"{path.name} {name} early {early:.4g} V late {late:.4g} V decay {decay:.4f}")
    worst, place = pick_worst(decays, places)
    table.append(f"slowest decay in {place}")
    return [("kick_decay_max", worst)], table


def measure_soa(folder, options):
    # Keep only each prefix's worst so far: the power-up files hold millions of values.
    worst = {prefix: None for prefix in SOA_PREFIXES}
    for path in family(folder, "soa_*.dat"):
        columns = read_table(path, ["temp_c"])
        with blame(path):
            ambient = columns["temp_c"]
            if min(ambient) <= ABSOLUTE_ZERO_C:
                raise MeasureError("temp_c below absolute zero")
            time = columns.get("time")
            for name, column in columns.items():
                if name in ("time", "temp_c"):
                    continue
                prefix = name.split("_", 1)[0]
                if prefix not in SOA_PREFIXES or "_" not in name:
                    raise MeasureError(f"column {name} has none of the prefixes "
                                       f"{', '.join(f'{key}_' for key in SOA_PREFIXES)}")
                for row, value in enumerate(column):
                    if prefix == "dtj":
                        value = ambient[row] + value
                    elif prefix == "icpe":
                        value = abs(value) * 1e3
                    elif prefix == "vbc":
                        pass
                    else:
                        value = abs(value)
                    if worst[prefix] is None or value > worst[prefix][0]:
                        at = f"time {time[row]:.4g} s" if time else f"row {row + 1}"
                        worst[prefix] = (value, f"{path.name}, column {name}, {at}")

    figures, table = [], []
    for prefix, figure in SOA_PREFIXES.items():
        if worst[prefix] is None:
            raise MeasureError(f"no {prefix}_ column in any soa_*.dat")
        value, place = worst[prefix]
        figures.append((figure, value))
        table.append(f"{figure} worst {value:.4g} in {place}")
    return figures, table


def measure_power(folder, options):
    path = folder / "power.dat"
    columns = read_table(path, ["time"])
    with blame(path):
        time = increasing_time(columns)
        supplies = set()
        for name in columns:
            if name == "time":
                continue
            if not re.fullmatch(r"[vi]_\w+", name):
                raise MeasureError(f"column {name} is neither v_NAME nor i_NAME")
            supplies.add(name[2:])
        lonely = sorted(f"{half}_{supply}" for supply in supplies for half in "vi"
                        if f"{half}_{supply}" not in columns)
        if lonely:
            raise MeasureError(f"missing half of a supply pair: {', '.join(lonely)}")
        if not supplies:
            raise MeasureError("no v_NAME, i_NAME pair")

        table = []
        total = [0.0] * len(time)
        for supply in sorted(supplies):
            power = [v * i for v, i in zip(columns[f"v_{supply}"], columns[f"i_{supply}"])]
            total = [sum_so_far + value for sum_so_far, value in zip(total, power)]
            table.append(f"{supply} {tail_mean(time, columns[f'v_{supply}']):.4f} V "
                         f"{tail_mean(time, columns[f'i_{supply}']) * 1e3:.4f} mA "
                         f"{tail_mean(time, power) * 1e3:.4f} mW")
        average = tail_mean(time, total)
        if average < 0:
            raise MeasureError(f"total power of {average * 1e3:.4g} mW flows out of the macro")
    return [("power_on_mw", average * 1e3)], table


BENCHES = {"trim": measure_trim, "cold": measure_cold, "sparam": measure_sparam,
           "stability": measure_stability, "kick": measure_kick, "soa": measure_soa,
           "power": measure_power}


def number_text(value):
    return str(value) if isinstance(value, int) else f"{value:.8g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one spotnoise bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (overrides SIGNOFF_DIR)")
    parser.add_argument("--t0", type=float, default=KICK_T0, help="kick time into its period in seconds")
    parser.add_argument("--period", type=float, default=KICK_PERIOD, help="time between kicks in seconds")
    options = parser.parse_args(argv)

    try:
        # find the run folder
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        print(f"measure: {options.bench} in {folder}", file=sys.stderr)

        # compute everything before printing
        figures, table = BENCHES[options.bench](folder, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure: {options.bench}: {error}", file=sys.stderr)
        return 1

    # print table then figures
    names = [name for name, _ in figures]
    assert len(set(names)) == len(names), names
    for line in table:
        assert "=" not in line, line
        print(line)
    for name, value in figures:
        print(f"{name} = {number_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
