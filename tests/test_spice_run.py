# Corner headers of the scratch runner

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spice_run  # noqa: E402


def test_crossing_rebuilds_a_locked_corner():
    built = spice_run.crossing(spice_run.corner("tt"),
                               "process=ff,res=bcs,cap=bcs,hbt=bcs,temp=85,vdd=2.4,vdd_logic=1.32")
    locked = spice_run.corner("fast_hot")
    for key in spice_run.PARTS[:-1]:
        assert built[key] == locked[key]
    assert built["params"] == locked["params"]


def test_crossing_keeps_the_parts_it_does_not_name():
    built = spice_run.crossing(spice_run.corner("slow_cold"), "vdd=2.4,vdd_logic=1.32")
    assert (built["process"], built["res"], built["temp"]) == ("ss", "wcs", -40)
    assert (built["vdd"], built["params"]["vdd_logic"]) == (2.4, 1.32)
    assert spice_run.corner("slow_cold")["params"]["vdd_logic"] == 1.08


def test_crossing_refuses_an_unknown_part():
    with pytest.raises(SystemExit):
        spice_run.crossing(spice_run.corner("tt"), "kit=nokit")


NETLIST = """* output_core, extracted
.subckt output_core IN OUT
R1 IN OUT 50
.ends output_core
"""


def test_extracted_netlist_replaces_the_schematic(tmp_path):
    netlist = tmp_path / "output_core.spice"
    netlist.write_text(NETLIST)
    deck = ".include circuit/tline.sp\n.include circuit/output_core.sp\n.include circuit/rf_chain.sp\n"
    text, notes = spice_run.extracted(deck, netlist)
    assert text.splitlines() == [".include circuit/tline.sp", f".include {netlist}", ".include circuit/rf_chain.sp"]
    assert notes == [f"spice_run: output_core extracted, {netlist} in place of circuit/output_core.sp"]


def test_extracted_netlist_must_exist(tmp_path):
    with pytest.raises(SystemExit):
        spice_run.extracted(".include circuit/output_core.sp\n", tmp_path / "output_core.spice")


def test_extracted_netlist_needs_the_schematic_include(tmp_path):
    netlist = tmp_path / "output_core.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(SystemExit):
        spice_run.extracted(".include circuit/output_core_copy.sp\n.include circuit/tline.sp\n", netlist)


def test_ngspice_errors_finds_each_kind_of_failure():
    log = ("Circuit: deck\n  Error: no such node\nWarning: redefinition\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nfatal error in model\n")
    assert spice_run.ngspice_errors(log) == ["Error: no such node", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                             "fatal error in model"]


def test_ngspice_errors_passes_a_clean_log():
    assert spice_run.ngspice_errors("Circuit: deck\nNo. of Data Rows : 1\nNote: no errors\n") == []
