import subprocess
import sys

import pytest

from shuntpeak import pdk, spice


def test_corner_names_and_errors():
    assert pdk.parse_corner("ss/wcs/wcs/85") == pdk.Corner("ss", "wcs", "wcs", 85.0)
    assert pdk.parse_corner("ff/bcs/bcs/-40").name == "ff_bcs_bcs_m40C"
    c = pdk.parse_corner("tt/typ/typ/27/1.14")
    assert c.vdd == 1.14 and c.name == "tt_typ_typ_27C_1p14V" and c.spec == "tt/typ/typ/27/1.14"
    assert pdk.parse_corner(c.spec) == c
    with pytest.raises(pdk.PDKError, match="unknown MOS corner"):
        pdk.parse_corner("xx/typ/typ/27")
    with pytest.raises(pdk.PDKError, match="unknown corner"):
        pdk.parse_corner("hot")
    with pytest.raises(pdk.PDKError, match="supply"):
        pdk.parse_corner("tt/typ/typ/27/3.3")
    assert len(list(pdk.all_corners())) == 5 * 3 * 3 * 3


def test_corner_sets():
    ext = [pdk.Corner("ff", "wcs", "bcs", 85.0), pdk.Corner("ss", "bcs", "bcs", 85.0)]
    assert pdk.corner_set("tt") == [pdk.TT]
    assert len(pdk.corner_set("pvt")) == 135
    assert pdk.corner_set("tt,extremes", ext) == [pdk.TT] + ext
    got = pdk.corner_set("vdd", ext)
    assert len(got) == 6 and {c.vdd for c in got} == {1.14, 1.26}
    assert pdk.corner_set("tt,tt/typ/typ/27") == [pdk.TT]          # no duplicates
    with pytest.raises(pdk.PDKError, match="no worst corners"):
        pdk.corner_set("extremes", [])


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
