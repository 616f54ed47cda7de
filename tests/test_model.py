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

def write_parameters(folder, temperature_c=26.85):
    dac = [{"alpha": 0.25 * 2 ** (code / 15.5)} for code in range(32)]
    dac[0]["alpha"], dac[31]["alpha"] = 0.25, 1.0
    stage1 = {"gain": 10.0, "noise_k": 700.0}
    stage2 = [{"alpha": 0.25, "gain": 1.0, "noise_k": 1000.0},
              {"alpha": 0.5, "gain": 2.0, "noise_k": 1000.0},
              {"alpha": 1.0, "gain": 4.0, "noise_k": 4000.0}]
    output = {"hot": {"gain": 0.5, "noise_k": 500.0}, "cold": {"gain": 0.001, "noise_k": 300.0}}
    source = {"stage1": complex(10, 0), "stage2": complex(20, 5), "output": complex(15, -5)}
    (folder / model.PARAMETERS).write_text(
        model.parameters_text("test", temperature_c, dac, stage1, stage2, output, source))
    return dac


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

    # code 0 sits on the first stage-2 point: 1 x (10 x 1000 + 1000) behind stage 2
    assert table[0][0] == pytest.approx(0.5 * 11000 + 500, rel=1e-9)
    assert table[0][1] == pytest.approx(0.001 * 11000 + 300, rel=1e-9)

    # code 31 on the last point: 4 x (10000 + 4000)
    assert table[31][0] == pytest.approx(0.5 * 56000 + 500, rel=1e-9)

    # between points, gain and noise follow log alpha geometrically
    alpha = dac[10]["alpha"]
    share = math.log(alpha / 0.25) / math.log(2)
    gain, noise = 2 ** share, 1000.0
    assert table[10][0] == pytest.approx(model.cascade_hot(300.0, (10, 700), (gain, noise), (0.5, 500)),
                                         rel=1e-9)


def test_model_die_temperature_scales_the_termination_and_own_noise(icarus):
    write_parameters(icarus, temperature_c=26.85)
    table, _ = model.run_model(icarus, 326.85)
    # at 600 K: 1 x (10 x (600 + 700) + 1000), own noise doubled
    assert table[0][0] == pytest.approx(0.5 * 14000 + 1000, rel=1e-9)
    assert table[0][1] == pytest.approx(0.001 * 14000 + 600, rel=1e-9)


def test_committed_parameter_set_runs(tmp_path):
    shutil.copy(ROOT / "model" / model.PARAMETERS, tmp_path / model.PARAMETERS)
    table, set_temperature = model.run_model(tmp_path, 27.0)
    assert set_temperature == 27.0
    enr = [measure.enr_db(table[code][0]) for code in range(32)]
    assert all(later > earlier for earlier, later in zip(enr, enr[1:]))
    assert 250 < table[31][1] < 580
