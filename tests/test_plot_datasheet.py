import importlib.util
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.sweep import SweepError, read_sweep

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

GOOD = {
    "tune": "datasheet_magnitude_2mhz.txt",
    "psrr": "datasheet_psrr_1ghz.txt",
    "noise": "datasheet_noise_flicker.txt",
    "stopband": "datasheet_stopband_4mhz.txt",
}


def spec_tree(root, corners=plot_datasheet.CORNERS, benches=GOOD):
    for bench, case in benches.items():
        for corner in corners:
            folder = root / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, folder / plot_datasheet.FILES[bench])
    return root


# reader
def test_sweep_reads_frequency_and_value():
    frequency, value = read_sweep(CASES / "datasheet_psrr_50db.txt")
    assert frequency.size == 41
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(10e6)
    assert value[20] == pytest.approx(-50.0)


def test_sweep_empty_file_fails():
    with pytest.raises(SweepError, match="datasheet_empty.txt: empty"):
        read_sweep(CASES / "datasheet_empty.txt")


def test_sweep_garbled_number_names_line():
    with pytest.raises(SweepError, match="datasheet_psrr_garbled.txt:22: not a number"):
        read_sweep(CASES / "datasheet_psrr_garbled.txt")


def test_sweep_complex_vector_fails():
    with pytest.raises(SweepError, match="expected a header"):
        read_sweep(CASES / "datasheet_psrr_complex.txt")


def test_sweep_time_file_fails():
    with pytest.raises(SweepError, match="expected a header 'frequency"):
        read_sweep(CASES / "wrdata_short_row.txt")


# magnitude
def test_cutoff_of_a_2mhz_butterworth():
    frequency, relative_db, fc = plot_datasheet.magnitude(CASES / "datasheet_magnitude_2mhz.txt")
    assert fc == pytest.approx(2e6, rel=5e-3)
    assert relative_db[0] == 0
    assert relative_db[-1] == pytest.approx(-10 * math.log10(1 + 50**4), abs=1e-6)


def test_response_that_never_falls_fails():
    with pytest.raises(plot_datasheet.RunError, match="datasheet_magnitude_flat.txt: the response never falls"):
        plot_datasheet.magnitude(CASES / "datasheet_magnitude_flat.txt")


def test_butterworth_is_3db_down_at_4mhz():
    assert plot_datasheet.butterworth_db(np.array([4e6]))[0] == pytest.approx(-3.0103, abs=1e-4)
    assert plot_datasheet.butterworth_db(np.array([40e6]))[0] == pytest.approx(-40.0, abs=1e-3)


# supply rejection
def test_rejection_is_positive_and_read_at_the_spec_points():
    frequency, psrr_db = plot_datasheet.rejection(CASES / "datasheet_psrr_1ghz.txt")
    assert plot_datasheet.value_at(frequency, psrr_db, 100e3) == pytest.approx(50.0, abs=1e-6)
    assert plot_datasheet.value_at(frequency, psrr_db, 1e6) == pytest.approx(30.0, abs=1e-6)
    assert plot_datasheet.value_at(frequency, psrr_db, 1e9) == pytest.approx(10.0, abs=1e-6)


def test_rejection_record_that_stops_at_10mhz_fails():
    with pytest.raises(plot_datasheet.RunError, match="datasheet_psrr_50db.txt: sweep covers 1000 to 1e\\+07 Hz"):
        plot_datasheet.rejection(CASES / "datasheet_psrr_50db.txt")


def test_short_sweep_fails():
    with pytest.raises(plot_datasheet.RunError, match="datasheet_psrr_short.txt: sweep covers 1000 to 1e\\+06 Hz"):
        plot_datasheet.rejection(CASES / "datasheet_psrr_short.txt")


def test_garbled_sweep_fails():
    with pytest.raises(plot_datasheet.RunError, match="datasheet_psrr_garbled.txt:22"):
        plot_datasheet.rejection(CASES / "datasheet_psrr_garbled.txt")


# noise
def test_noise_density_in_nv():
    frequency, density_nv = plot_datasheet.noise_density(CASES / "datasheet_noise_flicker.txt")
    assert plot_datasheet.value_at(frequency, density_nv, 1e6) == pytest.approx(20.0, rel=1e-6)


def test_integrated_flicker_noise():
    frequency, density_nv = plot_datasheet.noise_density(CASES / "datasheet_noise_flicker.txt")
    expected = 20e-9 * math.sqrt(1e6 * math.log(1000)) * 1e6
    assert plot_datasheet.integrated_uv(frequency, density_nv) == pytest.approx(expected, rel=1e-6)


def test_integrated_white_noise():
    frequency = np.logspace(4, 7, 31)
    expected = 10e-9 * math.sqrt(10e6 - 10e3) * 1e6
    assert plot_datasheet.integrated_uv(frequency, np.full(31, 10.0)) == pytest.approx(expected, rel=1e-9)


# whole run
def test_stopband_of_a_4mhz_butterworth():
    frequency, relative_db, least = plot_datasheet.stopband(CASES / "datasheet_stopband_4mhz.txt")
    assert least == pytest.approx(43.88, abs=0.02)
    assert relative_db[0] == 0


def test_stopband_short_of_1ghz_fails():
    with pytest.raises(plot_datasheet.RunError, match="expected 1000 to 1e\\+09 Hz"):
        plot_datasheet.stopband(CASES / "stopband_short.txt")


def test_main_draws_every_curve(tmp_path, capsys):
    spec_dir = spec_tree(tmp_path / "spec")
    assert plot_datasheet.main([str(spec_dir), str(tmp_path / "out")]) == 0
    for png in plot_datasheet.PNGS.values():
        assert (tmp_path / "out" / png).is_file()
    printed = capsys.readouterr().out
    assert "tt fc_mhz 1.998" in printed
    assert "fs_cold psrr_100k_db 50.0 psrr_1m_db 30.0 noise_uv 52.6 stopband_db 43.9" in printed


def test_main_takes_runs_from_several_folders(tmp_path):
    first = spec_tree(tmp_path / "first", benches={"tune": GOOD["tune"], "psrr": GOOD["psrr"]})
    second = spec_tree(tmp_path / "second", benches={"noise": GOOD["noise"], "stopband": GOOD["stopband"]})
    assert plot_datasheet.main([str(first), str(second), str(tmp_path / "out")]) == 0


def test_main_refuses_a_run_found_twice(tmp_path, capsys):
    first = spec_tree(tmp_path / "first")
    second = spec_tree(tmp_path / "second", corners=["ss_hot"], benches={"noise": GOOD["noise"]})
    assert plot_datasheet.main([str(first), str(second), str(tmp_path / "out")]) == 1
    assert "noise/ss_hot/noise_vout.txt: found in more than one run" in capsys.readouterr().err


def test_main_fails_for_a_missing_corner_and_draws_nothing(tmp_path, capsys):
    spec_dir = spec_tree(tmp_path / "spec")
    (spec_dir / "noise" / "sf_cold" / "noise_vout.txt").unlink()
    assert plot_datasheet.main([str(spec_dir), str(tmp_path / "out")]) == 1
    assert f"{spec_dir}/noise/sf_cold/noise_vout.txt: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_fails_for_a_garbled_file_and_draws_nothing(tmp_path, capsys):
    spec_dir = spec_tree(tmp_path / "spec")
    shutil.copy(CASES / "datasheet_psrr_garbled.txt", spec_dir / "psrr" / "ff_cold" / "psrr_vout.txt")
    assert plot_datasheet.main([str(spec_dir), str(tmp_path / "out")]) == 1
    assert f"{spec_dir}/psrr/ff_cold/psrr_vout.txt:22: not a number" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_fails_for_an_empty_magnitude_file(tmp_path, capsys):
    spec_dir = spec_tree(tmp_path / "spec")
    shutil.copy(CASES / "datasheet_empty.txt", spec_dir / "tune" / "tt" / "tune_vout.txt")
    assert plot_datasheet.main([str(spec_dir), str(tmp_path / "out")]) == 1
    assert f"{spec_dir}/tune/tt/tune_vout.txt: empty sweep file" in capsys.readouterr().err
