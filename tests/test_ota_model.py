import math
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "meas"))
import model_fit as fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "ota_ls.osdi"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The model with round parameters in ngspice; make model builds the OSDI first."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make model")
    folder = tmp_path_factory.mktemp("ota_model")
    shutil.copy(CASES / "model_ota_known.sp", folder / "deck.sp")
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {OSDI}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Error" not in done.stdout + done.stderr
    return folder


def test_gm_at_the_reference_tail_and_its_sign(run):
    # current out of the OTA into the held output is i(vout), positive for inp above inn
    _, gm = fit.complex_point(run / "ota_gm_low")
    assert gm.real == pytest.approx(100e-6, rel=1e-3)


def test_gm_follows_the_tail_current(run):
    # 0.534657 V is ln 2 times the slope above the reference, so the tail and gm double
    _, gm = fit.complex_point(run / "ota_gm_double")
    assert gm.real == pytest.approx(200e-6, rel=1e-3)


def test_phase_is_45_degrees_at_the_pole(run):
    _, gm = fit.complex_point(run / "ota_gm_pole")
    assert math.degrees(math.atan2(gm.imag, gm.real)) == pytest.approx(-45.0, abs=0.2)
    assert abs(gm) == pytest.approx(100e-6 / math.sqrt(2), rel=1e-2)


def test_cubic_term_follows_vlin(run):
    vinp, current = fit.scale_and_value(run / "ota_dc", 20)
    _, a1, _, a3 = fit.cubic_coefficients(vinp - 0.6, current, 0.02)
    assert a1 == pytest.approx(100e-6, rel=1e-3)
    assert a3 == pytest.approx(-100e-6 / (3 * 0.05 ** 2), rel=2e-2)
