import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.thd import harmonics, thd_db
from meas.waveform import WaveformError, read_wrdata

F0 = 100e3


def tone(h2=0.0, h3=0.0, amplitude=0.05, periods=4, points=4001, start=20e-6, phase2=0.0, uneven=False):
    time = np.linspace(start, start + periods / F0, points)
    if uneven:
        rng = np.random.default_rng(7)
        inner = np.sort(rng.uniform(time[0], time[-1], points - 2))
        time = np.concatenate(([time[0]], inner, [time[-1]]))
    w = 2 * math.pi * F0
    value = (0.6 + amplitude * np.sin(w * time)
             + h2 * amplitude * np.sin(2 * w * time + phase2)
             + h3 * amplitude * np.sin(3 * w * time))
    return time, value


def write(path, time, value):
    lines = [" time              v(vout)"]
    lines += [f" {t:.10e}  {v:.10e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


# known answers
def test_one_percent_second_harmonic_is_minus_40():
    assert thd_db(*tone(h2=0.01), F0) == pytest.approx(-40.0, abs=0.05)


def test_two_harmonics_add_in_power():
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert thd_db(*tone(h2=0.01, h3=0.005), F0) == pytest.approx(expected, abs=0.05)


def test_doubled_harmonic_reads_six_db_higher():
    assert thd_db(*tone(h2=0.02), F0) == pytest.approx(-33.98, abs=0.05)


def test_harmonic_phase_and_sign_do_not_matter():
    assert thd_db(*tone(h2=0.01, phase2=math.pi), F0) == pytest.approx(-40.0, abs=0.05)
    assert thd_db(*tone(h2=-0.01), F0) == pytest.approx(-40.0, abs=0.05)


def test_fundamental_amplitude_is_peak():
    amplitude = harmonics(*tone(h2=0.01), F0)
    assert amplitude[0] == pytest.approx(0.05, rel=1e-3)
    assert amplitude[1] == pytest.approx(0.0005, rel=1e-2)


def test_uneven_steps_as_ngspice_writes_them():
    assert thd_db(*tone(h2=0.01, uneven=True, points=8001), F0) == pytest.approx(-40.0, abs=0.1)


def test_partial_periods_at_the_start_are_dropped():
    time, value = tone(h2=0.01, periods=4.37, points=5001)
    assert thd_db(time, value, F0) == pytest.approx(-40.0, abs=0.05)


def test_bench_step_of_50ns_reads_the_known_answer():
    time, value = tone(h2=0.01, h3=0.005, periods=2.1, points=421)
    assert time[1] - time[0] == pytest.approx(50e-9)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert thd_db(time, value, F0) == pytest.approx(expected, abs=0.05)


def test_step_at_the_limit_is_accepted():
    time, value = tone(h2=0.01, periods=2, points=161)
    assert time[1] - time[0] == pytest.approx(125e-9)
    assert thd_db(time, value, F0) == pytest.approx(-40.0, abs=0.1)


# bad input
def test_too_coarse_step_fails():
    with pytest.raises(WaveformError, match="too coarse"):
        thd_db(*tone(h2=0.01, periods=4, points=201), F0)


def test_one_wide_gap_fails():
    time, value = tone(h2=0.01, periods=4, points=4001)
    keep = (time < 30e-6) | (time > 30.3e-6)
    with pytest.raises(WaveformError, match="too coarse"):
        thd_db(time[keep], value[keep], F0)


def test_fewer_harmonics_allow_a_coarser_step():
    time, value = tone(h2=0.01, periods=4, points=201)
    assert thd_db(time, value, F0, count=3) == pytest.approx(-40.0, abs=0.1)


def test_wrong_fundamental_finds_no_tone():
    with pytest.raises(WaveformError, match="no tone"):
        thd_db(*tone(h2=0.01), 50e3)


def test_too_short_record():
    with pytest.raises(WaveformError, match="periods"):
        thd_db(*tone(periods=1.5), F0)


def test_pure_tone_reads_far_below_the_limit():
    assert thd_db(*tone(), F0) < -100


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled_number.txt", "not a number"),
    ("wrdata_no_header.txt", "header"),
    ("wrdata_time_backwards.txt", "increase"),
    ("wrdata_short_row.txt", "two columns"),
    ("wrdata_empty.txt", "empty"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(CASES / "no_such_file.txt")


# command line
def test_command_prints_figure(tmp_path):
    path = tmp_path / "thd_vout.txt"
    write(path, *tone(h2=0.01))
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "thd.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(value) == pytest.approx(-40.0, abs=0.05)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "thd.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""
