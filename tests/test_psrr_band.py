import math
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.stopband import attenuation_db
from meas.sweep import SweepError

STOPBAND = ROOT / "meas" / "stopband.py"
BAND = (1e6, 1e9)


def sweep(points_per_decade=50, start=1e3, stop=1e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def highpass_db(frequency, corner, gain):
    ratio = frequency / corner
    return 20 * np.log10(gain * ratio / np.sqrt(1 + ratio**2))


def lowpass_db(frequency, corner, gain):
    return 20 * np.log10(gain / np.sqrt(1 + (frequency / corner) ** 2))


def bump(frequency, centre, level_db):
    return 10 ** (level_db / 20) / (1 + ((frequency - centre) / (0.05 * centre)) ** 2)


def write(path, frequency, gain_db, vector="vdb(vout)"):
    lines = [f" frequency         {vector}"]
    lines += [f" {f:.10e}  {g:.10e}" for f, g in zip(frequency, gain_db)]
    path.write_text("\n".join(lines) + "\n")


def run(path, *options):
    return subprocess.run([sys.executable, str(STOPBAND), str(path), "--low", "1e6", "--reference-db", "0",
                           "--name", "psrr_least", *options], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# known answers
def test_supply_through_a_highpass_is_worst_at_1ghz():
    # 0.1 of the ripple above 300 MHz: 20 + 10 log10(1 + 0.3^2) dB at 1 GHz
    frequency = sweep()
    least, where = attenuation_db(frequency, highpass_db(frequency, 300e6, 0.1), *BAND, reference_db=0)
    assert least == pytest.approx(20 + 10 * math.log10(1.09), abs=0.005)
    assert where == pytest.approx(1e9)


def test_supply_through_a_lowpass_is_worst_at_1mhz():
    # 0.1 of the ripple below 2 MHz: 20 + 10 log10(1 + 0.5^2) dB at 1 MHz
    frequency = sweep()
    least, where = attenuation_db(frequency, lowpass_db(frequency, 2e6, 0.1), *BAND, reference_db=0)
    assert least == pytest.approx(20 + 10 * math.log10(1.25), abs=0.005)
    assert where == pytest.approx(1e6)


def test_supply_gain_above_0_db_reads_negative_rejection():
    frequency = sweep()
    least, _ = attenuation_db(frequency, highpass_db(frequency, 300e6, 2.0), *BAND, reference_db=0)
    assert least == pytest.approx(-20 * math.log10(2) + 10 * math.log10(1.09), abs=0.005)


def test_rejection_ignores_the_low_frequency_gain():
    # a supply record is read against the source, never against its own first point
    frequency = sweep()
    level = lowpass_db(frequency, 2e6, 0.1)
    assert attenuation_db(frequency, level, *BAND, reference_db=0)[0] == pytest.approx(20.969, abs=0.005)
    assert attenuation_db(frequency, level, *BAND)[0] == pytest.approx(0.969, abs=0.005)


@pytest.mark.parametrize("first, second", [((2e6, -22.0), (500e6, -26.0)), ((2e6, -26.0), (500e6, -22.0))])
def test_the_larger_of_two_dips_wins_in_either_order(first, second):
    frequency = sweep(points_per_decade=100)
    floor = 10 ** (-60 / 20) + 0 * frequency
    magnitude = np.maximum.reduce([floor, bump(frequency, *first), bump(frequency, *second)])
    least, where = attenuation_db(frequency, 20 * np.log10(magnitude), *BAND, reference_db=0)
    expected = first if first[1] > second[1] else second
    assert least == pytest.approx(-expected[1], abs=0.05)
    assert where == pytest.approx(expected[0], rel=0.02)


def test_a_dip_below_1mhz_is_not_counted():
    frequency = sweep()
    magnitude = 10 ** (-40 / 20) + bump(frequency, 300e3, -10.0)
    least, _ = attenuation_db(frequency, 20 * np.log10(magnitude), *BAND, reference_db=0)
    assert least > 35


def test_record_of_the_filter_at_tt():
    result = run(CASES / "psrr_vout_tt.txt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["psrr_least_db"] == pytest.approx(5.289, abs=0.001)
    assert printed["psrr_least_mhz"] == pytest.approx(100, rel=0.01)


# records that must fail
def test_record_to_10mhz_fails():
    # the sweep the psrr bench ran before it reached 1 GHz
    result = run(CASES / "datasheet_psrr_50db.txt")
    assert result.returncode == 1
    assert "short of 1e+06 to 1e+09 Hz" in result.stderr
    assert result.stdout == ""


def test_record_starting_above_1mhz_fails():
    frequency = sweep(start=2e6)
    with pytest.raises(SweepError, match="short of"):
        attenuation_db(frequency, highpass_db(frequency, 300e6, 0.1), *BAND, reference_db=0)


@pytest.mark.parametrize("case, message", [
    ("datasheet_psrr_garbled.txt", "not a number"),
    ("datasheet_psrr_complex.txt", "expected a header"),
    ("wrdata_empty.txt", "empty"),
    ("psrr_absent.txt", "cannot read"),
])
def test_bad_records_fail(case, message):
    result = run(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_truncated_record_fails(tmp_path):
    lines = (CASES / "psrr_vout_tt.txt").read_text().splitlines()
    path = tmp_path / "psrr_vout.txt"
    path.write_text("\n".join(lines[:200]) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "short of" in result.stderr


# the bench's post command, run as signoff runs it
def post_command():
    config = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "psrr"]
    return bench["post"]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "-c", post_command()], cwd=ROOT, env=environment, capture_output=True, text=True)


def records(folder):
    frequency = sweep()
    write(folder / "psrr_vout.txt", frequency, highpass_db(frequency, 300e6, 0.1))
    write(folder / "psrr_vo.txt", frequency, lowpass_db(frequency, 2e6, 0.01), "vdb(xdut.vo)")
    write(folder / "psrr_vref.txt", frequency, highpass_db(frequency, 300e6, 0.5), "vdb(xdut.vref)")


def test_post_prints_all_three_nets(tmp_path):
    records(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["psrr_least_db"] == pytest.approx(20.374, abs=0.005)
    assert printed["psrr_least_mhz"] == pytest.approx(1000)
    assert printed["vo_psrr_least_db"] == pytest.approx(40.969, abs=0.005)
    assert printed["vo_psrr_least_mhz"] == pytest.approx(1)
    assert printed["vref_psrr_least_db"] == pytest.approx(6.021 + 0.374, abs=0.005)


@pytest.mark.parametrize("net", ["psrr_vout.txt", "psrr_vo.txt", "psrr_vref.txt"])
def test_post_fails_on_any_missing_record(tmp_path, net):
    records(tmp_path)
    (tmp_path / net).unlink()
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_record(tmp_path):
    records(tmp_path)
    shutil.copy(CASES / "datasheet_psrr_garbled.txt", tmp_path / "psrr_vo.txt")
    assert run_post(tmp_path).returncode != 0
