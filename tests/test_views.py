import re

from conftest import ROOT


def subckt_ports():
    text = (ROOT / "cells" / "gasket_biquad.spice").read_text()
    return re.search(r"^\.subckt\s+gasket_biquad\s+(.*)$", text, re.M).group(1).split()


def blackbox_ports(power):
    text = (ROOT / "cells" / "gasket_biquad.v").read_text()
    if not power:
        text = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", text, flags=re.S)
    text = re.sub(r"`\w+[^\n]*", "", text)
    header = re.search(r"module\s+gasket_biquad\s*\((.*?)\);", text, re.S).group(1)
    return [re.sub(r"\b(input|output|inout|wire)\b", "", port).split()[-1] for port in header.split(",")]


def layout_pins():
    text = (ROOT / "layout" / "gasket_biquad.py").read_text()
    pins = []
    for name in ("ANALOG", "DIGITAL"):
        pins += re.findall(r'"(\w+)"', re.search(rf"^{name} = \[(.*?)\]", text, re.M).group(1))
    return pins


def test_blackbox_has_the_schematic_pins_in_order():
    assert blackbox_ports(power=True) == subckt_ports()


def test_power_pins_only_under_use_power_pins():
    assert blackbox_ports(power=False) == [port for port in subckt_ports() if port not in ("vdd", "vss")]


def test_layout_draws_every_signal_pin_once():
    pins = layout_pins()
    assert sorted(pins) == sorted(port for port in subckt_ports() if port not in ("vdd", "vss"))
