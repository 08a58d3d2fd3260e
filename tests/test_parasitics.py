import pytest

from conftest import CASES
from meas.parasitics import ParasiticsError, coupling, main, own_wiring, subcircuits

WHOLE = CASES / "parasitics_whole.spice"
LEAVES = CASES / "parasitics_leaves.spice"
SCHEMATIC = CASES / "parasitics_schematic.spice"


def table(nets):
    return own_wiring(WHOLE.read_text(), [LEAVES.read_text()], SCHEMATIC.read_text(), nets)


# known answers
def test_own_wiring_is_the_whole_less_both_leaves():
    whole, leaves, own = table(["vo"])["vo"]
    assert whole == pytest.approx(12.0)
    assert leaves == pytest.approx(7.0)
    assert own == pytest.approx(5.0)


def test_two_ports_on_one_net_count_once():
    # out and inn of the buffer both join vout, so their 1 fF is no load there: only out's 5 fF
    whole, leaves, own = table(["vout"])["vout"]
    assert whole == pytest.approx(33.0)
    assert leaves == pytest.approx(5.0)
    assert own == pytest.approx(28.0)


def test_coupling_adds_both_orders():
    caps = subcircuits(WHOLE.read_text())["gasket_biquad"]["caps"]
    assert coupling(caps, "vout", "vdd") * 1e15 == pytest.approx(3.0)
    assert coupling(caps, "vdd", "vout") * 1e15 == pytest.approx(3.0)
    assert coupling(caps, "vin", "vo") * 1e15 == pytest.approx(2.0)


def test_coupling_command_prints_each_pair(capsys):
    assert main(["coupling", str(WHOLE), "vin:vo", "vdd:vout"]) == 0
    out = capsys.readouterr().out
    assert "coupling_vin_vo_ff = 2.00" in out
    assert "coupling_vdd_vout_ff = 3.00" in out


# missing or garbled inputs
def test_leaf_without_extraction_fails():
    with pytest.raises(ParasiticsError, match="no extraction of miller_buffer"):
        own_wiring(WHOLE.read_text(), [LEAVES.read_text().split(".subckt miller_buffer")[0]],
                   SCHEMATIC.read_text(), ["vo"])


def test_net_with_no_wiring_fails():
    with pytest.raises(ParasiticsError, match="no wiring on itune"):
        table(["itune"])


def test_garbled_value_fails():
    with pytest.raises(ParasiticsError, match="not a number"):
        subcircuits((CASES / "parasitics_garbled.spice").read_text())


def test_unknown_net_in_a_pair_fails(capsys):
    assert main(["coupling", str(WHOLE), "vin:vx"]) == 1
    assert "no net vx" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    assert main(["coupling", str(CASES / "no_such.spice"), "vin:vo"]) == 1
    assert "parasitics:" in capsys.readouterr().err


def test_leaves_above_the_whole_fail(tmp_path, capsys):
    whole = tmp_path / "whole.spice"
    whole.write_text(WHOLE.read_text().replace("C0 vo vss 10f", "C0 vo vss 1f"))
    assert main(["loads", str(whole), str(LEAVES), "--nets", "vo", "--schematic", str(SCHEMATIC)]) == 1
    assert "more than the whole" in capsys.readouterr().err
