"""Issue 20: how much the MOS layout allowance rule and the RC corners each move the extracted
comparator: the flow's netlist with and without the rule, at tt, ss/typ/typ/-40 and
ff/typ/typ/85 with the RC corner paired per spec.yaml or forced to typical; the decision deck
(10 mV, not centred), the two offset decks (systematic offset, mean of both histories) and the
energy deck. Writes build/extraction_attribution/comparator/attr.json and prints a table.

    .venv/bin/python studies/extraction_attribution/comparator.py   # ~3 min on 3 processes
"""
import json
from dataclasses import replace
from pathlib import Path
from shuntpeak import pdk, spice
from shuntpeak.blocks.comparator import bench as b, measure as m, netlist as nlmod
from shuntpeak.verify import flow, allowance
out = Path("build/extraction_attribution/comparator")
nl = nlmod.build()
both = flow.extracted("comparator", nl, out / "flow", False).text
orig = allowance.apply
allowance.apply = lambda t, top: (t, {})
noal = flow.extracted("comparator", nl, out / "flow_noallow", False).text
allowance.apply = orig
variants = {"before (no allowance, RC typ)": (noal, "typ"), "allowance only": (both, "typ"),
            "RC only": (noal, None), "both": (both, None)}
pairs = {"tt": "typ", "ss": "cmax_rmax", "ff": "cmin_rmin", "sf": "typ", "fs": "typ"}
jobs, keys = [], []
for cs in ("tt", "ss/typ/typ/-40", "ff/typ/typ/85"):
    c0 = pdk.parse_corner(cs)
    for name, (text, rc) in variants.items():
        c = replace(c0, rc=rc or pairs[c0.mos])
        d = out / c0.name / name.split()[0]
        jobs.append((b.decision_deck(c, 10e-3, text), d / "tdec", "tdec"))
        for q0 in (0, 1):
            jobs.append((b.offset_deck(c, None, text, q0=q0), d / f"vos{q0}", "vos"))
        jobs.append((b.energy_deck(c, dut_text=text), d / "energy", "energy"))
        keys.append((cs, name, d))
m._run(jobs, 3)
res = {}
for cs, name, d in keys:
    r = spice.read_meas(d / "tdec" / "tdec.log") if (d / "tdec" / "tdec.log").exists() else {}
    e = spice.read_meas(d / "energy" / "energy.log") if (d / "energy" / "energy.log").exists() else {}
    v = [m._meas(d / f"vos{q}" / "vos.log", "vos") for q in (0, 1)]
    res.setdefault(cs, {})[name] = {"t_dec_ps": r.get("tdec", float("nan")) * 1e12,
                                   "offset_sys_mV": (v[0] + v[1]) / 2 * 1e3, "energy_fJ": e.get("edec", float("nan")) * 1e15}
json.dump(res, open(out / "attr.json", "w"), indent=1)
for cs, d in res.items():
    for name, r in d.items():
        print(f"{cs:16s} {name:32s} t_dec {r['t_dec_ps']:7.1f} ps  offset_sys {r['offset_sys_mV']:+.3f} mV  energy {r['energy_fJ']:.1f} fJ")
