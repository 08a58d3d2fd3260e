import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def fitted_q(tmp_path, q_set=None, drop=None):
    """Run the RLC case through benches/q_fit.inc and return what it prints as q."""
    deck = (CASES / "q_fit_rlc.sp").read_text().replace("QFIT", str(ROOT / "benches" / "q_fit.inc"))
    if q_set is not None:
        deck = deck.replace(".param q_set=0.8", f".param q_set={q_set}")
    if drop is not None:
        deck = deck.replace(drop, "")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^q = (\S+)$", result.stdout, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("q_set", [0.6, 0.7071, 0.8])
def test_known_q_of_an_rlc_low_pass(tmp_path, q_set):
    assert fitted_q(tmp_path, q_set) == pytest.approx(q_set, rel=0.01)


def test_higher_q_reads_higher(tmp_path):
    assert fitted_q(tmp_path, 0.75) > fitted_q(tmp_path, 0.70)


def test_missing_cutoff_gives_no_q(tmp_path):
    assert fitted_q(tmp_path, drop="let fc_best = $fcv") is None
