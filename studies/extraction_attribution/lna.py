"""Issue 20: how much the MOS layout allowance rule and the RC corners each move the extracted
LNA. The flow's extracted netlist with the rule (verify/allowance.py), and again without it;
the LNA's CI benches (layout.ext_rows: rfbench quick grids) at tt and the recorded worst
corners: the RC corner paired per spec.yaml (both), forced to typical (allowance only), and
without the rule (RC only). Writes build/extraction_attribution/lna/attr.json.

    .venv/bin/python studies/extraction_attribution/lna.py      # ~6 min on 2 processes
"""
import json
from dataclasses import replace
from pathlib import Path
from shuntpeak.blocks.lna import layout as L
from shuntpeak.blocks.lna import netlist as N
from shuntpeak.verify import flow, allowance
out = Path("build/extraction_attribution/lna")
nl = N.build()
both = flow.extracted("lna", nl, out / "flow", False)
orig = allowance.apply
allowance.apply = lambda t, top: (t, {})
rc_only = flow.extracted("lna", nl, out / "flow_noallow", False)
allowance.apply = orig
cs = L.ext_corners()
keep = ("s21_min_db", "s21_flat_db", "s11_max_db", "s22_max_db", "nf_max_db", "k_min", "mu_min", "idd_ma")
res = {}
res["both"] = L.ext_rows(both, cs, out / "both")
res["allowance_only"] = L.ext_rows(both, [replace(c, rc="typ") for c in cs], out / "allow")
res["rc_only"] = L.ext_rows(rc_only, cs, out / "rc")
json.dump({k: {c: {r: round(v[r], 4) for r in keep} for c, v in d.items()} for k, d in res.items()},
          open(out / "attr.json", "w"), indent=1)
print("wrote", out / "attr.json")
