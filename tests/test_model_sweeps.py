import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas import model_sweeps as sweeps
from meas.waveform import WaveformError

spec = importlib.util.spec_from_file_location("model_sweeps_bench", ROOT / "benches" / "model_sweeps.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LINEAR = {code: 2.8e6 + 0.19e6 * code for code in sweeps.CODES}


def tone(f0, amplitude, h2=0.0, h3=0.0, h6=0.0, periods=8, points=40001):
    time = np.linspace(10e-6, 10e-6 + periods / f0, points)
    w = 2 * math.pi * f0
    value = 0.6 + amplitude * (np.sin(w * time) + h2 * np.sin(2 * w * time) + h3 * np.sin(3 * w * time)
                               + h6 * np.sin(6 * w * time))
    return time, value


def tran_arguments(deck):
    match = re.search(r"^tran\s+(.+?)\s*$", (ROOT / "benches" / deck).read_text(), re.M)
    return match.group(1).split()


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


# tone figures
def test_half_of_the_input_reads_minus_six_db():
    gain, thd = sweeps.tone_point(*tone(1e6, 0.025, h2=0.01), 1e6, 100, 5)
    assert gain == pytest.approx(-6.02, abs=0.02)
    assert thd == pytest.approx(-40.0, abs=0.1)


def test_twice_the_input_reads_plus_six_db():
    gain, _ = sweeps.tone_point(*tone(100e3, 0.2, h3=0.001), 100e3, 200, 10)
    assert gain == pytest.approx(6.02, abs=0.02)


def test_input_is_taken_peak_to_peak():
    gain, _ = sweeps.tone_point(*tone(100e3, 0.05, h2=0.001), 100e3, 100, 10)
    assert gain == pytest.approx(0.0, abs=0.02)


def test_sixth_harmonic_counts_only_with_ten():
    _, thd10 = sweeps.tone_point(*tone(100e3, 0.05, h2=0.001, h6=0.01), 100e3, 100, sweeps.THD_HARMONICS)
    _, thd5 = sweeps.tone_point(*tone(100e3, 0.05, h2=0.001, h6=0.01), 100e3, 100, sweeps.TONE_HARMONICS)
    assert thd10 == pytest.approx(20 * math.log10(math.hypot(0.001, 0.01)), abs=0.1)
    assert thd5 == pytest.approx(-60.0, abs=0.1)


def test_wrong_tone_fails():
    with pytest.raises(WaveformError, match="no tone"):
        sweeps.tone_point(*tone(1e6, 0.05), 1.5e6, 100, 5)


# transient settings
def test_100k_runs_as_the_thd_bench():
    assert sweeps.transient(100e3).split() == tran_arguments("thd.sp")


def test_high_tones_run_as_the_large_signal_bench():
    for freq in (1e6, 4e6, 10e6):
        assert sweeps.transient(freq).split() == tran_arguments("large_signal.sp")


@pytest.mark.parametrize("freq", sweeps.TONES_HZ)
def test_every_record_holds_four_whole_periods(freq):
    step, stop, start, largest = (seconds(text) for text in sweeps.transient(freq).split())
    assert start >= 9.999e-6
    assert (stop - start) * freq >= 4 - 1e-9
    assert largest * freq * 10 * 20 <= 1.0


def test_no_tone_fails():
    with pytest.raises(sweeps.SweepError, match="positive"):
        sweeps.transient(0)


# best code
def test_best_code_is_nearest_4mhz():
    assert sweeps.best_code(LINEAR) == 6


def test_best_code_in_both_orders():
    falling = {code: LINEAR[15 - code] for code in sweeps.CODES}
    assert sweeps.best_code(falling) == 9


def test_nearer_below_and_nearer_above():
    below = {**LINEAR, 5: 3.95e6, 6: 4.1e6}
    above = {**LINEAR, 5: 3.85e6, 6: 4.05e6}
    assert sweeps.best_code(below) == 5
    assert sweeps.best_code(above) == 6


def test_tie_goes_to_the_lower_code():
    tie = {**LINEAR, 5: 3.9e6, 6: 4.1e6}
    assert sweeps.best_code(tie) == 5


def test_best_code_needs_every_code():
    short = {code: LINEAR[code] for code in range(15)}
    with pytest.raises(sweeps.SweepError, match="code 15"):
        sweeps.best_code(short)


@pytest.mark.parametrize("bad", [None, 0.0, -4e6, math.nan])
def test_best_code_refuses_a_failed_cutoff(bad):
    with pytest.raises(sweeps.SweepError, match="code 3"):
        sweeps.best_code({**LINEAR, 3: bad})


# cutoff agreement
def test_worst_error_in_both_orders():
    model = {**LINEAR, 2: LINEAR[2] * 1.02, 9: LINEAR[9] * 0.97}
    assert sweeps.worst_error_pct(model, LINEAR) == pytest.approx((3.0, 9))
    model = {**LINEAR, 2: LINEAR[2] * 0.97, 9: LINEAR[9] * 1.02}
    assert sweeps.worst_error_pct(model, LINEAR) == pytest.approx((3.0, 2))


def test_worst_error_skips_failed_codes():
    model = {**LINEAR, 4: LINEAR[4] * 1.01}
    transistor = {**LINEAR, 7: None}
    assert sweeps.worst_error_pct(model, transistor) == pytest.approx((1.0, 4))


# records of one corner
def point_rows(sweep, code_model=6, code_transistor=6, fail=None):
    _, planned, _ = sweeps.SWEEPS[sweep]
    rows = []
    for index, (name, vpp, freq) in enumerate(planned):
        code = code_transistor if sweep in sweeps.CHECKS or name == "transistor" else code_model
        if index == fail:
            rows.append((name, code, vpp, freq, None, None, "tran_x.sp: simulation failed (Timestep too small)"))
        else:
            rows.append((name, code, vpp, freq, -0.01 * index, -80.0 + 2 * index, None))
    return rows


def write_corner(folder, model=None, transistor=None, fail=None):
    folder.mkdir(parents=True)
    model = model or LINEAR
    transistor = transistor or LINEAR
    sweeps.write_cutoffs(folder / sweeps.CUTOFF_FILE,
                         [("model", code, model[code], None) for code in sweeps.CODES]
                         + [("transistor", code, transistor[code], None) for code in sweeps.CODES])
    for sweep, (file, _, _) in sweeps.SWEEPS.items():
        sweeps.write_points(folder / file, point_rows(sweep, sweeps.best_code(model), sweeps.best_code(transistor),
                                                      fail if sweep == "amplitude" else None))


def test_corner_reads_back(tmp_path):
    model = {code: value * 0.995 for code, value in LINEAR.items()}
    write_corner(tmp_path / "tt", model=model)
    records = sweeps.read_corner(tmp_path / "tt")
    assert records["best"] == {"model": 6, "transistor": 6}
    assert records["cutoffs"]["model"][15] == pytest.approx(model[15])
    assert records["cutoffs"]["transistor"][0] == pytest.approx(2.8e6)
    code, gain, thd, error = records["amplitude"][("model", 400, 100e3)]
    assert (code, error) == (6, None)
    assert gain == pytest.approx(-0.06) and thd == pytest.approx(-68.0)
    assert records["tones"][("model", 100, 10e6)][2] == pytest.approx(-64.0)
    assert records["check"][("transistor", 200, 100e3)][2] == pytest.approx(-76.0)


def test_codes_differ_between_the_searches(tmp_path):
    model = {**LINEAR, 6: 4.2e6, 7: 4.01e6}
    write_corner(tmp_path / "tt", model=model)
    records = sweeps.read_corner(tmp_path / "tt")
    assert records["best"] == {"model": 7, "transistor": 6}
    assert records["check"][("model", 100, 100e3)][0] == 6
    assert records["tone_check"][("model", 100, 2e6)][0] == 6
    assert records["tones"][("model", 100, 2e6)][0] == 7


def test_failed_point_is_kept(tmp_path):
    write_corner(tmp_path / "tt", fail=6)
    records = sweeps.read_corner(tmp_path / "tt")
    assert records["amplitude"][("model", 400, 100e3)] == (6, None, None,
                                                          "tran_x.sp: simulation failed (Timestep too small)")
    assert sweeps.failures(records) == [
        "amplitude sweep, model filter at 400 mVpp and 0.1 MHz: tran_x.sp: simulation failed (Timestep too small)"]


def test_sweep_at_the_wrong_code_fails(tmp_path):
    write_corner(tmp_path / "tt")
    sweeps.write_points(tmp_path / "tt" / "tones.csv", point_rows("tones", code_model=7))
    with pytest.raises(sweeps.SweepError, match="search picks 6"):
        sweeps.read_corner(tmp_path / "tt")


def test_missing_point_fails(tmp_path):
    write_corner(tmp_path / "tt")
    sweeps.write_points(tmp_path / "tt" / "tones.csv", point_rows("tones")[:-1])
    with pytest.raises(sweeps.SweepError, match="no row for model at 100 mVpp, 1e\\+07 Hz"):
        sweeps.read_corner(tmp_path / "tt")


def test_unplanned_and_repeated_points_fail(tmp_path):
    path = tmp_path / "tones.csv"
    _, planned, _ = sweeps.SWEEPS["tones"]
    sweeps.write_points(path, point_rows("tones") + [("model", 6, 100, 3e6, -1.0, -30.0, None)])
    with pytest.raises(sweeps.SweepError, match="not a planned point"):
        sweeps.read_points(path, planned)
    sweeps.write_points(path, point_rows("tones") + point_rows("tones")[:1])
    with pytest.raises(sweeps.SweepError, match="repeated"):
        sweeps.read_points(path, planned)


def test_figures_beside_an_error_fail(tmp_path):
    path = tmp_path / "tones.csv"
    _, planned, _ = sweeps.SWEEPS["tones"]
    sweeps.write_points(path, [row[:6] + ("failed",) for row in point_rows("tones")])
    with pytest.raises(sweeps.SweepError, match="figures and an error"):
        sweeps.read_points(path, planned)


@pytest.mark.parametrize("name, message", [
    ("sweeps_points_header.csv", "expected the header"),
    ("sweeps_points_short_row.csv", "5 fields, expected 7"),
    ("no_such_sweeps.csv", "cannot read"),
])
def test_garbled_points_fail(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_points(CASES / name, sweeps.SWEEPS["tones"][1])


def test_garbled_cutoff_fails():
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.read_cutoffs(CASES / "sweeps_cutoffs_garbled.csv")


def test_missing_and_repeated_codes_fail(tmp_path):
    path = tmp_path / "cutoffs.csv"
    rows = [(name, code, LINEAR[code], None) for name in sweeps.FILTERS for code in sweeps.CODES]
    sweeps.write_cutoffs(path, rows[:-1])
    with pytest.raises(sweeps.SweepError, match="15 codes of the transistor filter"):
        sweeps.read_cutoffs(path)
    sweeps.write_cutoffs(path, rows + rows[:1])
    with pytest.raises(sweeps.SweepError, match="repeated"):
        sweeps.read_cutoffs(path)


def test_failed_cutoff_reads_as_none(tmp_path):
    path = tmp_path / "cutoffs.csv"
    rows = [(name, code, LINEAR[code], None) for name in sweeps.FILTERS for code in sweeps.CODES]
    rows[3] = ("model", 3, None, "vo rests at 0.300 V, not near 0.6 V")
    sweeps.write_cutoffs(path, rows)
    values, errors = sweeps.read_cutoffs(path)
    assert values["model"][3] is None and values["transistor"][3] == pytest.approx(LINEAR[3])
    assert errors == {("model", 3): "vo rests at 0.300 V, not near 0.6 V"}


def test_tone_check_spread_of_gain_in_both_orders(tmp_path):
    for corner, offset in (("tt", 0.25), ("ss_hot", -4.5)):
        folder = run_folder(tmp_path, corner)
        write_corner(folder)
        rows = [row[:4] + (0.5 + (offset if row[0] == "model" and row[3] == 2e6 else 0.0),) + row[5:]
                for row in point_rows("tone_check")]
        sweeps.write_points(folder / "tone_check.csv", rows)
    corners = sweeps.collect(tmp_path)
    assert sweeps.check_spread(corners, "tone_check", 1) == pytest.approx((-4.5, 0.25))


@pytest.mark.parametrize("value, form, text", [
    (-0.001, ".2f", "0.00"), (0.004, "+.1f", "0.0"), (-0.01, ".2f", "-0.01"), (None, ".2f", "failed"),
    (-66.44, ".1f", "-66.4"), (1.9, "+.1f", "+1.9"),
])
def test_figure_text(value, form, text):
    assert sweeps.figure_text(value, form) == text


def test_cutoff_failures_are_grouped_by_filter_and_error():
    errors = {("model", code): "no model filter to run" for code in sweeps.CODES}
    errors[("transistor", 3)] = "vo rests at 0.300 V, not near 0.6 V"
    errors[("transistor", 9)] = "vo rests at 0.300 V, not near 0.6 V"
    errors[("transistor", 4)] = "cutoff: the response never falls 3 dB"
    assert sweeps.cutoff_failures(errors) == [
        "cutoff of the model filter at every code: no model filter to run",
        "cutoff of the transistor filter at code 3, 9: vo rests at 0.300 V, not near 0.6 V",
        "cutoff of the transistor filter at code 4: cutoff: the response never falls 3 dB",
    ]


# exit status
def test_status_reads(tmp_path):
    (tmp_path / "tt.status").write_text("0\n")
    (tmp_path / "ss_hot.status").write_text("1\n")
    assert sweeps.read_status(tmp_path / "tt.status") == (0, None)
    assert sweeps.read_status(tmp_path / "ss_hot.status") == (1, None)


def test_missing_and_garbled_status(tmp_path):
    assert sweeps.read_status(tmp_path / "tt.status") == (None, "no exit status recorded")
    status, reason = sweeps.read_status(CASES / "sweeps_status_garbled.txt")
    assert status is None and "unreadable" in reason


# the five corners
def run_folder(root, corner):
    return root / corner / "spec" / "model_sweeps" / corner


def test_every_corner_is_listed_with_its_reason(tmp_path):
    write_corner(run_folder(tmp_path, "tt"))
    (tmp_path / "tt.status").write_text("0\n")
    write_corner(run_folder(tmp_path, "ss_hot"), fail=6)
    (tmp_path / "ss_hot.status").write_text("1\n")
    (tmp_path / "ss_hot.txt").write_text("model_sweeps: 1 failures\n")
    (tmp_path / "ff_cold.status").write_text("1\n")
    (tmp_path / "ff_cold.txt").write_text("model_sweeps: model fit: ota_char.sp: simulation failed\n")
    write_corner(run_folder(tmp_path, "sf_cold"))
    (run_folder(tmp_path, "sf_cold") / "cutoffs.csv").write_text(
        (CASES / "sweeps_cutoffs_garbled.csv").read_text())
    (tmp_path / "sf_cold.status").write_text("0\n")
    write_corner(run_folder(tmp_path, "fs_cold"))

    corners = sweeps.collect(tmp_path)
    assert list(corners) == sweeps.CORNERS
    assert corners["tt"]["reason"] is None
    assert corners["ss_hot"]["reason"] == "1 failures"
    assert "no such run folder" in corners["ff_cold"]["reason"]
    assert "not a number" in corners["sf_cold"]["reason"]
    assert corners["fs_cold"]["reason"] == "no exit status recorded"

    assert sweeps.main([str(tmp_path), str(tmp_path / "doc"), "--command", "make model-sweeps"]) == 1
    text = (tmp_path / "doc" / "model_sweeps.rst").read_text()
    for corner in sweeps.CORNERS[1:]:
        assert f"{corner}: " in text.split("Failures")[1]
    assert "ota_char.sp: simulation failed" in text
    assert "Timestep too small" in text
    assert "``make model-sweeps``" in text
    assert (tmp_path / "doc" / "thd_vs_amplitude.png").stat().st_size > 1000
    assert (tmp_path / "doc" / "cutoff_model_vs_code.png").stat().st_size > 1000


def test_clean_run_records_every_corner(tmp_path):
    for corner in sweeps.CORNERS:
        write_corner(run_folder(tmp_path, corner))
        (tmp_path / f"{corner}.status").write_text("0\n")
    assert sweeps.main([str(tmp_path), str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "model_sweeps.rst").read_text()
    assert "failed" not in text and "Failures" not in text
    assert "     - -68.0" in text
    assert "     - 3.940 / 3.940" in text


def test_nonzero_status_fails_the_corner_even_when_its_records_are_whole(tmp_path):
    for corner in sweeps.CORNERS:
        write_corner(run_folder(tmp_path, corner))
        (tmp_path / f"{corner}.status").write_text("0\n")
    (tmp_path / "fs_cold.status").write_text("2\n")
    corners = sweeps.collect(tmp_path)
    assert corners["fs_cold"]["reason"] == "exit status 2"
    assert all(corners[corner]["reason"] is None for corner in sweeps.CORNERS[:-1])


# the bench
class FakeFilter:
    def __init__(self, record=None, problem=None):
        self.record, self.problem, self.asked = record, problem, []

    def tone(self, code, vpp_mv, freq):
        self.asked.append((code, vpp_mv, freq))
        if self.problem:
            raise self.problem
        return self.record


def test_bench_point_measures_against_the_input():
    fake = FakeFilter(tone(1e6, 0.025, h2=0.01))
    row = bench.run_point({"model": fake}, 6, "model", 100, 1e6, 5)
    assert fake.asked == [(6, 100, 1e6)]
    assert row[:4] == ("model", 6, 100, 1e6) and row[6] is None
    assert row[4] == pytest.approx(-6.02, abs=0.02)
    assert row[5] == pytest.approx(-40.0, abs=0.1)


def test_bench_point_keeps_a_failed_run():
    fake = FakeFilter(problem=bench.model.BenchError("tran.sp: simulation failed (Timestep too small)"))
    row = bench.run_point({"model": fake}, 6, "model", 400, 100e3, 10)
    assert row == ("model", 6, 400, 100e3, None, None, "tran.sp: simulation failed (Timestep too small)")


def test_bench_point_without_filter_or_code():
    broken = bench.Unavailable("model fit failed: ota_char.sp: simulation failed")
    assert bench.run_point({"model": broken}, 6, "model", 100, 100e3, 10)[6] == broken.reason
    assert bench.run_point({"model": FakeFilter()}, None, "model", 100, 100e3, 10)[6] == "no best code"
    with pytest.raises(sweeps.SweepError, match="model fit failed"):
        broken.cutoffs()


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_prints_figures_alone_with_equals_signs(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "x.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda *args: (
        {"best_code_model": (6, "d"), "thd_100mvpp_model_db": (-66.2165, ".3f")},
        ["check sweep, model: Error: unknown parameter vpp=0.1"]))
    assert bench.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["best_code_model = 6", "thd_100mvpp_model_db = -66.216"]
    assert "=" not in printed.err and "vpp is 0.1" in printed.err


def test_spread_of_the_comparison_in_both_orders(tmp_path):
    for corner, offset in (("tt", 1.5), ("ss_hot", -2.0)):
        folder = run_folder(tmp_path, corner)
        write_corner(folder)
        rows = point_rows("check")
        rows = [row[:5] + (-66.0 + (offset if row[0] == "model" else 0.0),) + row[6:] for row in rows]
        sweeps.write_points(folder / "thd_check.csv", rows)
    assert sweeps.check_spread(sweeps.collect(tmp_path)) == pytest.approx((-2.0, 1.5))
