"""PDK access: locate IHP SG13G2, set the tool environment, name the corners.

Everything that touches $PDK_ROOT goes through this module, so a missing kit or
an unknown corner is one clear error message.
"""
from __future__ import annotations

import itertools
import os
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

from .errors import UsageError

PDK_NAME = "ihp-sg13g2"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")
CAP_CORNERS = ("typ", "bcs", "wcs")
TEMPS = (-40.0, 27.0, 85.0)


class PDKError(UsageError):
    """Raised for a missing kit or an unknown corner; the CLI prints it plainly (exit 2)."""


def pdk_root() -> Path:
    kit = os.environ.get("SHUNTPEAK_PDK", PDK_NAME)
    if kit != PDK_NAME:
        raise PDKError(f"kit {kit!r} is not supported: shuntpeak is drawn and verified on "
                       f"{PDK_NAME} only (unset SHUNTPEAK_PDK or set it to {PDK_NAME})")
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
    """Environment for ngspice/KLayout/Magic runs: PDK must name ihp-sg13g2; one OpenMP
    thread per tool process (runs are parallel processes; see spice.ONE_THREAD)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


def lay_spiceinit(run_dir: Path) -> Path:
    """Copy the kit's .spiceinit beside a deck (ngspice reads it from the cwd)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    dst = run_dir / ".spiceinit"
    shutil.copyfile(src, dst)
    return dst


def klayout_python() -> str:
    """The Python with the klayout module that runs the kit's run_drc.py / run_lvs.py."""
    return os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


# klayout-pex, the second extraction engine, in its own venv (`make kpex`)
KPEX = Path(__file__).resolve().parents[1] / ".venv-kpex" / "bin" / "kpex"
# the executables the flow runs, each with what it is for
TOOLS = (("ngspice", "the simulator"), ("magic", "Magic, the extractor"), ("klayout", "KLayout"),
         ("pdftotext", "reads the kit's process specification; Debian package poppler-utils"))


def missing_tools() -> list[str]:
    """One line for each tool or kit file the flow needs that is not on this machine (empty
    when everything is there): the simulator, the extractors, the kit's KLayout decks, the
    second extraction engine (`make kpex`) and pdftotext (the kit's process specification)."""
    out = []
    for exe, what in TOOLS:
        if not shutil.which(exe):
            out.append(f"missing tool: {exe} not on PATH ({what})")
    if not Path(klayout_python()).is_file():
        out.append(f"missing tool: {klayout_python()} ($PYTHON_EXE: the Python with klayout for the kit's DRC/LVS)")
    if not KPEX.is_file():
        out.append(f"missing tool: {KPEX} (klayout-pex, the second extraction engine: `make kpex`)")
    try:
        kit = kit_dir()
        for f in ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/lvs/run_lvs.py",
                  "libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/ngspice/.spiceinit"):
            if not (kit / f).is_file():
                out.append(f"missing kit file: {kit / f}")
    except PDKError as e:
        out.append(str(e))
    return out


VDD_NOM = 1.2
VDD_RANGE = (1.14, 1.26)      # ±5 % supply variation of the sign-off


@dataclass(frozen=True)
class Corner:
    """One PVT point: MOS/RES/CAP model sections, temperature (°C), supply (V); mismatch
    loads the kit's mismatch sections (Monte Carlo, one seed per deck). rc: the interconnect
    corner of an extracted netlist (verify/rc_corners.py: 'typ', 'cmax_rmax', 'cmin_rmin';
    `check --source extracted` sets it from the block's spec.yaml `rc_corners`), whose flags
    lib_lines() sets as the deck parameters rc_h and rc_l (the kit's hrhc / lrlc factors of
    each wiring element); None for a schematic: an extracted netlist simulated at a corner
    without one fails (rc_h undefined)."""
    mos: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0
    mismatch: bool = False
    vdd: float = VDD_NOM
    rc: str | None = None

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise PDKError(f"unknown MOS corner {self.mos!r}; known: {', '.join(MOS_CORNERS)}")
        if self.res not in RES_CORNERS:
            raise PDKError(f"unknown RES corner {self.res!r}; known: {', '.join(RES_CORNERS)}")
        if self.cap not in CAP_CORNERS:
            raise PDKError(f"unknown CAP corner {self.cap!r}; known: {', '.join(CAP_CORNERS)}")
        if not -55.0 <= self.temp <= 150.0:
            raise PDKError(f"temperature {self.temp} °C outside the models' range")
        if not 0.9 <= self.vdd <= 1.5:
            raise PDKError(f"supply {self.vdd} V outside 0.9–1.5 V (1.2 V devices)")
        if self.rc is not None:
            from .verify import rc_corners
            if self.rc not in rc_corners.CORNERS:
                raise PDKError(f"unknown rc corner {self.rc!r}; known: {', '.join(rc_corners.CORNERS)}")

    @property
    def name(self) -> str:
        """File-safe name, e.g. ss_wcs_bcs_85C or tt_typ_typ_27C_1p14V."""
        t = f"{self.temp:g}".replace("-", "m")
        mm = "_mm" if self.mismatch else ""
        v = "" if abs(self.vdd - VDD_NOM) < 1e-9 else f"_{self.vdd:g}V".replace(".", "p")
        return f"{self.mos}{mm}_{self.res}_{self.cap}_{t}C{v}"

    @property
    def spec(self) -> str:
        """The command-line form: mos/res/cap/temp[/vdd], e.g. ss/wcs/bcs/85 or tt/typ/typ/27/1.14."""
        v = "" if abs(self.vdd - VDD_NOM) < 1e-9 else f"/{self.vdd:g}"
        return f"{self.mos}/{self.res}/{self.cap}/{self.temp:g}{v}"

    def nominal(self) -> "Corner":
        return replace(self, mismatch=False)

    def with_mismatch(self) -> "Corner":
        return replace(self, mismatch=True)

    def at_vdd(self, vdd: float) -> "Corner":
        return replace(self, vdd=vdd)

    def lib_lines(self) -> str:
        """The .lib lines that load this corner's model sections (and, with an rc corner, the
        .param line of its flags rc_h, rc_l)."""
        m = models_dir()
        mos = f"mos_{self.mos}" + ("_mismatch" if self.mismatch else "")
        lines = [
            f".lib '{m}/cornerMOSlv.lib' {mos}",
            f".lib '{m}/cornerRES.lib' res_{self.res}",
            f".lib '{m}/cornerCAP.lib' cap_{self.cap}",
            f".temp {self.temp:g}",
        ]
        if self.rc is not None:
            from .verify import rc_corners
            lines.append(rc_corners.params(self.rc))
        return "\n".join(lines)


TT = Corner()
# The milestone-1 hand-picked corners (slow devices, high R, large C, hot; and the reverse,
# cold). They are not the sign-off: each block's worst corners come from the full matrix and
# are recorded in its spec.yaml (`extremes`). Kept because milestone-1 records name them.
SLOW_HOT = Corner("ss", "wcs", "wcs", 85.0)
FAST_COLD = Corner("ff", "bcs", "bcs", -40.0)
CORNER_HELP = ("a corner set: tt, extremes (the block's recorded worst corners), pvt (all 135), "
               "vdd (tt and each extreme at 1.14 and 1.26 V), or single corners "
               "mos/res/cap/temp[/vdd] such as ss/wcs/bcs/85 or tt/typ/typ/27/1.14; "
               "comma-separated")


def parse_corner(text: str) -> Corner:
    """'tt' or 'mos/res/cap/temp[/vdd]' such as 'ss/wcs/bcs/85' or 'tt/typ/typ/27/1.14'."""
    text = text.strip()
    if text == "tt":
        return TT
    parts = text.split("/")
    if len(parts) not in (4, 5):
        raise PDKError(f"unknown corner {text!r}: use tt or mos/res/cap/temp[/vdd], "
                       "e.g. ss/wcs/bcs/85 or tt/typ/typ/27/1.14")
    nums = []
    for what, tok in zip(("temperature", "supply"), parts[3:]):
        try:
            nums.append(float(tok))
        except ValueError:
            raise PDKError(f"corner {text!r}: {what} {tok!r} is not a number") from None
    return Corner(parts[0], parts[1], parts[2], nums[0], vdd=nums[1] if len(nums) > 1 else VDD_NOM)


def all_corners():
    """The full set: 5 MOS × 3 RES × 3 CAP × 3 temperatures (135 corners) at 1.2 V."""
    for m, r, c, t in itertools.product(MOS_CORNERS, RES_CORNERS, CAP_CORNERS, TEMPS):
        yield Corner(m, r, c, t)


def corner_set(text: str, extremes=()) -> list:
    """Expand a comma list of sets and corners into distinct corners, in order.

    extremes: the block's recorded worst corners (Corner list, from its spec.yaml)."""
    out = []
    extremes = list(extremes)
    for tok in (t.strip() for t in text.split(",")):
        if not tok:
            continue
        if tok == "pvt":
            add = list(all_corners())
        elif tok == "extremes":
            if not extremes:
                raise PDKError("this block records no worst corners yet (spec.yaml 'extremes'); "
                               "run its pvt set first")
            add = extremes
        elif tok == "vdd":
            add = [c.at_vdd(v) for c in [TT] + extremes for v in VDD_RANGE]
        else:
            add = [parse_corner(tok)]
        for c in add:
            if c not in out:
                out.append(c)
    if not out:
        raise PDKError("no corner given; " + CORNER_HELP)
    return out
