# Ratio trim tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import ratio_trim  # noqa: E402

K = 1.380649e-23


def write_point(path, temperature_k):
    path.write_text(" frequency onoise_spectrum\n"
                    f" 1.5000000000e+11 {math.sqrt(temperature_k * K * 50):.10e}\n")


def write_codes(folder, stem, temperatures):
    for code, temperature_k in enumerate(temperatures):
        write_point(folder / f"{stem}_{code:02d}.dat", temperature_k)


def hot_for_enr(enr_db):
    return 290 * (1 + 10 ** (enr_db / 10))


def corner_folders(tmp_path, enr, cold_k):
    """Hot files for ENR at each code and cold files at cold_k, in folders of their own."""
    hot, cold = tmp_path / "hot", tmp_path / "cold"
    hot.mkdir()
    cold.mkdir()
    write_codes(hot, "trim_hot", [hot_for_enr(value) for value in enr])
    write_codes(cold, "ratio_cold", cold_k)
    return hot, cold


RAMP = [15.0 + 0.25 * code for code in range(32)]


# Known answers

def test_target_at_300_k():
    print("ratio trim test: target for 300 K")
    assert ratio_trim.ratio_target(300.0) == pytest.approx(58.581, abs=0.001)


def test_target_falls_with_t_cold():
    print("ratio trim test: target for 233.15 K and 358.15 K")
    assert ratio_trim.ratio_target(233.15) == pytest.approx(75.091, abs=0.001)
    assert ratio_trim.ratio_target(358.15) == pytest.approx(49.232, abs=0.001)


def test_search_takes_first_code_at_target():
    print("ratio trim test: first code of a ramp")
    ratios = [40.0 + code for code in range(32)]
    assert ratio_trim.ratio_search(ratios, 50.0) == (10, 0, 0)
    assert ratio_trim.ratio_search(ratios, 50.5) == (11, 0, 0)


def test_search_stops_at_an_early_peak():
    print("ratio trim test: a peak before a dip, in both orders")
    ratios = [40.0] * 32
    ratios[5], ratios[9] = 60.0, 55.0
    assert ratio_trim.ratio_search(ratios, 50.0) == (5, 0, 0)
    ratios[5], ratios[9] = 55.0, 60.0
    assert ratio_trim.ratio_search(ratios, 57.0) == (9, 0, 0)


def test_search_flags_both_ends():
    print("ratio trim test: over range and not found")
    assert ratio_trim.ratio_search([70.0] * 32, 60.0) == (0, 1, 0)
    assert ratio_trim.ratio_search([50.0] * 32, 60.0) == (31, 0, 1)


def test_corner_row_trims_by_ratio(tmp_path):
    print("ratio trim test: a corner whose own T_cold is 5 % above the model's")
    row = ratio_trim.corner_row("tt", *corner_folders(tmp_path, RAMP, [315.0] * 32), 300.0)

    # The target is 58.581, so T_hot must reach 18,453 K, which is 17.97 dB: code 12 at 18.0 dB.
    assert row["target"] == pytest.approx(58.581, abs=0.001)
    assert row["ratio_code"] == 12
    assert row["absolute_code"] == 11
    assert row["enr_ratio_db"] == pytest.approx(18.0, abs=1e-6)
    assert row["t_cold_k"] == pytest.approx(315.0, rel=1e-6)
    assert row["in_window"] == 1


def test_corner_row_with_cold_at_model_matches_absolute_trim(tmp_path):
    print("ratio trim test: cold equal to the model's gives the absolute trim within a code")
    row = ratio_trim.corner_row("tt", *corner_folders(tmp_path, RAMP, [290.0] * 32), 290.0)
    assert row["ratio_code"] == row["absolute_code"] == 11
    assert row["in_window"] == 1


# Missing or garbled input

def test_model_figure_read_once():
    print("ratio trim test: the model's T_cold")
    summary = "model tt temp=27.0: enr_model_db=17.813, code_model=26, t_cold_model_k=292.11\n"
    assert ratio_trim.model_t_cold(summary) == pytest.approx(292.11)


@pytest.mark.parametrize("output", ["model: no figures\n", "t_cold_model_k=292.8, x=1\nt_cold_model_k=293.0\n",
                                    "t_cold_model_k = nan\n", "t_cold_model_k = -5\n", "t_cold_model_k = 29x\n"])
def test_model_figure_missing_twice_or_garbled(output):
    print("ratio trim test: a bad model figure must fail")
    with pytest.raises(measure.MeasureError):
        ratio_trim.model_t_cold(output)


def test_target_needs_a_positive_t_cold():
    print("ratio trim test: zero T_cold must fail")
    with pytest.raises(measure.MeasureError):
        ratio_trim.ratio_target(0.0)


def test_missing_cold_code_fails(tmp_path):
    print("ratio trim test: a missing cold file must fail")
    folders = corner_folders(tmp_path, [18.0] * 32, [300.0] * 31)
    with pytest.raises(measure.MeasureError):
        ratio_trim.corner_row("tt", *folders, 300.0)


def test_search_needs_every_code():
    print("ratio trim test: a short ratio list must fail")
    with pytest.raises(measure.MeasureError):
        ratio_trim.ratio_search([60.0] * 31, 50.0)


def test_deck_needs_one_temperature_and_a_control():
    print("ratio trim test: decks without .temp or .control must fail")
    with pytest.raises(measure.MeasureError):
        ratio_trim.die_temperature("* deck\n.end\n")
    with pytest.raises(measure.MeasureError):
        ratio_trim.cold_deck("* deck\n.temp 27\n.end\n")
    assert ratio_trim.die_temperature("* deck\n.temp -40\n.end\n") == -40
    deck = ratio_trim.cold_deck("* deck\n.control\nfoo\n.endc\n.end\n")
    assert "alterparam en=0" in deck and "foo" not in deck
