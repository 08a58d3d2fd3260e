import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

BIQUAD = ROOT / "signoff" / "biquad.toml"


def test_rows_are_named_sourced_and_pending_reasons_kept():
    text = results.table([(BIQUAD, CASES / "results_table_ok.md")], CASES / "results_pending.txt")
    lines = text.splitlines()
    assert lines[2] == ("| model_agreement: Model cutoff against the transistors, worst of codes 0, 8 and 15 "
                        "| at most 3 % | 2.246 % | fs_cold | model against extracted | met |")
    assert lines[3].startswith("| pair_vgs: ")
    assert ("| extracted tune_dac, schematic ota_ls, tail_diode | missed; pending: 0.506 V at fs_cold "
            "against 0.40 V |") in lines[3]


def test_missing_table_fails():
    with pytest.raises(results.ResultsError, match="no such table"):
        results.table([(BIQUAD, CASES / "no_such_table.md")], CASES / "results_pending.txt")


def test_garbled_table_fails():
    with pytest.raises(results.ResultsError, match="cells"):
        results.table([(BIQUAD, CASES / "results_table_garbled.md")], CASES / "results_pending.txt")


def test_row_of_no_configuration_fails():
    with pytest.raises(results.ResultsError, match="in no"):
        results.table([(BIQUAD, CASES / "results_table_unknown.md")], CASES / "results_pending.txt")


def test_section_is_replaced_and_its_markers_are_needed(tmp_path):
    target = tmp_path / "doc.md"
    target.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    results.replace_section(target, "new")
    assert target.read_text() == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
    bare = tmp_path / "bare.md"
    bare.write_text("no section\n")
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_section(bare, "new")


def test_missed_stretch_row_takes_its_reason_from_an_own_key():
    lines = results.table([(BIQUAD, CASES / "results_table_stretch.md")], CASES / "results_pending.txt").splitlines()
    assert lines[2].startswith("| output_offset: ")
    assert lines[2].endswith("| extracted | missed (stretch); pending: output_offset 13.1 mV at 3 sigma over "
                             "ten samples at tt |")


def test_missed_row_with_no_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("stretch_rows       output_offset 13.1 mV\n")
    with pytest.raises(results.ResultsError, match="ota_gain is missed"):
        results.table([(BIQUAD, CASES / "results_table_stretch.md")], pending)


def test_benches_name_what_they_simulate():
    sources = results.bench_sources(BIQUAD)
    assert sources["tune"] == "extracted"
    assert sources["stopband"] == "extracted"
    assert sources["ota"] == "extracted tune_dac, schematic ota_ls, tail_diode"


def test_a_block_without_layout_is_named_as_schematic(tmp_path):
    config = tmp_path / "partial.toml"
    config.write_text('''[library]
cells = ["biquad_core", "tune_dac", "miller_buffer", "ref_buffer"]

[[cell]]
name = "biquad_core"
layout = "build/layout/biquad_core.gds"

[[bench]]
name = "tune"
deck = "benches/tune.sp"
''')
    assert results.bench_sources(config)["tune"] == "extracted biquad_core, schematic miller_buffer, ref_buffer, tune_dac"


def test_cells_named_only_in_cell_entries_count():
    assert results.bench_sources(ROOT / "signoff" / "core.toml")["core"] == "extracted"


def test_a_drawn_top_level_is_the_whole_extraction(tmp_path):
    assert results.bench_sources(ROOT / "signoff" / "top.toml")["top"] == "whole extraction"
    config = tmp_path / "leaves.toml"
    config.write_text('''[[cell]]
name = "gasket_biquad"
layout = ""

[[cell]]
name = "biquad_core"
layout = "build/layout/biquad_core.gds"

[[bench]]
name = "top"
deck = "benches/top.sp"
''')
    assert results.bench_sources(config)["top"] == "extracted biquad_core, schematic gasket_biquad"
