"""The refbuf bench repeats the core's vref gates and the top level's Cmid; they must match the cells."""

import re

import pytest

from conftest import ROOT
from test_core_bench import device_line

BENCH = "benches/refbuf.sp"


def sizes(words, model_index):
    return [words[model_index]] + sorted(word for word in words if "=" in word)


@pytest.mark.parametrize("name, cell_device, gate", [
    ("XOTA3_XINA", "XINA", "vx"),
    ("XOTA3_XINB", "XINB", "vref"),
    ("XOTA4_XINA", "XINA", "vref"),
    ("XOTA4_XINB", "XINB", "vx"),
])
def test_vref_gates_are_the_core_pairs(name, cell_device, gate):
    bench = device_line(BENCH, name)
    cell = device_line("cells/ota_ls.spice", cell_device, "ota_ls")
    assert sizes(bench, 5) == sizes(cell, 5)
    assert bench[2] == gate


@pytest.mark.parametrize("name, cell_device, tail", [
    ("XOTA3_XCT1", "XCT1", "tail3"),
    ("XOTA3_XCT2", "XCT2", "tail3"),
    ("XOTA4_XCT1", "XCT1", "tail4"),
    ("XOTA4_XCT2", "XCT2", "tail4"),
])
def test_tail_capacitors_are_the_otas(name, cell_device, tail):
    bench = device_line(BENCH, name)
    cell = device_line("cells/ota_ls.spice", cell_device, "ota_ls")
    assert sizes(bench, 3) == sizes(cell, 3)
    assert bench[1:3] == [tail, "0"]
    assert cell[1:3] == ["ns", "vss"]


def test_vref_on_inn_of_ota3_and_inp_of_ota4():
    core = (ROOT / "cells" / "biquad_core.spice").read_text()
    assert re.search(r"^XOTA3 vdd vss vx vref vo itune ota_ls", core, re.M)
    assert re.search(r"^XOTA4 vdd vss vref vx vx itune ota_ls", core, re.M)


@pytest.mark.parametrize("name", ["XCmid1", "XCmid2", "XCmid3", "XCmid4"])
def test_cmid_is_the_top_levels(name):
    bench = device_line(BENCH, name)
    top = device_line("cells/gasket_biquad.spice", name, "gasket_biquad")
    assert sizes(bench, 3) == sizes(top, 3)
    assert bench[1:3] == ["vmid", "0"]


def test_cmid_count_matches():
    top = (ROOT / "cells" / "gasket_biquad.spice").read_text()
    bench = (ROOT / BENCH).read_text()
    assert len(re.findall(r"^XCmid\d", top, re.M)) == len(re.findall(r"^XCmid\d", bench, re.M))


def test_vref_wiring_is_the_wire_load():
    loads = device_line("benches/wire_loads.inc", "CWvref", "wire_loads")
    bench = device_line(BENCH, "Cwire")
    assert bench[1:] == ["vref", "0", loads[3]]


def test_missing_device_fails():
    with pytest.raises(AssertionError, match="no device XOTA5_XINA"):
        device_line(BENCH, "XOTA5_XINA")
