"""The receive chain at transistor level (issue 13): bias cell, LNA, squarer, integrator and
comparator, each from its own block's `netlist.build()` (the netlists the blocks' benches
simulate), wired in one subcircuit `rx`.

The chain is broken at three places where the bench puts elements that are not blocks:
* `lna_out` / `sq_in`: the LNA drives a 50 Ω load (`lna_out`); the squarer input (`sq_in`) is
  driven by the bench's stand-in for the proposed VGA block (docs/system.md: the gain plan
  needs it), or straight from `lna_out` for the LNA-alone chain;
* `int_outp/int_outn` / `cmp_inp/cmp_inn`: the bench puts the decision threshold there (the
  back end's CFAR threshold DAC, an ideal differential source) and the comparator's noise;
* `sq_outp/sq_outn` / `int_inp/int_inn`: joined by the bench through the noise source that
  stands for the squarer's baseband output noise (ngspice has no device noise in a transient).
The squarer's output v(outn, outp) = K·A² feeds the integrator's (inp, inn) (sq_outn to
int_inp), so
v(int_outp, int_outn) rises with the pulse energy; the comparator's q is 1 when it exceeds the
threshold.
"""
from __future__ import annotations

from ...block import Netlist
from ..bias import netlist as bias_nl
from ..comparator import netlist as cmp_nl
from ..integrator import netlist as int_nl
from ..lna import netlist as lna_nl
from ..squarer import netlist as sq_nl

SUBCKT = "rx"
PORTS = ["ant", "lna_out", "sq_in", "sq_outp", "sq_outn", "int_inp", "int_inn", "int_outp",
         "int_outn", "cmp_inp", "cmp_inn", "rst", "clk", "q", "qb", "vdd", "gnd"]


def build() -> Netlist:
    blocks = {"bias": bias_nl.build(per_finger=False), "lna": lna_nl.build(), "squarer": sq_nl.build(),
              "integrator": int_nl.build(), "comparator": cmp_nl.build()}
    b = {k: v.subckt for k, v in blocks.items()}
    top = f"""
* --- the receive chain: every block as its own block simulates it ---
.subckt {SUBCKT} {' '.join(PORTS)}
XBIAS vdd gnd i_lna i_sq i_int {b['bias']}
XLNA ant lna_out vdd gnd i_lna {b['lna']}
XSQ sq_in sq_outp sq_outn vdd gnd i_sq {b['squarer']}
XINT int_inp int_inn int_outp int_outn rst vdd gnd i_int {b['integrator']}
XCMP cmp_inp cmp_inn clk q qb cmp_outp cmp_outn vdd gnd {b['comparator']}
.ends {SUBCKT}
"""
    text = "\n".join(v.text for v in blocks.values()) + top
    spirals = dict(blocks["lna"].spirals)
    return Netlist(text, SUBCKT, list(PORTS), {k: v.sizing for k, v in blocks.items()}, spirals)
