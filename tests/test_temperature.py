# Temperature table tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import temperature  # noqa: E402

K = 1.380649e-23

DECK = """* trim bench
.temp 27
.param code=0 en=1
.nodeset v(xdut.xamp.xdac.control)=0.8
.control
foreach cc 00 01
  noise v(rfout) vvcc lin 1 150e9 150e9
end
.endc
.param vdd=2.3
.end
"""


# File writers

def write_point(path, enr):
    temperature_k = 290 * (1 + 10 ** (enr / 10))
    path.write_text(" frequency onoise_spectrum\n"
                    f" 1.5000000000e+11 {math.sqrt(temperature_k * K * 50):.10e}\n")


def write_codes(folder, enr_by_code):
    for code, enr in enumerate(enr_by_code):
        write_point(folder / f"trim_hot_{code:02d}.dat", enr)


# Known answers

def test_enr_150_reads_18_db(tmp_path):
    print("temperature test: 18 dB point")
    write_point(tmp_path / "point.dat", 18.0)
    assert temperature.enr_150(tmp_path / "point.dat") == pytest.approx(18.0, abs=1e-6)


def test_trimmed_code_first_to_reach_target(tmp_path):
    print("temperature test: code 10 of a 0.3 dB ramp from 15 dB")
    write_codes(tmp_path, [15.0 + 0.3 * code for code in range(32)])
    code, not_found, enr = temperature.trimmed_code(tmp_path)
    assert (code, not_found) == (10, False)
    assert enr == pytest.approx(18.0, abs=1e-6)


def test_trimmed_code_not_found_gives_code_31(tmp_path):
    print("temperature test: a ramp that stops below the target")
    write_codes(tmp_path, [10.0 + 0.15 * code for code in range(32)])
    code, not_found, enr = temperature.trimmed_code(tmp_path)
    assert (code, not_found) == (31, True)
    assert enr == pytest.approx(14.65, abs=1e-6)


def test_deck_takes_temperature_and_code():
    print("temperature test: deck at -40 C, code 26")
    deck = temperature.temperature_deck(DECK, -40, 26, "point.dat")
    assert ".temp -40\n" in deck and ".temp 27" not in deck
    assert "alterparam code=26" in deck and "foreach" not in deck
    assert "wrdata point.dat onoise_spectrum" in deck
    assert ".nodeset v(xdut.xamp.xdac.control)=0.8" in deck
    assert deck.endswith(".param vdd=2.3\n.end\n")


# Bad inputs

def test_missing_point_fails(tmp_path):
    print("temperature test: missing point file")
    with pytest.raises(measure.MeasureError, match="missing"):
        temperature.enr_150(tmp_path / "point.dat")


def test_garbled_point_fails(tmp_path):
    print("temperature test: garbled density")
    (tmp_path / "point.dat").write_text(" frequency onoise_spectrum\n 1.5e11 1.2e-9x\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        temperature.enr_150(tmp_path / "point.dat")


def test_missing_code_fails(tmp_path):
    print("temperature test: code 17 missing")
    write_codes(tmp_path, [15.0 + 0.3 * code for code in range(32)])
    (tmp_path / "trim_hot_17.dat").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        temperature.trimmed_code(tmp_path)


def test_deck_without_control_fails():
    print("temperature test: deck without .control")
    with pytest.raises(measure.MeasureError, match="control"):
        temperature.temperature_deck(DECK.replace(".control", "* control"), 85, 3, "point.dat")
