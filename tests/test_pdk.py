import subprocess
import sys

import pytest

from shuntpeak import pdk, spice


def test_corner_names_and_errors():
    assert pdk.parse_corner("slow") == pdk.Corner("ss", "wcs", "wcs", 85.0)
    assert pdk.parse_corner("ff,bcs,bcs,-40").name == "ff_bcs_bcs_m40C"
    with pytest.raises(pdk.PDKError, match="unknown MOS corner"):
        pdk.parse_corner("xx,typ,typ,27")
    with pytest.raises(pdk.PDKError, match="unknown corner"):
        pdk.parse_corner("hot")
    assert len(list(pdk.all_corners())) == 5 * 3 * 3 * 3


def test_missing_pdk_is_one_clear_message(tmp_path):
    env = {"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"}
    r = subprocess.run([sys.executable, "-m", "shuntpeak", "check", "lna", "--quick"],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 2
    assert "IHP SG13G2 not found" in r.stderr and "Traceback" not in r.stderr


def test_ngspice_runs_a_kit_device(tmp_path):
    deck = f"""op of one nmos
{pdk.TT.lib_lines()}
Vd d 0 1.2
Vg g 0 0.7
X1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let id = -i(Vd)
wrdata {tmp_path}/id.txt id
.endc
.end
"""
    spice.run(deck, tmp_path, "op")
    a = spice.read_wrdata(tmp_path / "id.txt")
    assert 20e-6 < a[0, 1] < 1e-3
