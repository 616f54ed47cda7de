# Model bench arithmetic and the model in Icarus

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

K = 1.380649e-23


def open_density(temperature, resistance):
    return math.sqrt(4 * K * temperature * resistance)


# Parameter extraction

def test_available_temperature_known_answer():
    assert model.available_temperature(open_density(1000.0, 40.0), complex(40.0, -25.0)) == \
        pytest.approx(1000.0, rel=1e-9)


def test_available_gain_known_answers():
    # a matched 2 V per V open-circuit gain, and the same transfer into a four times larger resistance
    assert model.available_gain(2.0, complex(50, 0), complex(50, 30)) == pytest.approx(4.0, rel=1e-12)
    assert model.available_gain(2.0, complex(10, 5), complex(40, -5)) == pytest.approx(1.0, rel=1e-12)


def test_transducer_gain_of_a_matched_divider_is_one():
    assert model.transducer_gain(0.5, complex(50, 0)) == pytest.approx(1.0, rel=1e-12)
    assert model.transducer_gain(0.25, complex(50, 0)) == pytest.approx(0.25, rel=1e-12)


def test_delivered_temperature_known_answer():
    assert model.delivered_temperature(math.sqrt(K * 50 * 2900.0)) == pytest.approx(2900.0, rel=1e-9)


def test_cascade_known_answer():
    # 10 x (300 + 700) = 10000 K behind stage 1, 2 x (10000 + 1000) behind stage 2
    assert model.cascade_hot(300.0, (10.0, 700.0), (2.0, 1000.0), (0.5, 500.0)) == pytest.approx(11500.0)


def test_source_elements_give_the_impedance():
    inductive = model.source_elements(complex(12.0, 30.0))
    capacitive = model.source_elements(complex(12.0, -30.0))
    assert inductive[0].split()[3:] == ["12", "noisy=0"]
    assert float(inductive[1].split()[-1]) * model.OMEGA == pytest.approx(30.0, rel=1e-8)
    assert -1 / (model.OMEGA * float(capacitive[1].split()[-1])) == pytest.approx(-30.0, rel=1e-8)


def test_enr_and_absolute_error_both_orders():
    assert measure.enr_db(290 * (1 + 10 ** 1.8)) == pytest.approx(18.0, abs=1e-9)
    assert measure.abs_error_db(17.2, 17.9) == pytest.approx(0.7, abs=1e-12)
    assert measure.abs_error_db(17.9, 17.2) == pytest.approx(0.7, abs=1e-12)


def dac_values(signal=3e-4, dump=1e-4):
    values = {}
    for code in range(32):
        values[f"code_{code:02d}"] = float(code)
        values.update({f"i1_{code:02d}": 1e-3, f"i2_{code:02d}": 1e-3, f"i3_{code:02d}": 1.3e-3,
                       f"is_{code:02d}": signal, f"id_{code:02d}": dump})
    return values


def test_dac_table_alpha_is_the_signal_share():
    assert model.dac_table(dac_values(3e-4, 1e-4))[5]["alpha"] == pytest.approx(0.75, rel=1e-12)
    assert model.dac_table(dac_values(1e-4, 3e-4))[5]["alpha"] == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("name, value", [("code_07", 8.0), ("id_03", 0.0), ("is_31", -1e-4)])
def test_dac_table_with_a_wrong_point_or_current_fails(name, value):
    values = dac_values()
    values[name] = value
    with pytest.raises(measure.MeasureError):
        model.dac_table(values)


def test_alpha_range_must_lie_on_the_grid():
    grid = [0.2, 0.5, 0.9]
    model.check_alpha_range([{"alpha": 0.2}, {"alpha": 0.9}], grid)
    for alpha in (0.19, 0.91):
        with pytest.raises(measure.MeasureError):
            model.check_alpha_range([{"alpha": 0.5}, {"alpha": alpha}], grid)


def test_alpha_grid_spans_the_code_law_with_margin():
    assert model.ALPHA_GRID[0] < 0.14 and model.ALPHA_GRID[-1] > 0.97
    assert all(later > earlier for earlier, later in zip(model.ALPHA_GRID, model.ALPHA_GRID[1:]))


# Bad inputs

@pytest.mark.parametrize("function, arguments", [
    (model.available_temperature, (1e-9, complex(0, 10))),
    (model.available_gain, (2.0, complex(50, 0), complex(-3, 0))),
    (model.available_gain, (2.0, complex(0, 0), complex(50, 0))),
    (model.transducer_gain, (0.5, complex(-1, 0))),
    (model.source_elements, (complex(0, 5),)),
    (model.gain_db, (0.0,)),
])
def test_no_positive_resistance_or_gain_fails(function, arguments):
    with pytest.raises(measure.MeasureError):
        function(*arguments)


@pytest.mark.parametrize("text", [
    "model_result a = 1.0\n",
    "model_result a = 1.0\nmodel_result b = nan\n",
    "model_result a = 1.0\nmodel_result b = 2,5\n",
    "model_result a = 1.0\nmodel_result a = 1.0\nmodel_result b = 2.0\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(measure.MeasureError):
        model.read_results(text, ["a", "b"], "test.log")


def test_results_read_from_a_log():
    text = "noise\nmodel_result a = 1.5e-9\n  model_result b = -2\n"
    assert model.read_results(text, ["a", "b"], "test.log") == {"a": 1.5e-9, "b": -2.0}


# Whole-circuit search from the model's code

class FakeBench:
    def __init__(self, enr):
        self.enr = enr
        self.runs = []

    def circuit(self, codes):
        self.runs += codes
        return {code: self.enr[code] for code in codes}


@pytest.mark.parametrize("start", [20, 23, 25, 27])
def test_whole_circuit_search_from_either_side(start):
    bench = FakeBench([15.0 + 0.12 * code for code in range(32)])  # reaches 17.75 at code 23
    code, enr = model.whole_circuit_search(bench, start)
    assert code == 23
    assert enr[22] < 17.75 <= enr[23]


def test_whole_circuit_search_ends():
    assert model.whole_circuit_search(FakeBench([14.0 + 0.02 * code for code in range(32)]), 31)[0] == 31
    assert model.whole_circuit_search(FakeBench([18.0 + 0.1 * code for code in range(32)]), 2)[0] == 0


def test_whole_circuit_search_far_from_the_model_fails():
    with pytest.raises(measure.MeasureError):
        model.whole_circuit_search(FakeBench([10.0 + 0.25 * code for code in range(32)]), 0)


# The model in Icarus

OUTPUT = [{"alpha": 0.25, "gain_hot": 0.25, "noise_hot_k": 400.0, "gain_cold": 0.001, "noise_cold_k": 300.0},
          {"alpha": 0.5, "gain_hot": 0.5, "noise_hot_k": 500.0, "gain_cold": 0.002, "noise_cold_k": 300.0},
          {"alpha": 1.0, "gain_hot": 2.0, "noise_hot_k": 800.0, "gain_cold": 0.004, "noise_cold_k": 330.0}]


def code_law():
    dac = [{"alpha": 0.25 * 2 ** (code / 15.5)} for code in range(32)]
    dac[0]["alpha"], dac[31]["alpha"] = 0.25, 1.0
    return dac


def parameter_text(output=OUTPUT, temperature_c=26.85, stage2_gain=2.0):
    stage1 = {"gain": 10.0, "noise_k": 700.0}
    stage2 = {"gain": stage2_gain, "noise_k": 1000.0}
    source = {"stage1": complex(10, 0), "stage2": complex(20, 5), "output": complex(15, -5)}
    return model.parameters_text("test", temperature_c, code_law(), stage1, stage2, output, source)


def write_parameters(folder, temperature_c=26.85):
    (folder / model.PARAMETERS).write_text(parameter_text(temperature_c=temperature_c))
    return code_law()


def between(low, high, share):
    return low * (high / low) ** share


@pytest.fixture
def icarus(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    return tmp_path


def test_model_known_answers(icarus):
    dac = write_parameters(icarus)
    print("test: running the model with a hand-made parameter set")
    table, set_temperature = model.run_model(icarus, 26.85)
    assert set_temperature == pytest.approx(26.85)

    # behind stage 2: 2 x (10 x (300 + 700) + 1000) = 22000 K
    # code 0 sits on the first output point
    assert table[0][0] == pytest.approx(0.25 * 22000 + 400, rel=1e-9)
    assert table[0][1] == pytest.approx(0.001 * 22000 + 300, rel=1e-9)

    # code 31 on the last point
    assert table[31][0] == pytest.approx(2.0 * 22000 + 800, rel=1e-9)
    assert table[31][1] == pytest.approx(0.004 * 22000 + 330, rel=1e-9)

    # between points, gain and noise follow log alpha geometrically, in both segments
    for code, low in ((10, 0), (20, 1)):
        share = math.log(dac[code]["alpha"] / OUTPUT[low]["alpha"]) / math.log(2)
        points = OUTPUT[low], OUTPUT[low + 1]
        hot = (between(points[0]["gain_hot"], points[1]["gain_hot"], share),
               between(points[0]["noise_hot_k"], points[1]["noise_hot_k"], share))
        cold = (between(points[0]["gain_cold"], points[1]["gain_cold"], share),
                between(points[0]["noise_cold_k"], points[1]["noise_cold_k"], share))
        assert 0 < share < 1
        assert table[code][0] == pytest.approx(model.cascade_hot(300.0, (10, 700), (2, 1000), hot), rel=1e-9)
        assert table[code][1] == pytest.approx(model.cascade_hot(300.0, (10, 700), (2, 1000), cold), rel=1e-9)


def test_model_die_temperature_scales_the_termination_and_own_noise(icarus):
    write_parameters(icarus, temperature_c=26.85)
    table, _ = model.run_model(icarus, 326.85)
    # at 600 K: 2 x (10 x (600 + 700) + 1000) = 28000 K, own noise doubled
    assert table[0][0] == pytest.approx(0.25 * 28000 + 800, rel=1e-9)
    assert table[0][1] == pytest.approx(0.001 * 28000 + 600, rel=1e-9)


def test_model_reads_the_set_of_the_folder_named(icarus):
    # a set of another temperature in the run folder must not be read
    write_parameters(icarus, temperature_c=26.85)
    shipped = icarus / "shipped"
    shipped.mkdir()
    write_parameters(shipped, temperature_c=85.0)
    _, from_run = model.run_model(icarus, 27.0)
    _, from_shipped = model.run_model(icarus, 27.0, include=shipped)
    assert from_run == pytest.approx(26.85)
    assert from_shipped == pytest.approx(85.0)


def test_model_with_no_set_in_the_folder_named_fails(icarus):
    write_parameters(icarus)
    empty = icarus / "empty"
    empty.mkdir()
    with pytest.raises(measure.MeasureError, match="no parameter set"):
        model.run_model(icarus, 27.0, include=empty)


def test_committed_parameter_set_runs(tmp_path):
    shutil.copy(ROOT / "model" / model.PARAMETERS, tmp_path / model.PARAMETERS)
    table, set_temperature = model.run_model(tmp_path, 27.0)
    assert set_temperature == 27.0
    enr = [measure.enr_db(table[code][0]) for code in range(32)]
    assert all(later > earlier for earlier, later in zip(enr, enr[1:]))
    assert 250 < table[31][1] < 580


# Parameter set checks

def with_value(index, key, value):
    rows = [dict(row) for row in OUTPUT]
    rows[index][key] = value
    return rows


@pytest.mark.parametrize("output", [
    with_value(1, "gain_cold", 0.0),
    with_value(2, "noise_hot_k", -5.0),
    with_value(0, "gain_hot", float("nan")),
    with_value(1, "alpha", 0.25),
    with_value(2, "alpha", 0.4),
    OUTPUT[:1],
])
def test_parameter_set_with_a_bad_output_grid_fails(output):
    with pytest.raises(measure.MeasureError):
        parameter_text(output)


def test_parameter_set_with_no_stage_gain_fails():
    with pytest.raises(measure.MeasureError):
        parameter_text(stage2_gain=0.0)


def test_parameter_set_lists_every_point():
    text = parameter_text()
    assert "localparam int OUTPUT_POINTS = 3;" in text
    assert "localparam real STAGE2_GAIN = 2.0;" in text
    assert "    2: return 800.0;" in text


def test_model_trim_takes_the_first_code_at_the_target():
    # 17.75 dB is 290 x (1 + 59.566) = 17564 K
    below, above = 17000.0, 18000.0
    table = {code: (above if code >= 5 else below, 300.0) for code in range(32)}
    enr, code, over_range, not_found = model.model_trim(table)
    assert (code, over_range, not_found) == (5, 0, 0)
    assert enr[5] == pytest.approx(10 * math.log10((above - 290) / 290), abs=1e-9)
    table = {code: (below, 300.0) for code in range(32)}
    assert model.model_trim(table)[1:] == (31, 0, 1)
