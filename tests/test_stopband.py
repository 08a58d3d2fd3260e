import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.stopband import attenuation_db
from meas.sweep import SweepError, read_sweep


def sweep(points_per_decade=100, start=1e3, stop=1e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def lowpass_db(frequency, fc, q=1 / math.sqrt(2), gain_db=0.0):
    s = 1j * frequency / fc
    return gain_db + 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))


def write(path, frequency, gain_db):
    lines = [" frequency         vdb(vout)"]
    lines += [f" {f:.10e}  {g:.10e}" for f, g in zip(frequency, gain_db)]
    path.write_text("\n".join(lines) + "\n")


# known answers
def test_butterworth_at_4mhz_reads_43_9_db_at_50mhz():
    frequency = sweep()
    attenuation, where = attenuation_db(frequency, lowpass_db(frequency, 4.0e6))
    assert attenuation == pytest.approx(43.88, abs=0.02)
    assert where == pytest.approx(50e6, rel=0.01)


def test_worst_allowed_cutoff_and_q_read_43_0_db():
    frequency = sweep()
    attenuation, _ = attenuation_db(frequency, lowpass_db(frequency, 4.2e6, q=0.70))
    assert attenuation == pytest.approx(43.0, abs=0.05)


def test_double_cutoff_reads_12_db_less():
    frequency = sweep()
    attenuation, _ = attenuation_db(frequency, lowpass_db(frequency, 8.0e6))
    assert attenuation == pytest.approx(31.84, abs=0.02)


def test_flat_floor_at_minus_38_db_fails_the_row():
    frequency = sweep()
    attenuation, _ = attenuation_db(frequency, np.maximum(lowpass_db(frequency, 4.0e6), -38.0))
    assert attenuation == pytest.approx(38.0, abs=0.01)


def test_attenuation_is_taken_against_the_passband_gain():
    frequency = sweep()
    attenuation, _ = attenuation_db(frequency, lowpass_db(frequency, 4.0e6, gain_db=-6.0))
    assert attenuation == pytest.approx(43.88, abs=0.02)


def test_a_net_with_no_passband_signal_is_read_against_the_source():
    frequency = sweep()
    level = np.maximum(-90.0 + 0 * frequency, -30.0 - 20 * np.abs(np.log10(frequency / 120e6)))
    attenuation, where = attenuation_db(frequency, level, reference_db=0.0)
    assert attenuation == pytest.approx(30.0, abs=0.05)
    assert where == pytest.approx(120e6, rel=0.03)
    assert attenuation_db(frequency, level)[0] == pytest.approx(-60.0, abs=0.05)


def bump(frequency, centre, level_db):
    return 10 ** (level_db / 20) / (1 + ((frequency - centre) / (0.05 * centre)) ** 2)


@pytest.mark.parametrize("first, second", [((100e6, -37.6), (600e6, -42.0)), ((100e6, -42.0), (600e6, -37.6))])
def test_the_higher_of_two_bumps_wins_in_either_order(first, second):
    frequency = sweep()
    magnitude = np.maximum.reduce([10 ** (lowpass_db(frequency, 4.0e6) / 20), bump(frequency, *first),
                                   bump(frequency, *second)])
    attenuation, where = attenuation_db(frequency, 20 * np.log10(magnitude))
    expected = first if first[1] > second[1] else second
    assert attenuation == pytest.approx(-expected[1], abs=0.1)
    assert where == pytest.approx(expected[0], rel=0.02)


def test_a_bump_below_the_band_is_not_counted():
    frequency = sweep()
    magnitude = 10 ** (lowpass_db(frequency, 4.0e6) / 20) + bump(frequency, 30e6, -30.0)
    attenuation, _ = attenuation_db(frequency, 20 * np.log10(magnitude))
    assert attenuation > 40


# records that must fail
def test_record_short_of_1ghz_fails():
    frequency = sweep(stop=100e6)
    with pytest.raises(SweepError, match="short of"):
        attenuation_db(frequency, lowpass_db(frequency, 4.0e6))


def test_record_without_passband_reference_fails():
    frequency = sweep(start=1e6)
    with pytest.raises(SweepError, match="passband reference"):
        attenuation_db(frequency, lowpass_db(frequency, 4.0e6))


def test_sparse_band_fails():
    frequency = sweep(points_per_decade=5)
    with pytest.raises(SweepError, match="points from"):
        attenuation_db(frequency, lowpass_db(frequency, 4.0e6))


@pytest.mark.parametrize("case, message", [
    ("stopband_garbled.txt", "not a number"),
    ("stopband_short.txt", "short of"),
    ("wrdata_empty.txt", "empty"),
])
def test_bad_records_fail_from_the_command_line(case, message):
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "stopband.py"), str(CASES / case)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert "attenuation_db" not in result.stdout


def test_missing_file_fails():
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "stopband.py"), str(CASES / "stopband_absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_command_prints_both_figures(tmp_path):
    frequency = sweep()
    path = tmp_path / "vout.txt"
    write(path, frequency, lowpass_db(frequency, 4.0e6))
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "stopband.py"), str(path), "--name", "vo"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["vo_db"]) == pytest.approx(43.88, abs=0.02)
    assert float(lines["vo_mhz"]) == pytest.approx(50, rel=0.01)
    assert read_sweep(path)[0].size == frequency.size
