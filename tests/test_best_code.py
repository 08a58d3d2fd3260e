import math
import re
import subprocess

import pytest

from conftest import CASES, ROOT

# The search reads the crossing at g0 - 3 dB, which lies at 0.9976 of a first-order pole.
CROSSING = math.sqrt(10 ** 0.3 - 1)


def search(tmp_path, fbase="3Meg"):
    """Run the RC case through benches/best_code.inc; return the exit status and what ngspice printed."""
    deck = (CASES / "best_code_rc.sp").read_text().replace("SEARCH", str(ROOT / "benches" / "best_code.inc"))
    deck = deck.replace(".param fbase=3Meg", f".param fbase={fbase}")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)$", output, re.M)
    assert found, f"{name} not printed"
    return float(found[-1])


def expected_cutoff(code, fbase=3e6):
    return fbase * 1.05 ** code * CROSSING


# known answers
def test_cutoff_of_every_code(tmp_path):
    status, output = search(tmp_path)
    assert status == 0
    for code in range(16):
        assert figure(output, f"fcs {code}") == pytest.approx(expected_cutoff(code), rel=1e-3)


def test_sixteen_search_lines_in_code_order(tmp_path):
    status, output = search(tmp_path)
    printed = [float(value) for value in re.findall(r"^search_fc\s*=\s*(\S+)$", output, re.M)]
    assert len(printed) == 16
    assert printed == pytest.approx([expected_cutoff(code) for code in range(16)], rel=1e-3)


def test_code_nearest_4mhz_and_largest_step(tmp_path):
    status, output = search(tmp_path)
    assert figure(output, "best") == 6
    assert figure(output, "fc_best") == pytest.approx(expected_cutoff(6), rel=1e-3)
    assert figure(output, "step_pct") == pytest.approx(5.0, abs=0.05)


def test_circuit_is_left_at_the_best_code(tmp_path):
    status, output = search(tmp_path)
    assert figure(output, "left_fc") == pytest.approx(figure(output, "fc_best"), rel=1e-3)


def test_half_the_cutoffs_move_the_choice(tmp_path):
    status, output = search(tmp_path, fbase="1.5Meg")
    assert status == 0
    assert figure(output, "best") == 15
    assert figure(output, "fc_best") == pytest.approx(expected_cutoff(15, 1.5e6), rel=1e-3)


# a crossing the sweep cannot reach
def test_crossing_beyond_the_sweep_fails(tmp_path):
    status, output = search(tmp_path, fbase="6Meg")
    assert status != 0
    assert re.search(r"^Error: code 15 has no -3 dB crossing", output, re.M)
    assert "best code" not in output
