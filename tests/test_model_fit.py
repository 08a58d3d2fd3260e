import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "meas"))
import model_fit as fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


# cutoff of an analytic second-order Butterworth

def butterworth_db(frequency, fc, dc_db=0.0):
    return dc_db - 10 * np.log10(1 + (frequency / fc) ** 4)


def test_butterworth_cutoff_is_found():
    frequency = np.logspace(3, 8, 501)
    assert fit.cutoff_hz(frequency, butterworth_db(frequency, 4e6)) == pytest.approx(4e6, rel=2e-3)


def test_cutoff_is_taken_against_the_passband_gain():
    frequency = np.logspace(3, 8, 501)
    assert fit.cutoff_hz(frequency, butterworth_db(frequency, 2.8e6, dc_db=-6.0)) == pytest.approx(2.8e6, rel=2e-3)


def test_cutoff_of_a_response_that_never_falls_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.cutoff_hz(frequency, butterworth_db(frequency, 4e6))


def test_cutoff_of_a_falling_frequency_fails():
    frequency = np.logspace(8, 3, 501)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.cutoff_hz(frequency, butterworth_db(frequency, 4e6))


# worst of codes 0, 8 and 15

def test_worst_error_is_picked_in_either_order():
    reference = {0: 2.8, 8: 4.4, 15: 5.6}
    assert fit.worst_error_pct({0: 2.8 * 1.01, 8: 4.4 * 0.97, 15: 5.6}, reference) == pytest.approx((3.0, 8))
    assert fit.worst_error_pct({0: 2.8 * 0.97, 8: 4.4 * 1.01, 15: 5.6}, reference) == pytest.approx((3.0, 0))


def test_worst_error_counts_high_and_low_alike():
    reference = {0: 1.0, 8: 1.0}
    assert fit.worst_error_pct({0: 1.02, 8: 0.99}, reference) == pytest.approx((2.0, 0))
    assert fit.worst_error_pct({0: 0.98, 8: 1.01}, reference) == pytest.approx((2.0, 0))


def test_worst_error_with_missing_code_fails():
    with pytest.raises(fit.FitError, match="keys differ"):
        fit.worst_error_pct({0: 1.0}, {0: 1.0, 8: 1.0})


# large-signal terms of the transfer

def test_cubic_coefficient_of_a_known_cubic():
    vd = np.linspace(-0.1, 0.1, 201)
    current = 180e-6 * vd - 8e-3 * vd ** 3
    a0, a1, a2, a3 = fit.cubic_coefficients(vd, current, 0.1)
    assert a1 == pytest.approx(180e-6, rel=1e-6)
    assert a3 == pytest.approx(-8e-3, rel=1e-4)
    assert abs(a2) < 1e-9


def test_tanh_fit_recovers_its_own_curve():
    vd = np.linspace(-0.2, 0.2, 201)
    current = 5e-8 + 180e-6 * 0.085 * np.tanh((vd + 0.1 * vd ** 2) / 0.085)
    i0, vlin, k2, rms = fit.tanh_fit(vd, current, 180e-6, 0.15)
    assert i0 == pytest.approx(5e-8, rel=1e-3)
    assert vlin == pytest.approx(0.085, rel=1e-3)
    assert k2 == pytest.approx(0.1, rel=1e-2)
    assert rms < 1e-6


def test_tanh_fit_keeps_the_sign_of_the_second_order_term():
    vd = np.linspace(-0.2, 0.2, 201)
    current = 180e-6 * 0.085 * np.tanh((vd - 0.2 * vd ** 2) / 0.085)
    _, _, k2, _ = fit.tanh_fit(vd, current, 180e-6, 0.15)
    assert k2 == pytest.approx(-0.2, rel=1e-2)


def test_tanh_fit_of_a_small_cubic_gives_its_vlin():
    # i = gm (vd - vd^3 / (3 vlin^2)) is the start of gm vlin tanh(vd / vlin)
    vd = np.linspace(-0.02, 0.02, 81)
    current = 180e-6 * (vd - vd ** 3 / (3 * 0.05 ** 2))
    _, vlin, _, _ = fit.tanh_fit(vd, current, 180e-6, 0.02)
    assert vlin == pytest.approx(0.05, rel=0.05)


# dynamics

def test_pole_match_of_a_known_pole():
    gm0, fp = 180e-6, 25e6
    gm_4m = gm0 / (1 + 1j * 4e6 / fp)
    assert fit.pole_match(complex(gm0, 0), gm_4m, 4e6) == pytest.approx((gm0, fp, math.degrees(math.atan(4 / 25))))


def test_pole_match_of_a_lead_fails():
    with pytest.raises(fit.FitError, match="not a pole"):
        fit.pole_match(complex(180e-6, 0), complex(175e-6, 20e-6), 4e6)


def test_doublet_and_pole_are_recovered():
    frequency = np.logspace(3, np.log10(13e6), 90)
    gm = 184e-6 * (1 + 1j * frequency / 3.8e6) / ((1 + 1j * frequency / 3.5e6) * (1 + 1j * frequency / 25e6))
    gm0, fz, fd, fp, magnitude_error, phase_error = fit.doublet_pole_fit(frequency, gm)
    assert gm0 == pytest.approx(184e-6, rel=1e-3)
    assert fp == pytest.approx(25e6, rel=1e-2)
    assert fz / fd == pytest.approx(3.8 / 3.5, rel=1e-2)
    assert magnitude_error < 0.05 and phase_error < 0.05


# laws against the tail current

def test_curved_law_through_three_points():
    itail = np.array([13.8e-6, 22.2e-6, 29.6e-6])
    gm = 184e-6 * (itail / 22.2e-6) ** (0.8 - 0.1 * np.log(itail / 22.2e-6))
    exponent, curvature = fit.curved_law(itail, gm, 22.2e-6, 184e-6)
    assert exponent == pytest.approx(0.8, rel=1e-6)
    assert curvature == pytest.approx(-0.1, rel=1e-6)
    assert fit.curved_law_value(itail, 22.2e-6, 184e-6, exponent, curvature) == pytest.approx(gm)


def test_tail_law_of_a_known_exponential():
    vtail = np.array([0.547, 0.570, 0.585])
    itail = 22.2e-6 * np.exp((vtail - 0.570) / 0.048)
    slope, curvature = fit.tail_law(vtail, itail, 0.570, 22.2e-6)
    assert slope == pytest.approx(0.048, rel=1e-6)
    assert abs(curvature) < 1e-6


def test_tail_law_of_a_falling_current_fails():
    vtail = np.array([0.547, 0.570, 0.585])
    itail = 22.2e-6 * np.exp(-(vtail - 0.570) / 0.048)
    with pytest.raises(fit.FitError, match="falls"):
        fit.tail_law(vtail, itail, 0.570, 22.2e-6)


def test_compliance_edges_of_a_known_window():
    vout = np.linspace(0, 1.2, 121)
    source = 8e-6 * 0.5 * (1 - np.tanh((vout - 1.0) / 0.03))
    sink = -8e-6 * 0.5 * (1 + np.tanh((vout - 0.15) / 0.03))
    assert fit.compliance_edge(vout, source, 0.6, upward=True)[0] == pytest.approx(1.0, abs=2e-3)
    assert fit.compliance_edge(vout, sink, 0.6, upward=False)[0] == pytest.approx(0.15, abs=2e-3)


def test_compliance_that_never_falls_fails():
    vout = np.linspace(0, 1.2, 121)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.compliance_edge(vout, np.full_like(vout, 8e-6), 0.6, upward=True)


def test_flicker_corner_of_a_known_density():
    white = 27e-9
    assert fit.flicker_corner(white * math.sqrt(1 + 100e3 / 10e3), white, 10e3) == pytest.approx(100e3)


# tables that ngspice writes

def test_complex_point_is_read():
    frequency, value = fit.complex_point(CASES / "model_table_point.txt")
    assert frequency == 4e6
    assert value == pytest.approx(complex(1.73272632e-4, -2.72839329e-5))


@pytest.mark.parametrize("name, message", [
    ("model_table_garbled.txt", "not a number"),
    ("model_table_short_row.txt", "columns"),
    ("model_table_empty.txt", "empty"),
    ("no_such_table.txt", "cannot read"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.complex_point(CASES / name)


# the bench's own reading of the netlist

def test_capacitors_at_vx_and_vo_are_collected():
    lines = model_bench.core_capacitors(CASES / "model_core_netlist.spice")
    names = sorted(name for name, *_ in lines)
    assert names == ["C0", "C1", "C3", "X0", "X1", "X2"]


def test_netlist_without_the_core_fails():
    with pytest.raises(model_bench.BenchError, match="no .subckt biquad_core"):
        model_bench.core_capacitors(CASES / "model_header_plain.spice")


def test_probe_brings_vx_out(tmp_path):
    text = model_bench.core_probe(tmp_path, CASES / "model_core_netlist.spice").read_text()
    assert ".subckt biquad_core_probe vdd vss vin vref vo itune vx" in text
    assert text.count("X0 vx vss") == 1


def test_model_top_swaps_the_core(tmp_path):
    text = model_bench.model_top(tmp_path).read_text()
    assert " biquad_core_model" in text
    assert not [line for line in text.splitlines() if line.startswith("Xcore") and line.endswith(" biquad_core")]


def test_bench_without_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"]})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_failed_simulation_exits_non_zero(tmp_path):
    environment = {
        "PATH": os.environ["PATH"],
        "SIGNOFF_HEADER": str(CASES / "model_header_plain.spice"),
        "SIGNOFF_NETLIST": str(CASES / "model_cells_garbled.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.2",
    }
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    assert done.returncode == 1
    assert "simulation failed" in done.stderr
    assert " = " not in done.stdout


def test_unnamed_inner_node_is_found_by_its_capacitors(tmp_path):
    assert model_bench.inner_node(CASES / "model_core_unnamed.spice") == "net_7"


def test_inner_node_is_told_from_the_tail_nodes_by_its_unit_count(tmp_path):
    assert model_bench.inner_node(CASES / "model_core_tails.spice") == "net_7"
    text = (CASES / "model_core_tails.spice").read_text()
    lines = text.splitlines()
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(lines[:2] + lines[4:9] + lines[2:4] + lines[9:]) + "\n")
    assert model_bench.inner_node(reordered) == "net_7"


def test_a_tie_between_candidate_nodes_fails(tmp_path):
    tie = tmp_path / "tie.spice"
    lines = (CASES / "model_core_tails.spice").read_text().splitlines()
    tie.write_text("\n".join(line for line in lines if not line.startswith("X4 ")) + "\n")
    with pytest.raises(model_bench.BenchError, match="cannot tell the inner node"):
        model_bench.inner_node(tie)
    lines = model_bench.core_capacitors(CASES / "model_core_unnamed.spice")
    assert sorted((name, a) for name, a, *_ in lines if name.startswith("X")) == [("X0", "vx"), ("X1", "vx"), ("X2", "vo")]
    probe = model_bench.core_probe(tmp_path, CASES / "model_core_unnamed.spice").read_text()
    assert ".subckt biquad_core_probe vdd vss vin vref vo itune net_7" in probe


def test_harmonics_of_a_known_polynomial():
    # a tone of 0.1 V through y = x + 0.2 x^2 - 0.4 x^3: HD2 = 0.01 (-40 dB), HD3 = 0.001 (-60 dB)
    assert fit.harmonics_db(1.0, 0.2, -0.4, 0.1) == pytest.approx((-40.0, -60.0), abs=1e-9)
    # found again from a sampled transfer
    x = np.linspace(-0.2, 0.2, 201)
    _, a1, a2, a3 = fit.polynomial(x + 0.6, 0.6 + x + 0.2 * x ** 2 - 0.4 * x ** 3, 0.6, 3)
    assert fit.harmonics_db(a1, a2, a3, 0.1) == pytest.approx((-40.0, -60.0), abs=1e-6)


def test_harmonics_without_gain_fail():
    with pytest.raises(fit.FitError, match="positive gain"):
        fit.harmonics_db(-1.0, 0.2, -0.4, 0.1)
