# -----------------------------------------------------------------------------
# test_trim_dac.py                     trim cell currents at codes 31 to 33
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
LINE = re.compile(r"^code (\d+) foldp (\S+) foldn (\S+)$", re.M)
CORNER = re.compile(r"^corner supply (\S+) temp (\S+)$", re.M)
MODELS = ("cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")

UNIT_LOW, UNIT_HIGH = 0.5e-6, 0.8e-6
OFF = 1e-9


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    start = tmp_path_factory.mktemp("spiceinit")
    shutil.copy(kit / ".spiceinit", start / ".spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start), PDK="ihp-sg13g2")
    deck = ["* trim_codes at tt, passives typical, 3.3 V, 27 C"]
    deck += [f".lib {model}" for model in MODELS]
    deck += [".param vdd=3.3", ".temp 27", f".include {CASES / 'trim_codes.sp'}", ".end", ""]
    (start / "run.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=start, env=environment,
                          capture_output=True, text=True, timeout=300)
    found = {int(code): (float(plus), float(minus)) for code, plus, minus in LINE.findall(done.stdout)}
    assert done.returncode == 0 and sorted(found) == [31, 32, 33], done.stdout[-2000:] + done.stderr[-2000:]
    corner = CORNER.findall(done.stdout)
    assert len(corner) == 1 and tuple(map(float, corner[0])) == pytest.approx((3.3, 27.0)), done.stdout[-2000:]
    assert "title * trim_codes at tt, passives typical" in done.stdout.lower(), done.stdout[-2000:]
    return found


def test_mid_code_injects_nothing(currents):
    plus, minus = currents[32]
    assert abs(plus) < OFF and abs(minus) < OFF


def test_code_above_mid_injects_one_unit_into_foldp(currents):
    plus, minus = currents[33]
    assert UNIT_LOW < plus < UNIT_HIGH and abs(minus) < OFF


def test_code_below_mid_injects_one_unit_into_foldn(currents):
    plus, minus = currents[31]
    assert UNIT_LOW < minus < UNIT_HIGH and abs(plus) < OFF


def test_units_match(currents):
    assert currents[33][0] == pytest.approx(currents[31][1], rel=0.02)
