import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("plot_cutoff", ROOT / "doc" / "plot_cutoff.py")
plot_cutoff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_cutoff)


def test_cutoffs_in_code_order_and_in_mhz():
    values = plot_cutoff.cutoffs(CASES / "tune_log_ok.txt")
    assert len(values) == 16
    assert values[0] == pytest.approx(2.89, abs=1e-6)
    assert values[15] == pytest.approx(2.89 + 0.16 * 15, abs=1e-6)
    assert values == sorted(values)


def test_missing_log_fails():
    with pytest.raises(plot_cutoff.RunError, match="no such tune log"):
        plot_cutoff.cutoffs(CASES / "no_such_log.txt")


def test_garbled_value_fails():
    with pytest.raises(plot_cutoff.RunError, match="unreadable"):
        plot_cutoff.cutoffs(CASES / "tune_log_garbled.txt")


def test_short_search_fails():
    with pytest.raises(plot_cutoff.RunError, match="15 search_fc values"):
        plot_cutoff.cutoffs(CASES / "tune_log_short.txt")


def test_main_returns_nonzero_for_a_missing_run(tmp_path, capsys):
    assert plot_cutoff.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "no such tune log" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
