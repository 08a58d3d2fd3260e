import math

import numpy as np
import pytest

from conftest import CASES
from meas import large_signal
from meas.waveform import WaveformError


def tone(f0, amplitude, h2=0.0, h3=0.0, periods=8, points=20001):
    time = np.linspace(10e-6, 10e-6 + periods / f0, points)
    w = 2 * math.pi * f0
    value = 0.6 + amplitude * (np.sin(w * time) + h2 * np.sin(2 * w * time) + h3 * np.sin(3 * w * time))
    return time, value


def write(path, time, value):
    lines = [" time              v(vout)"] + [f" {t:.12e}  {v:.12e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


# known answers
def test_half_amplitude_reads_minus_six_db():
    gain, thd = large_signal.tone_figures(*tone(4e6, 0.025, h2=0.01), 4e6, 0.05)
    assert gain == pytest.approx(-6.02, abs=0.02)
    assert thd == pytest.approx(-40.0, abs=0.1)


def test_gain_above_one_reads_positive():
    gain, _ = large_signal.tone_figures(*tone(2e6, 0.1, h3=0.001), 2e6, 0.05)
    assert gain == pytest.approx(6.02, abs=0.02)


def test_harmonics_add_in_power():
    _, thd = large_signal.tone_figures(*tone(1e6, 0.05, h2=0.01, h3=0.02), 1e6, 0.05)
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.01, 0.02)), abs=0.1)


# bad input
def test_wrong_frequency_finds_no_tone():
    with pytest.raises(WaveformError, match="no tone"):
        large_signal.tone_figures(*tone(4e6, 0.05), 3e6, 0.05)


def test_zero_input_amplitude_fails():
    with pytest.raises(WaveformError, match="positive"):
        large_signal.tone_figures(*tone(4e6, 0.05), 4e6, 0.0)


def test_missing_and_garbled_records_are_kept_as_failures(tmp_path):
    write(tmp_path / "large_signal_1m.txt", *tone(1e6, 0.05, h2=0.01))
    (tmp_path / "large_signal_2m.txt").write_text((CASES / "wrdata_garbled_number.txt").read_text())
    rows = large_signal.measure(tmp_path, 0.05)
    assert [row[0] for row in rows] == [1e6, 2e6, 4e6, 8e6]
    assert rows[0][3] is None and rows[0][2] == pytest.approx(-40.0, abs=0.1)
    assert "not a number" in rows[1][3]
    assert "cannot read" in rows[2][3] and "cannot read" in rows[3][3]


def test_failed_run_is_written_down_and_exits_nonzero(tmp_path):
    for f0, name in large_signal.TONES:
        write(tmp_path / name, *tone(f0, 0.05))
    output = tmp_path / "large_signal.rst"
    assert large_signal.main([str(tmp_path), str(output), "--status", "1"]) == 1
    assert "exit status 1" in output.read_text()
    assert "did not finish cleanly" in output.read_text()


def test_clean_run_records_every_tone(tmp_path):
    for f0, name in large_signal.TONES:
        write(tmp_path / name, *tone(f0, 0.05, h2=0.01))
    output = tmp_path / "large_signal.rst"
    assert large_signal.main([str(tmp_path), str(output)]) == 0
    text = output.read_text()
    for label in ("1 MHz", "2 MHz", "4 MHz", "8 MHz"):
        assert label in text
    assert "failed" not in text
