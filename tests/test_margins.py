import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from meas.margins import MarginError, flatten, margin, parse_log, ranked, read_subcircuits


def test_flatten_names_every_kit_transistor():
    cells = read_subcircuits([CASES / "margins_cells.spice"])
    assert flatten(cells, "top_pair", "xdut") == [
        "m.xdut.xfirst.xmn.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xfirst.xmp.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xsecond.xmn.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xsecond.xmp.msky130_fd_pr__pfet_01v8_lvt",
    ]


def test_unknown_top_fails():
    cells = read_subcircuits([CASES / "margins_cells.spice"])
    with pytest.raises(MarginError, match="no subcircuit"):
        flatten(cells, "nokit_top", "xdut")


def test_margin_of_both_device_types():
    assert margin(0.6, 0.1) == pytest.approx(0.5)
    assert margin(-0.15, -0.12) == pytest.approx(0.03)
    assert margin(0.1, 0.2) == pytest.approx(-0.1)


def test_least_margin_first_in_either_order():
    low = ("low", 0.2, 0.18, 1e-6)
    high = ("high", 0.6, 0.1, 1e-6)
    assert [row[0] for row in ranked([low, high])] == ["low", "high"]
    assert [row[0] for row in ranked([high, low])] == ["low", "high"]


def test_log_is_read():
    rows = parse_log((CASES / "margins_log.txt").read_text())
    assert len(rows) == 3
    assert ranked(rows)[0][0] == "m.xdut.xsecond.xmn.msky130_fd_pr__nfet_01v8_lvt"


def test_garbled_log_fails():
    with pytest.raises(MarginError, match="unparsed"):
        parse_log((CASES / "margins_log_garbled.txt").read_text())


def test_log_without_margins_fails():
    with pytest.raises(MarginError, match="did not run"):
        parse_log("Circuit: margins\nError: no convergence\n")


def test_command_fails_on_missing_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "margins.py"), "report", str(tmp_path / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "margins:" in result.stderr


def test_command_flags_small_margins():
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "margins.py"), "report",
                             str(CASES / "margins_log.txt"), "--limit", "0.05"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "xsecond.xmn" in lines[1] and lines[1].endswith("< limit")
    assert "xfirst.xmp" in lines[2] and lines[2].endswith("< limit")
    assert not lines[3].endswith("< limit")
