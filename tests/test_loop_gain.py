import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.loop_gain import LoopError, loop_gain, main, margins, read_complex

FREQUENCY = np.logspace(3, 10, 701)
S = 2j * math.pi * FREQUENCY


def integrator_and_pole(unity_hz, pole_hz):
    return (2 * math.pi * unity_hz) / S / (1 + S / (2 * math.pi * pole_hz))


def three_poles(gain, pole_hz):
    return gain / (1 + S / (2 * math.pi * pole_hz)) ** 3


def from_db_and_degrees(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def write_record(path, frequency, names, vectors):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, f in enumerate(frequency):
        values = " ".join(f"{vector[index].real:.12e} {vector[index].imag:.12e}" for vector in vectors)
        lines.append(f" {f:.12e} {values}")
    path.write_text("\n".join(lines) + "\n")


def probe_records(tmp_path, loop, frequency=FREQUENCY):
    """The two records that a unilateral loop with no load on the driven side gives the probe."""
    v_driven = np.ones_like(loop)
    v_driving = -loop * v_driven
    # with the driven side open, the injected current all flows into the driving side
    i_probe = np.full_like(loop, -1e-30)
    voltage, current = tmp_path / "voltage.txt", tmp_path / "current.txt"
    write_record(voltage, frequency, ["v(a)", "v(b)"], [v_driving, v_driven])
    write_record(current, frequency, ["i(vprobe)"], [i_probe])
    return voltage, current


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# known answers
def test_integrator_with_pole_at_its_unity_frequency_has_51_8_deg():
    unity, phase_margin, _, _ = margins(FREQUENCY, integrator_and_pole(10e6, 10e6))
    assert unity == pytest.approx(10e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=2e-3)
    assert phase_margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.05)


def test_pole_at_twice_the_unity_frequency_has_more_margin():
    _, phase_margin, _, _ = margins(FREQUENCY, integrator_and_pole(10e6, 20e6))
    x = math.sqrt((math.sqrt(1 + 4 * 0.25) - 1) / 2 / 0.25)
    assert phase_margin == pytest.approx(90 - math.degrees(math.atan(x / 2)), abs=0.05)
    assert phase_margin > 60


def test_three_equal_poles_give_the_gain_margin_at_root_three():
    # the phase reaches -180 deg at sqrt(3) times the pole, where the gain is A / 8
    _, _, gain_margin, bound = margins(FREQUENCY, three_poles(2.0, 1e6))
    assert not bound
    assert gain_margin == pytest.approx(20 * math.log10(8 / 2.0), abs=0.05)


def test_halving_the_gain_adds_6_db_of_gain_margin():
    _, _, high, _ = margins(FREQUENCY, three_poles(4.0, 1e6))
    _, _, low, _ = margins(FREQUENCY, three_poles(2.0, 1e6))
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.05)


def test_phase_above_minus_180_reads_a_bound_at_the_last_point():
    loop = integrator_and_pole(10e6, 20e6)
    _, _, gain_margin, bound = margins(FREQUENCY, loop)
    assert bound
    assert gain_margin == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=1e-6)


def test_probe_formula_returns_the_loop_of_a_unilateral_amplifier():
    loop = three_poles(1000.0, 1e6)
    v_driven = np.full_like(loop, 0.3 + 0.1j)
    assert loop_gain(-loop * v_driven, v_driven, np.full_like(loop, -1e-30)) == pytest.approx(loop, rel=1e-9)


def test_probe_formula_with_a_loaded_driven_side():
    # transconductance g into Za on the driving side, gate load Zb on the driven side:
    # the loop is g (Za || Zb), the voltage run reads g Za + Za/Zb, and the current run
    # splits the injected ampere as (1/Za + g) against 1/Zb
    g, za, zb = 2e-3, 5e3 / (1 + S * 5e3 * 1e-12), 1 / (S * 0.5e-12)
    v_driven = np.ones_like(S)
    v_driving = -(g * za + za / zb) * v_driven
    into_driven = (1 / zb) / (1 / za + g + 1 / zb)
    expected = g * za * zb / (za + zb)
    assert loop_gain(v_driving, v_driven, -into_driven) == pytest.approx(expected, rel=1e-9)


def test_two_stage_loop_in_ngspice_keeps_its_gate_load(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "loop_probe_two_stage.sp").read_text())
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    frequency, (v_driving, v_driven) = read_complex(tmp_path / "loop_voltage.txt", 2)
    _, (i_probe,) = read_complex(tmp_path / "loop_current.txt", 1)
    s = 2j * math.pi * frequency
    expected = 1e-3 * 1e-3 * 1e5 / (1 + s * 1e5 * 159e-12) / (1 / 10e3 + 1 / 1e6 + s * 1.5e-12)
    assert loop_gain(v_driving, v_driven, i_probe) == pytest.approx(expected, rel=1e-4)

    # without the 0.5 pF gate load the margin would read about 61 deg
    _, phase_margin, _, _ = margins(frequency, expected)
    output = subprocess.run(["python3", str(ROOT / "meas" / "loop_gain.py"), str(tmp_path / "loop_voltage.txt"),
                             str(tmp_path / "loop_current.txt")], capture_output=True, text=True)
    assert output.returncode == 0, output.stderr
    assert figures(output.stdout)["pm_deg"] == pytest.approx(phase_margin, abs=0.01)
    assert figures(output.stdout)["pm_deg"] == pytest.approx(53.48, abs=0.05)


# where it picks: the first crossover, and the worst of several -180 deg crossings
def test_phase_margin_is_read_at_the_first_fall_through_0_db():
    gain_db = np.interp(np.log10(FREQUENCY), [3, 6, 7, 8, 10], [40, 0.0 - 1e-9, 3, -10, -40])
    phase = np.interp(np.log10(FREQUENCY), [3, 6, 7, 10], [0, -100, -150, -170])
    unity, phase_margin, _, _ = margins(FREQUENCY, from_db_and_degrees(gain_db, phase))
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert phase_margin == pytest.approx(80, abs=0.1)


@pytest.mark.parametrize("first_db, second_db", [(-8.0, -14.0), (-14.0, -8.0)])
def test_gain_margin_is_the_least_over_both_dips_below_minus_180(first_db, second_db):
    log_f = np.log10(FREQUENCY)
    # two frequency bands with the phase beyond -180 deg, at different gains
    phase = np.interp(log_f, [3, 7, 7.2, 7.4, 7.6, 8, 8.2, 8.4, 8.6, 10],
                      [0, -170, -190, -190, -170, -170, -190, -190, -170, -170])
    gain_db = np.interp(log_f, [3, 6.5, 7, 7.6, 8, 8.6, 10], [40, 0, first_db, first_db, second_db, second_db, -60])
    _, _, gain_margin, bound = margins(FREQUENCY, from_db_and_degrees(gain_db, phase))
    assert not bound
    assert gain_margin == pytest.approx(min(-first_db, -second_db), abs=0.01)


# bad inputs
def test_reversed_probe_fails():
    with pytest.raises(LoopError, match="reversed"):
        margins(FREQUENCY, -three_poles(1000.0, 1e6))


def test_loop_below_0_db_at_the_start_fails():
    with pytest.raises(LoopError, match="no crossover"):
        margins(FREQUENCY, three_poles(0.5, 1e6))


def test_loop_that_never_falls_through_0_db_fails():
    with pytest.raises(LoopError, match="stays above 0 dB"):
        margins(FREQUENCY, np.full(FREQUENCY.shape, 100.0 + 0j))


def test_open_cut_fails():
    loop = three_poles(1000.0, 1e6)
    with pytest.raises(LoopError, match="open"):
        loop_gain(-loop, np.zeros_like(loop), np.full_like(loop, -1e-30))


def test_main_prints_named_figures(tmp_path, capsys):
    voltage, current = probe_records(tmp_path, integrator_and_pole(10e6, 10e6))
    assert main([str(voltage), str(current), "--name", "out"]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"unity_out_mhz", "pm_out_deg", "gain_margin_out_db"}
    assert printed["pm_out_deg"] == pytest.approx(51.83, abs=0.05)


def test_missing_record_fails(tmp_path, capsys):
    voltage, _ = probe_records(tmp_path, three_poles(1000.0, 1e6))
    assert main([str(voltage), str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_different_frequencies_fail(tmp_path, capsys):
    loop = three_poles(1000.0, 1e6)
    voltage, current = probe_records(tmp_path, loop)
    write_record(current, FREQUENCY * 1.01, ["i(vprobe)"], [np.full_like(loop, -1e-30)])
    assert main([str(voltage), str(current)]) == 1
    assert "different frequencies" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "empty record"),
    (" frequency v(a) v(a)\n 1e3 1 0\n", "expected 'frequency' and 2 complex vectors"),
    (" frequency v(a) v(a) v(b)\n", "expected 'frequency' and 2 complex vectors"),
    (" frequency v(a) v(b) v(c) v(d)\n 1e3 1 0 1 0\n 1e4 1 0 1 0\n", "not a complex vector"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e3 1 0 1\n", "expected 5 columns"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e3 1 0 1 x\n 1e4 1 0 1 0\n", "not a number"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e3 1 0 1 nan\n 1e4 1 0 1 0\n", "non-finite"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e3 1 0 1 0\n", "fewer than two points"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e4 1 0 1 0\n 1e3 1 0 1 0\n", "increase strictly"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        read_complex(path, 2)


def test_reversed_integrator_fails():
    with pytest.raises(LoopError, match="reversed"):
        margins(FREQUENCY, -integrator_and_pole(10e6, 10e6))
