"""The buffer benches bias ibias through a copy of tune_dac's output; the copy must match the cell."""

import re
import tomllib

import pytest

from conftest import ROOT
from test_core_bench import device_line

INCLUDE = "benches/dac_bias.inc"


def sizes(words):
    return [words[5]] + sorted(word for word in words if "=" in word)


@pytest.mark.parametrize("name", ["XMREF", "XMIBO", "XMSBO"])
def test_devices_are_tune_dacs(name):
    copy = device_line(INCLUDE, name, "dac_bias")
    cell = device_line("cells/tune_dac.spice", name, "tune_dac")
    assert sizes(copy) == sizes(cell)
    assert copy[5] == "sky130_fd_pr__pfet_01v8_lvt"


def test_copy_is_wired_as_in_tune_dac():
    diode = device_line(INCLUDE, "XMREF", "dac_bias")
    copy = device_line(INCLUDE, "XMIBO", "dac_bias")
    switch = device_line(INCLUDE, "XMSBO", "dac_bias")
    assert diode[1:5] == ["iref", "iref", "vdd", "vdd"]
    assert copy[1:5] == [switch[3], diode[2], "vdd", "vdd"]
    assert switch[1:5] == ["ibias", "vss", "sout", "vdd"]

    # in the cell the copy's gate is the diode's bus and the switch's gate is enb, low when enabled
    cell_copy = device_line("cells/tune_dac.spice", "XMIBO", "tune_dac")
    cell_switch = device_line("cells/tune_dac.spice", "XMSBO", "tune_dac")
    assert cell_copy[1:5] == ["sout", "pbias", "vdd", "vdd"]
    assert cell_switch[1:5] == ["ibout", "enb", "sout", "vdd"]


def test_reference_current_is_the_benches():
    source = device_line(INCLUDE, "Iref", "dac_bias")
    assert source[1:] == ["iref", "vss", "10u"]


def buffer_decks():
    config = tomllib.loads((ROOT / "signoff" / "buffer.toml").read_text())
    return sorted({bench["deck"] for bench in config["bench"]} | {"benches/buffer.sp"})


def test_buffer_configuration_has_its_benches():
    assert {"benches/buffer.sp", "benches/buffer_pm.sp", "benches/buffer_noise.sp"} <= set(buffer_decks())


@pytest.mark.parametrize("deck", buffer_decks())
def test_every_buffer_bench_feeds_ibias_from_the_copy(deck):
    text = (ROOT / deck).read_text()
    assert re.search(r"^\.include benches/dac_bias\.inc$", text, re.M)
    assert re.search(r"^Xbias vdd 0 ibias dac_bias$", text, re.M)
    assert re.search(r"^Xbuffer vdd 0 \S+ \S+ out ibias en miller_buffer$", text, re.M)
    assert not re.search(r"^I\S*\s.*\bibias\b", text, re.M | re.I)


@pytest.mark.parametrize("deck", buffer_decks())
def test_every_buffer_bench_loads_out_with_1pf_and_its_wiring(deck):
    text = (ROOT / deck).read_text()
    assert re.search(r"^Cload out 0 1p$", text, re.M)
    assert re.search(r"^Xwires 0 0 0 out 0 0 0 wire_loads$", text, re.M)


def test_missing_device_fails():
    with pytest.raises(AssertionError, match="no device XMIBR"):
        device_line(INCLUDE, "XMIBR", "dac_bias")
