# Bench measurement tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(MEASURE.parent))

import measure  # noqa: E402

K = 1.380649e-23
BAND = [130e9 + step * 1e9 for step in range(41)]
T_18DB = 290 * (1 + 10 ** 1.8)


# File writers

def write_table(path, names, rows):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def density(temperature):
    return math.sqrt(temperature * K * 50)


def hot_temperature(enr):
    return 290 * (1 + 10 ** (enr / 10))


def write_band(path, temperatures, frequencies=BAND):
    if not isinstance(temperatures, list):
        temperatures = [temperatures] * len(frequencies)
    write_table(path, ["frequency", "onoise_spectrum"],
                [(frequency, density(temperature)) for frequency, temperature in zip(frequencies, temperatures)])


def write_trim(folder, enr_by_code, cold_k=300.0, shapes=None, band_code=None):
    # one point at 150 GHz a code, the band in both states at the trimmed code
    shapes = shapes or {}
    for code, enr in enumerate(enr_by_code):
        write_band(folder / f"trim_hot_{code:02d}.dat", hot_temperature(enr), [150e9])
    if band_code is None:
        band_code = measure.trim_search(enr_by_code)[0]
    band = shapes.get(band_code, [enr_by_code[band_code]] * len(BAND))
    write_band(folder / f"trim_band_hot_{band_code:02d}.dat", [hot_temperature(value) for value in band])
    write_band(folder / f"trim_band_cold_{band_code:02d}.dat", cold_k)


def write_s22(folder, state, worst, worst_code, worst_frequency, other=0.1):
    for code in range(32):
        rows = []
        for frequency in BAND:
            magnitude = worst if (code, frequency) == (worst_code, worst_frequency) else other
            rows.append((frequency, 0.6 * magnitude, -0.8 * magnitude))
        write_table(folder / f"s22_{state}_{code:02d}.dat", ["frequency", "s22_re", "s22_im"], rows)


def write_two_port(path, s22_magnitudes, frequencies):
    names = ["frequency", "s11_re", "s11_im", "s12_re", "s12_im", "s21_re", "s21_im", "s22_re", "s22_im"]
    rows = [(frequency, 0.3, 0.0, 0.0, 0.0, 4.0, 1.0, 0.0, magnitude)
            for frequency, magnitude in zip(frequencies, s22_magnitudes)]
    write_table(path, names, rows)


def write_kick(path, early, late, t0=10e-12, end=400e-12, step=1e-12, column="k01_node"):
    rows = []
    for index in range(round(end / step) + 1):
        time = index * step
        value = 1.0
        if index == round((t0 + 30e-12) / step):
            value += early
        if index == round((end - 50e-12) / step):
            value -= late
        rows.append((time, value))
    write_table(path, ["time", column], rows)


def write_kicks(path, responses, period=510e-12, t0=10e-12, step=1e-12):
    # one column a kicked node, kick k landing t0 into period k
    count = len(responses)
    times = [index * step for index in range(round(count * period / step) + 1)]
    names = [f"k{k + 1:02d}_node{k + 1}" for k in range(count)]
    columns = []
    for k, (early, late) in enumerate(responses):
        start = k * period
        values = []
        for time in times:
            value = 1.0
            if abs(time - (start + t0 + 30e-12)) < step / 2:
                value += early
            if abs(time - (start + period - 50e-12)) < step / 2:
                value -= late
            values.append(value)
        columns.append(values)
    write_table(path, ["time"] + names, [(time, *values) for time, *values in zip(times, *columns)])


# Command runner

def run(bench, folder, *extra, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    command = [sys.executable, str(MEASURE), bench] + (["--dir", str(folder)] if folder else []) + list(extra)
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    return values


def assert_fails(result, words):
    assert result.returncode != 0, result.stdout
    assert "=" not in result.stdout, result.stdout
    assert words in result.stderr, result.stderr


# Known noise source through ngspice

def test_resistor_deck_reads_18_db(tmp_path):
    # fail, never skip, without ngspice
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    shutil.copy(CASES / "resistor_noise.cir", run_folder)
    result = subprocess.run(["ngspice", "-b", "resistor_noise.cir"], cwd=run_folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(run_folder)))
    assert result.returncode == 0, result.stdout + result.stderr

    # check T in both files against the resistor temperatures
    for name, expected in (("hot.dat", T_18DB), ("cold.dat", 290.0)):
        temperatures = measure.band_temperatures(run_folder / name)
        assert len(temperatures) == 41
        for temperature in temperatures:
            assert temperature == pytest.approx(expected, rel=1e-3), name

    # copy into every code and measure
    bench = tmp_path / "bench"
    bench.mkdir()
    for code in range(32):
        shutil.copy(run_folder / "hot.dat", bench / f"trim_hot_{code:02d}.dat")
    shutil.copy(run_folder / "hot.dat", bench / "trim_band_hot_00.dat")
    shutil.copy(run_folder / "cold.dat", bench / "trim_band_cold_00.dat")
    shutil.copy(run_folder / "cold.dat", bench / "cold.dat")
    values = figures(run("trim", bench))
    assert values["enr_150_db"] == pytest.approx(18.0, abs=0.01)
    assert values["enr_band_min_db"] == pytest.approx(18.0, abs=0.01)
    assert values["y_150_db"] == pytest.approx(10 * math.log10(T_18DB / 290), abs=0.01)
    assert (values["code"], values["over_range"], values["not_found"]) == (0, 1, 0)
    assert figures(run("cold", bench))["tcold_max_k"] == pytest.approx(290.0, rel=1e-3)


# Arithmetic with known answers

def test_noise_temperature_enr_and_y():
    assert measure.noise_temperature(density(1000.0)) == pytest.approx(1000.0, rel=1e-12)
    assert measure.enr_db(290 * 11) == pytest.approx(10.0, abs=1e-12)
    assert measure.enr_db(T_18DB) == pytest.approx(18.0, abs=1e-12)
    assert measure.y_db(2900.0, 290.0) == pytest.approx(10.0, abs=1e-12)
    assert measure.magnitude_db(0.3, -0.4) == pytest.approx(20 * math.log10(0.5), abs=1e-12)
    for t_hot in (290.0, 200.0):
        with pytest.raises(measure.MeasureError):
            measure.enr_db(t_hot)


def test_mu_known_two_ports():
    # matched 6 dB attenuator gives 4
    assert measure.mu_load(0j, 0.5 + 0j, 0.5 + 0j, 0j) == pytest.approx(4.0, abs=1e-12)

    # unilateral with |S22| of 0.5 gives 2, whatever S11
    assert measure.mu_load(0.3 + 0.2j, 0j, 5 + 1j, 0.3 - 0.4j) == pytest.approx(2.0, abs=1e-12)

    # load side: |S11| of 0.5 and |S22| of 0.2 gives 5, not 2
    assert measure.mu_load(0.5 + 0j, 0j, 3 + 0j, 0.2j) == pytest.approx(5.0, abs=1e-12)

    # bilateral gain above 1 gives 1 / 1.44
    assert measure.mu_load(0j, 1.2 + 0j, 1.2 + 0j, 0j) == pytest.approx(1 / 1.44, abs=1e-12)


def test_abs_error_db_both_orders():
    assert measure.abs_error_db(18.3, 17.6) == pytest.approx(0.7, abs=1e-12)
    assert measure.abs_error_db(17.6, 18.3) == pytest.approx(0.7, abs=1e-12)


def test_pick_worst_both_orders():
    assert measure.pick_worst([3.0, 1.0, 2.0], "abc") == (3.0, "a")
    assert measure.pick_worst([1.0, 2.0, 3.0], "abc") == (3.0, "c")
    assert measure.pick_worst([0.5, 1.0, 2.0], "abc", highest=False) == (0.5, "a")
    assert measure.pick_worst([2.0, 1.0, 0.5], "abc", highest=False) == (0.5, "c")


def test_trim_search_lowest_code_and_signed_steps():
    # meets at 5, dips below the target at 8
    curve = [15.5 + 0.5 * code for code in range(32)]
    curve[8] = 17.0
    assert measure.trim_search(curve) == (5, 0, 0)
    steps = measure.signed_steps(curve)
    assert min(steps) == pytest.approx(-2.0)
    assert max(steps) == pytest.approx(3.0)
    assert measure.trim_search([19.0] * 32) == (0, 1, 0)
    assert measure.trim_search([17.0] * 32) == (31, 0, 1)


def test_kick_decay_known_window():
    time = [index * 1e-12 for index in range(401)]
    voltage = [1.0] * 401
    voltage[40] = 1.25
    voltage[350] = 0.95
    decay, early, late = measure.kick_decay(time, voltage, 10e-12)
    assert (early, late) == (pytest.approx(0.25), pytest.approx(0.05))
    assert decay == pytest.approx(0.2)


# Bench figures from written files

def test_trim_bench_meets_target_at_code_5(tmp_path):
    curve = [15.5 + 0.5 * code for code in range(32)]
    curve[8] = 17.0
    shape = [18.0 - 0.1 * abs(frequency - 150e9) / 1e9 for frequency in BAND]
    write_trim(tmp_path, curve, cold_k=300.0, shapes={5: shape})
    values = figures(run("trim", tmp_path))
    assert values["code"] == 5
    assert values["enr_150_db"] == pytest.approx(18.0, abs=1e-6)
    assert values["enr_band_min_db"] == pytest.approx(16.0, abs=1e-6)
    assert values["enr_flatness_db"] == pytest.approx(2.0, abs=1e-6)
    assert values["y_150_db"] == pytest.approx(10 * math.log10(hot_temperature(18.0) / 300), abs=1e-6)
    assert values["range_db"] == pytest.approx(15.5, abs=1e-6)
    assert values["min_step_db"] == pytest.approx(-2.0, abs=1e-6)
    assert values["max_step_db"] == pytest.approx(3.0, abs=1e-6)
    assert (values["over_range"], values["not_found"]) == (0, 0)


@pytest.mark.parametrize("low_hz", [130e9, 170e9])
def test_trim_bench_names_the_lowest_band_frequency(tmp_path, low_hz):
    curve = [15.5 + 0.5 * code for code in range(32)]
    tilt = 1 if low_hz == 130e9 else -1
    shape = [18.0 + tilt * 0.05 * (frequency - 150e9) / 1e9 for frequency in BAND]
    write_trim(tmp_path, curve, shapes={5: shape})
    values = figures(run("trim", tmp_path))
    assert values["enr_band_min_db"] == pytest.approx(17.0, abs=1e-6)
    assert values["enr_band_min_ghz"] == pytest.approx(low_hz / 1e9)


def test_trim_bench_over_range(tmp_path):
    write_trim(tmp_path, [18.2 + 0.4 * code for code in range(32)])
    values = figures(run("trim", tmp_path))
    assert (values["code"], values["over_range"], values["not_found"]) == (0, 1, 0)
    assert values["enr_150_db"] == pytest.approx(18.2, abs=1e-6)


def test_trim_bench_not_found_reports_code_31(tmp_path):
    curve = [16.0] * 31 + [17.2]
    write_trim(tmp_path, curve)
    values = figures(run("trim", tmp_path))
    assert (values["code"], values["over_range"], values["not_found"]) == (31, 0, 1)
    assert values["enr_150_db"] == pytest.approx(17.2, abs=1e-6)
    assert values["max_step_db"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("place", [0, 40])
def test_cold_bench_highest_both_orders(tmp_path, place):
    temperatures = [300.0 + index for index in range(41)]
    temperatures[place] = 450.0
    write_band(tmp_path / "cold.dat", temperatures)
    result = run("cold", tmp_path)
    assert figures(result)["tcold_max_k"] == pytest.approx(450.0, rel=1e-8)
    assert f"at {BAND[place] / 1e9:.3f} GHz" in result.stdout


@pytest.mark.parametrize("on_place, off_place", [((0, BAND[0]), (31, BAND[-1])), ((31, BAND[-1]), (0, BAND[0]))])
def test_sparam_worst_both_orders(tmp_path, on_place, off_place):
    write_s22(tmp_path, "on", 0.35, *on_place)
    write_s22(tmp_path, "off", 0.45, *off_place)
    result = run("sparam", tmp_path)
    values = figures(result)
    assert values["s22_on_max_db"] == pytest.approx(20 * math.log10(0.35), abs=1e-6)
    assert values["s22_off_max_db"] == pytest.approx(20 * math.log10(0.45), abs=1e-6)
    assert f"S22 on worst -9.12 dB at code {on_place[0]}, {on_place[1] / 1e9:.3f} GHz" in result.stdout
    assert f"S22 off worst -6.94 dB at code {off_place[0]}, {off_place[1] / 1e9:.3f} GHz" in result.stdout


@pytest.mark.parametrize("place", [0, -1])
def test_stability_lowest_both_orders(tmp_path, place):
    # unilateral, so mu is 1 / |S22|
    frequencies = [1e9] + [step * 10e9 for step in range(1, 31)]
    expected = {}
    for index, (name, figure) in enumerate(measure.STABILITY_FILES.items()):
        magnitudes = [0.2] * len(frequencies)
        magnitudes[place] = 0.5 + 0.05 * index
        write_two_port(tmp_path / f"mu_{name}.dat", magnitudes, frequencies)
        expected[figure] = 1 / magnitudes[place]
    result = run("stability", tmp_path)
    values = figures(result)
    for figure, mu in expected.items():
        assert values[figure] == pytest.approx(mu, rel=1e-6), figure
    assert f"mu_amp_on.dat lowest mu 2.0000 at {frequencies[place] / 1e9:.3f} GHz" in result.stdout


@pytest.mark.parametrize("names", [("soa_a.dat", "soa_b.dat"), ("soa_b.dat", "soa_a.dat")])
def test_soa_worst_both_orders(tmp_path, names):
    shutil.copy(CASES / "soa_op.dat", tmp_path / names[0])
    shutil.copy(CASES / "soa_powerup.dat", tmp_path / names[1])
    result = run("soa", tmp_path)
    values = figures(result)
    assert values["vce_max_v"] == pytest.approx(1.58)
    assert values["tj_max_c"] == pytest.approx(121.0)
    assert values["ic_per_emitter_max_ma"] == pytest.approx(2.1)
    assert values["lv_max_v"] == pytest.approx(1.25)
    assert values["hv_max_v"] == pytest.approx(3.2)
    assert values["vbc_max_v"] == pytest.approx(-0.12)
    assert f"vce_max_v worst 1.58 in {names[1]}, column vce_x1, time 2e-09 s" in result.stdout
    assert f"ic_per_emitter_max_ma worst 2.1 in {names[0]}, column icpe_x2, row 1" in result.stdout


@pytest.mark.parametrize("names", [("soa_a.dat", "soa_c.dat"), ("soa_c.dat", "soa_a.dat")])
def test_soa_base_collector_keeps_its_sign(tmp_path, names):
    shutil.copy(CASES / "soa_op.dat", tmp_path / names[0])
    shutil.copy(CASES / "soa_forward.dat", tmp_path / names[1])
    shutil.copy(CASES / "soa_powerup.dat", tmp_path / "soa_b.dat")
    values = figures(run("soa", tmp_path))
    assert values["vbc_max_v"] == pytest.approx(0.04)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_kick_largest_decay_both_orders(tmp_path, order):
    names = ["kick_a.dat", "kick_b.dat"] if order == "worst first" else ["kick_b.dat", "kick_a.dat"]
    write_kick(tmp_path / names[0], 0.2, 0.06)
    write_kick(tmp_path / names[1], 0.2, 0.02)
    result = run("kick", tmp_path)
    assert figures(result)["kick_decay_max"] == pytest.approx(0.3, rel=1e-6)
    assert f"slowest decay in {names[0]}" in result.stdout


def test_kick_uses_t0(tmp_path):
    # the response at 70 ps lies outside the default early window
    write_kick(tmp_path / "kick_late.dat", 0.4, 0.04, t0=40e-12)
    assert figures(run("kick", tmp_path, "--t0", "40e-12"))["kick_decay_max"] == pytest.approx(0.1, rel=1e-6)
    assert_fails(run("kick", tmp_path), "no response")


def test_power_last_tenth(tmp_path):
    shutil.copy(CASES / "power.dat", tmp_path / "power.dat")
    values = figures(run("power", tmp_path))
    assert values["power_on_mw"] == pytest.approx(2.3 * 22 + 1.2 * 0.5, rel=1e-9)


# Folder choice

def test_folder_from_environment_and_option(tmp_path):
    write_band(tmp_path / "cold.dat", 400.0)
    empty = tmp_path / "empty"
    empty.mkdir()
    assert figures(run("cold", None, environment={"SIGNOFF_DIR": str(tmp_path)}))["tcold_max_k"] == pytest.approx(400.0)
    assert figures(run("cold", tmp_path, environment={"SIGNOFF_DIR": str(empty)}))["tcold_max_k"] == pytest.approx(400.0)
    assert_fails(run("cold", None), "no run folder")


# Bad inputs

def garble(path, row, column, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("text, words", [("1.2e-09x", "cannot read"), ("nan", "not a finite"),
                                         ("-inf", "not a finite"), ("1e999", "not a finite"),
                                         ("1_0", "cannot read"), ("", "fields")])
def test_garbled_number_fails(tmp_path, text, words):
    write_band(tmp_path / "cold.dat", 300.0)
    garble(tmp_path / "cold.dat", 21, 1, text)
    assert_fails(run("cold", tmp_path), words)


def test_missing_file_fails(tmp_path):
    write_trim(tmp_path, [18.0] * 32)
    (tmp_path / "trim_hot_17.dat").unlink()
    assert_fails(run("trim", tmp_path), "trim_hot_17.dat")
    write_trim(tmp_path, [18.0] * 32)
    (tmp_path / "trim_band_cold_00.dat").unlink()
    assert_fails(run("trim", tmp_path), "trim_band_cold_CC.dat")


def test_band_at_another_code_fails(tmp_path):
    # the deck took its band at code 6, but code 5 is the first to reach the target
    curve = [15.5 + 0.5 * code for code in range(32)]
    write_trim(tmp_path, curve, band_code=6)
    assert_fails(run("trim", tmp_path), "trimmed code is 5")


def test_band_unlike_its_code_point_fails(tmp_path):
    # a band taken in another state reads 2 dB off at 150 GHz
    curve = [15.5 + 0.5 * code for code in range(32)]
    write_trim(tmp_path, curve, shapes={5: [16.0] * len(BAND)})
    assert_fails(run("trim", tmp_path), "ENR at 150 GHz is 16.000 dB here")


def test_hot_point_missing_150_ghz_fails(tmp_path):
    write_trim(tmp_path, [18.0] * 32)
    write_band(tmp_path / "trim_hot_03.dat", hot_temperature(18.0), [151e9])
    assert_fails(run("trim", tmp_path), "trim_hot_03.dat: no point at 150 GHz")


def test_extra_code_file_fails(tmp_path):
    write_trim(tmp_path, [18.0] * 32)
    shutil.copy(tmp_path / "trim_hot_31.dat", tmp_path / "trim_hot_32.dat")
    assert_fails(run("trim", tmp_path), "trim_hot_32.dat")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "cold.dat", ["frequency", "onoise"], [(frequency, 1e-9) for frequency in BAND])
    assert_fails(run("cold", tmp_path), "no column onoise_spectrum")


def test_empty_file_fails(tmp_path):
    (tmp_path / "cold.dat").write_text("")
    assert_fails(run("cold", tmp_path), "empty")
    write_table(tmp_path / "cold.dat", ["frequency", "onoise_spectrum"], [])
    assert_fails(run("cold", tmp_path), "no data rows")


def test_too_few_band_points_fail(tmp_path):
    write_band(tmp_path / "cold.dat", 300.0, BAND[:-1])
    assert_fails(run("cold", tmp_path), "no point at 170 GHz")
    write_band(tmp_path / "cold.dat", 300.0, BAND[:20] + BAND[21:])
    assert_fails(run("cold", tmp_path), "no point at 150 GHz")


def test_hot_below_290_k_fails(tmp_path):
    write_trim(tmp_path, [18.0] * 32)
    write_band(tmp_path / "trim_hot_00.dat", 250.0)
    assert_fails(run("trim", tmp_path), "not above 290 K")


def test_stability_short_span_fails(tmp_path):
    for name in measure.STABILITY_FILES:
        write_two_port(tmp_path / f"mu_{name}.dat", [0.2] * 3, [1e9, 150e9, 300e9])
    assert figures(run("stability", tmp_path))["mu_on_min"] == pytest.approx(5.0)
    write_two_port(tmp_path / "mu_stage2.dat", [0.2] * 3, [2e9, 150e9, 300e9])
    assert_fails(run("stability", tmp_path), "mu_stage2.dat")


def test_soa_missing_temperature_fails(tmp_path):
    shutil.copy(CASES / "soa_op.dat", tmp_path / "soa_op.dat")
    shutil.copy(CASES / "soa_no_temp.dat", tmp_path / "soa_no_temp.dat")
    assert_fails(run("soa", tmp_path), "no column temp_c")


def test_soa_missing_prefix_fails(tmp_path):
    shutil.copy(CASES / "soa_powerup.dat", tmp_path / "soa_powerup.dat")
    assert_fails(run("soa", tmp_path), "no vhv_ column")


def test_power_half_pair_fails(tmp_path):
    shutil.copy(CASES / "power_half_pair.dat", tmp_path / "power.dat")
    assert_fails(run("power", tmp_path), "i_vdd")


def test_negative_power_fails(tmp_path):
    rows = [(index * 1e-9, 2.3, -0.01) for index in range(100)]
    write_table(tmp_path / "power.dat", ["time", "v_vcc", "i_vcc"], rows)
    assert_fails(run("power", tmp_path), "flows out")


def test_kick_periods_judged_apart(tmp_path):
    # node 2 decays to 0.3 in its own period; node 1 to 0.1; node 3 to 0.2
    write_kicks(tmp_path / "kick_on.dat", [(0.2, 0.02), (0.2, 0.06), (0.2, 0.04)])
    result = run("kick", tmp_path)
    assert figures(result)["kick_decay_max"] == pytest.approx(0.3, rel=1e-6)
    assert "slowest decay in kick_on.dat, k02_node2" in result.stdout


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_kick_periods_worst_in_both_orders(tmp_path, order):
    responses = [(0.2, 0.08), (0.2, 0.02)]
    if order == "worst last":
        responses.reverse()
    write_kicks(tmp_path / "kick_off.dat", responses)
    assert figures(run("kick", tmp_path))["kick_decay_max"] == pytest.approx(0.4, rel=1e-6)


def test_kick_bad_column_fails(tmp_path):
    write_kick(tmp_path / "kick_on.dat", 0.2, 0.02, column="v")
    assert_fails(run("kick", tmp_path), "column v is not kNN_NODE")
    write_kick(tmp_path / "kick_on.dat", 0.2, 0.02, column="k00_node")
    assert_fails(run("kick", tmp_path), "column k00_node is not kNN_NODE")


def test_kick_flat_and_coarse_fail(tmp_path):
    write_kick(tmp_path / "kick_flat.dat", 0.0, 0.0)
    assert_fails(run("kick", tmp_path), "no response")
    (tmp_path / "kick_flat.dat").unlink()
    write_kick(tmp_path / "kick_coarse.dat", 0.2, 0.02, step=10e-12)
    assert_fails(run("kick", tmp_path), "fewer than 5")
    (tmp_path / "kick_coarse.dat").unlink()
    assert_fails(run("kick", tmp_path), "no file kick_*.dat")
