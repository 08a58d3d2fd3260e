import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from meas.noise_contributors import NoiseError, contributors, read_summary, subckt_devices

SCRIPT = ROOT / "meas" / "noise_contributors.py"
NETLIST = CASES / "noise_extracted.spice"
SCHEMATIC = CASES / "noise_schematic.spice"

MOS = "onoise_total.m.xbuffer.{}.msky130_fd_pr__nfet_01v8"


def summary(levels_uv, extra=()):
    """ngspice's noise2 summary for device totals given in uV, with their sources beneath each."""
    lines = []
    total = 0
    for name, level in levels_uv.items():
        value = level * 1e-6
        total += value**2
        lines.append(f"{name} = {value:.10e}")
        if name.startswith("onoise_total_r."):
            lines += [f"{name}_thermal = {value:.10e}", f"{name}_1overf = 0.0000000000e+00"]
        else:
            lines += [f"{name}.id = {value:.10e}", f"{name}.1overf = 0.0000000000e+00"]
    lines.insert(0, f"onoise_total = {math.sqrt(total):.10e}")
    lines.insert(0, "inoise_total = 1.0000000000e-04")
    return "\n".join(lines + list(extra)) + "\n"


def write(tmp_path, levels_uv, extra=()):
    path = tmp_path / "buffer_noise_devices.txt"
    path.write_text(summary(levels_uv, extra))
    return path


def ranked(path):
    total, devices = read_summary(path)
    return contributors(total, devices, "xbuffer", subckt_devices(NETLIST, "miller_buffer"),
                        subckt_devices(SCHEMATIC, "miller_buffer"))


# known answers
def test_fingers_add_in_power_under_the_schematic_name(tmp_path):
    path = write(tmp_path, {MOS.format("x0"): 30, MOS.format("x1"): 40, "onoise_total_r.xbuffer.x3.rbody": 20})
    result = ranked(path)
    assert [label for label, _, _ in result] == ["XM5A", "XRS"]
    assert result[0][1] == pytest.approx(50e-6, rel=1e-6)
    assert result[0][2] == pytest.approx(2500 / 2900, rel=1e-6)
    assert result[1][1] == pytest.approx(20e-6, rel=1e-6)


@pytest.mark.parametrize("tail, resistor, first", [(30, 60, "XRS"), (60, 30, "XM5B")])
def test_the_larger_contributor_leads_in_either_order(tmp_path, tail, resistor, first):
    path = write(tmp_path, {MOS.format("x2"): tail, "onoise_total_r.xbuffer.x3.rbody": resistor})
    result = ranked(path)
    assert [label for label, _, _ in result][0] == first
    assert [rms for _, rms, _ in result] == pytest.approx([max(tail, resistor) * 1e-6, min(tail, resistor) * 1e-6])
    assert result[0][2] == pytest.approx(0.8)


def test_resistor_split_by_the_kit_is_one_device(tmp_path):
    path = write(tmp_path, {"onoise_total_r.xbuffer.x4.x0.rbody": 30, "onoise_total_r.xbuffer.x4.x0.rhead": 40})
    ((label, rms, share),) = ranked(path)
    assert label == "XRF"
    assert rms == pytest.approx(50e-6, rel=1e-6)
    assert share == pytest.approx(1.0)


def test_devices_outside_the_cell_keep_their_bench_names(tmp_path):
    path = write(tmp_path, {"onoise_total.m.xbias.xmibo.msky130_fd_pr__pfet_01v8_lvt": 10, MOS.format("x0"): 5})
    assert ranked(path)[0][0] == "XBIAS.XMIBO"


def test_a_device_the_schematic_lacks_is_named_by_its_nets(tmp_path):
    path = write(tmp_path, {MOS.format("x6"): 10})
    assert ranked(path)[0][0] == "sky130_fd_pr__nfet_01v8 on s9 ibias vss vss"


def test_command_prints_names_and_figures(tmp_path):
    path = write(tmp_path, {MOS.format("x0"): 30, MOS.format("x1"): 40, "onoise_total_r.xbuffer.x3.rbody": 20})
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), str(NETLIST), str(SCHEMATIC)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "noise contributor 1: XM5A, 50.0 uV, 86.2 % of the power" in result.stdout
    assert "noise_xm5a_uv = 50.00" in result.stdout
    assert "noise_xrs_uv = 20.00" in result.stdout


# inputs that must fail
def run(summary_path, netlist=NETLIST):
    return subprocess.run([sys.executable, str(SCRIPT), str(summary_path), str(netlist), str(SCHEMATIC)],
                          capture_output=True, text=True)


def test_missing_summary_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_summary_fails(tmp_path):
    path = write(tmp_path, {MOS.format("x0"): 30}, extra=["onoise_total.m.xbuffer.x2.msky130_fd_pr__nfet_01v8 = 3.0e-0x"])
    result = run(path)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_summary_without_total_fails(tmp_path):
    path = tmp_path / "buffer_noise_devices.txt"
    path.write_text(f"{MOS.format('x0')} = 3.0e-05\n{MOS.format('x0')}.id = 3.0e-05\n")
    result = run(path)
    assert result.returncode == 1
    assert "no onoise_total" in result.stderr


def test_summary_without_devices_fails(tmp_path):
    path = tmp_path / "buffer_noise_devices.txt"
    path.write_text("onoise_total = 1.3e-04\ninoise_total = 1.3e-04\n")
    result = run(path)
    assert result.returncode == 1
    assert "no device totals" in result.stderr


def test_truncated_summary_fails(tmp_path):
    text = summary({MOS.format("x0"): 30, MOS.format("x2"): 40})
    path = tmp_path / "buffer_noise_devices.txt"
    path.write_text("\n".join(text.splitlines()[:5]) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "device totals add to" in result.stderr


def test_device_missing_from_the_netlist_fails(tmp_path):
    path = write(tmp_path, {MOS.format("x40"): 30})
    result = run(path)
    assert result.returncode == 1
    assert "no device x40" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    path = write(tmp_path, {MOS.format("x0"): 30})
    result = run(path, netlist=CASES / "stability_top.spice")
    assert result.returncode == 1
    assert "no .subckt miller_buffer" in result.stderr


def test_negative_level_fails(tmp_path):
    path = write(tmp_path, {MOS.format("x0"): 30}, extra=["onoise_total.m.xbuffer.x1.msky130_fd_pr__nfet_01v8 = -1e-6"])
    with pytest.raises(NoiseError, match="not a noise level"):
        read_summary(path)


# the buffer configuration's post command, run as signoff runs it
def run_post(folder):
    import os
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "buffer.toml").read_text())
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "noise"]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "-c", bench["post"]], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_names_the_buffers_devices(tmp_path):
    write(tmp_path, {MOS.format("x0"): 30, MOS.format("x2"): 20, "onoise_total_r.xbuffer.x3.rbody": 40})
    (tmp_path / "cells.spice").write_text((CASES / "noise_extracted_buffer.spice").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "noise_xrb_uv = 40.00" in result.stdout
    assert "noise_xm5a_xm5b_uv = 30.00" in result.stdout
    assert "noise_xm1_uv = 20.00" in result.stdout


def test_post_fails_without_the_runs_netlist(tmp_path):
    write(tmp_path, {MOS.format("x0"): 30})
    assert run_post(tmp_path).returncode != 0
