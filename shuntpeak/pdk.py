"""PDK access: locate IHP SG13G2, set the tool environment, name the corners.

Everything that touches $PDK_ROOT goes through this module, so a missing kit or
an unknown corner is one clear error message.
"""
from __future__ import annotations

import itertools
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

PDK_NAME = "ihp-sg13g2"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")
CAP_CORNERS = ("typ", "bcs", "wcs")
TEMPS = (-40.0, 27.0, 85.0)


class PDKError(RuntimeError):
    """Raised for a missing kit or an unknown corner; the CLI prints it plainly."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / PDK_NAME
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise PDKError(
            f"IHP SG13G2 not found: expected {kit}/libs.tech/ngspice/models/cornerMOSlv.lib "
            "(set PDK_ROOT to the folder that holds ihp-sg13g2)")
    return root


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def models_dir() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def klayout_tech_dir() -> Path:
    return kit_dir() / "libs.tech" / "klayout"


def tool_env() -> dict:
    """Environment for ngspice/KLayout/Magic runs: PDK must name ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    return env


def lay_spiceinit(run_dir: Path) -> Path:
    """Copy the kit's .spiceinit beside a deck (ngspice reads it from the cwd)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    dst = run_dir / ".spiceinit"
    shutil.copyfile(src, dst)
    return dst


@dataclass(frozen=True)
class Corner:
    mos: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0
    mismatch: bool = False

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise PDKError(f"unknown MOS corner {self.mos!r}; known: {', '.join(MOS_CORNERS)}")
        if self.res not in RES_CORNERS:
            raise PDKError(f"unknown RES corner {self.res!r}; known: {', '.join(RES_CORNERS)}")
        if self.cap not in CAP_CORNERS:
            raise PDKError(f"unknown CAP corner {self.cap!r}; known: {', '.join(CAP_CORNERS)}")
        if not -55.0 <= self.temp <= 150.0:
            raise PDKError(f"temperature {self.temp} °C outside the models' range")

    @property
    def name(self) -> str:
        t = f"{self.temp:g}".replace("-", "m")
        mm = "_mm" if self.mismatch else ""
        return f"{self.mos}{mm}_{self.res}_{self.cap}_{t}C"

    def lib_lines(self) -> str:
        """The .lib lines that load this corner's model sections."""
        m = models_dir()
        mos = f"mos_{self.mos}" + ("_mismatch" if self.mismatch else "")
        return "\n".join([
            f".lib '{m}/cornerMOSlv.lib' {mos}",
            f".lib '{m}/cornerRES.lib' res_{self.res}",
            f".lib '{m}/cornerCAP.lib' cap_{self.cap}",
            f".temp {self.temp:g}",
        ])


TT = Corner()
# The two extreme corners: slow devices, high resistance, large caps, hot; and the reverse, cold.
SLOW_HOT = Corner("ss", "wcs", "wcs", 85.0)
FAST_COLD = Corner("ff", "bcs", "bcs", -40.0)

NAMED = {"tt": TT, "slow": SLOW_HOT, "fast": FAST_COLD,
         "sf": Corner("sf", "typ", "typ", 27.0), "fs": Corner("fs", "typ", "typ", 27.0)}


def parse_corner(text: str) -> Corner:
    """'tt', 'slow', 'fast', or 'mos,res,cap,temp' such as 'ss,wcs,wcs,85'."""
    text = text.strip()
    if text in NAMED:
        return NAMED[text]
    parts = text.split(",")
    if len(parts) != 4:
        raise PDKError(f"unknown corner {text!r}: use one of {', '.join(NAMED)} "
                       "or 'mos,res,cap,temp' e.g. 'ss,wcs,wcs,85'")
    try:
        temp = float(parts[3])
    except ValueError:
        raise PDKError(f"corner {text!r}: temperature {parts[3]!r} is not a number") from None
    return Corner(parts[0], parts[1], parts[2], temp)


def all_corners():
    """The full set: 5 MOS × 3 RES × 3 CAP × 3 temperatures (135 corners)."""
    for m, r, c, t in itertools.product(MOS_CORNERS, RES_CORNERS, CAP_CORNERS, TEMPS):
        yield Corner(m, r, c, t)
