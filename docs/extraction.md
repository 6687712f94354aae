# Spirals, geometry check and post-layout extraction

Commands (all runs go to `build/`):

| command | what |
| --- | --- |
| `python -m shuntpeak drc CELL` / `lvs CELL` | kit DRC (full deck, antenna, no density) / kit LVS (deep) |
| `python -m shuntpeak geomcheck CELL` | every drawn spiral against the model its netlist uses |
| `python -m shuntpeak pex CELL [--engine magic\|kpex]` | post-layout netlist, spirals black-boxed and their lumped models stitched in |

Spiral cells: `spiral_n<N>_w<W>_s<S>_d<D>` (add `_fault-turn` for the planted fault: drawn
with one turn fewer than its model and CDL say). Composite: `composite`.

## 1. How a spiral is drawn (shuntpeak/layout/spiral.py)

Our own gdstk drawing, not the kit PCell's output:

- n concentric octagonal rings of TopMetal2, flats horizontal and vertical; ring k has the
  inner flat-to-flat diameter d + 2(n−1−k)(w+s). The 45° sides are offset by exactly w
  and s and snapped *outward* to the 5 nm grid (the flat sides are exact), so no width is
  below w and no space below s.
- Neighbouring rings swap halves in a crossover, alternately at the top and the bottom.
  One diagonal of a crossover is TopMetal2; the other is a TopMetal1 underpass, joined to
  the two ring ends by TopVia2 arrays (size, space, TopMetal1/TopMetal2 enclosures from
  `drc_rules` TV2_a..d). The innermost ring is closed on its free side; the outermost is
  opened at the bottom for two TopMetal2 leads with a gap of s.
- The winding is one path LA → LB whose TopMetal2 is broken once per crossover, so under
  IND there are exactly n separate TopMetal2 pieces — the kit's turn count.
- IND (27/0), PWell block (46/21), NoRCX (148/0) and the no-fill layers (x/23) of Activ,
  GatPoly, Metal1–5, TopMetal1/2 cover an octagon 2·max(5 µm, 2s) wider than the
  winding. A TEXT (63/0) label `inductor2` lies inside it. Ports: IND pin (27/2) and
  TopMetal2 pin (134/2) boxes straddling the marker's bottom edge, texts `LA` (left,
  smaller x) and `LB` on IND text (27/25) and TopMetal2 text (134/25). The leads continue
  10 µm below the marker, where the parent wires to them (pins LA/LB of the Cell).
- The spiral is its own cell (`common.Cell`, ports LA LB sub, CDL
  `L1 LA LB sub inductor w= s= d= nr_r=`); the parent places it with an X line.

Limits the generator enforces (GeometryError with the reason):

- the crossover needs room on the innermost crossing ring's flat: the TopMetal2 band's arms,
  the ring ends a space away from it, a TopVia2 column, and the ring end a width away from
  the 45° corner (otherwise the kit's width measurement, projection metrics, sees a
  narrower line there: measured, w=20 n=4 d=100 extracted w=14.53). `spiral.min_d(n, w, s)`
  gives the smallest drawable d: 15.48 µm for n=1, w=2; 25.33 µm for n≥2, w=2, s=2.1;
  32.16 µm for w=4, s=2.1; 35.59 µm for w=5; 60.77 µm for w=8, s=5; 118.71 µm for w=20, s=5;
- the marker (and with it the GatPoly no-fill) must not exceed the kit's GFil.i (400 µm):
  n=6, w=20 is not drawable at any d that has room for the crossovers.

### What the kit LVS extracts (measured)

The deck (`ind_derivations.lvs`, `custom_extractor.lvs`) takes the core
(TopMetal1+TopMetal2)∧IND, requires LA/LB IND-pin ports on the marker edge and the
`inductor2` text, and measures: nr_r = number of merged TopMetal2 pieces, w = minimum
TopMetal2 width (projection metrics), s = minimum TopMetal2 space, d from the core's extent
minus 2nw + 2(n−1)s. For our drawings, with `--run_mode=deep`, the extracted values were
**exactly** the model's for all 18 sizes tried (DRC clean, full deck with antenna, every one):

| n | w | s | d | extracted | DRC |
| --- | --- | --- | --- | --- | --- |
| 1 | 2 | 2.1 | 20 | w=2 s=2.1 d=20 nr_r=1 | clean |
| 1 | 8 | 5 | 40 | w=8 s=5 d=40 nr_r=1 | clean |
| 1 | 20 | 5 | 100 | w=20 s=5 d=100 nr_r=1 | clean |
| 2 | 2 | 2.1 | 25.33 (min) | exact | clean |
| 2 | 4 | 2.1 | 32.16 (min) | exact | clean |
| 2 | 5 | 3 | 50 | exact | clean |
| 2 | 20 | 5 | 120 | exact | clean |
| 3 | 2 | 2.1 | 26 | exact | clean |
| 3 | 4 | 2.1 | 60 | exact | clean |
| 3 | 6 | 5 | 80 | exact | clean |
| 4 | 5 | 2.1 | 60 | exact | clean |
| 4 | 8 | 5 | 120 | exact | clean |
| 4 | 20 | 5 | 118.71 (min) | exact | clean |
| 5 | 4 | 2.1 | 80 | exact | clean |
| 5 | 5 | 2.5 | 40 | exact | clean |
| 5 | 8 | 5 | 100 | exact | clean |
| 6 | 2 | 2.1 | 30 | exact | clean |
| 6 | 4 | 2.1 | 40 | exact | clean |

(The list is `tests/cases/spirals.json` "geometry"; `SHUNTPEAK_LONG=1 make test` re-runs DRC
and LVS on all of it, CI runs the "short" three and the fault.)

Spacing (model v2, issue 9): `Spiral` allows s ≥ TM2.b (2.0 µm) at every width. The kit deck
builds TM2.bR's wide-line set from `topmetal2_drw.not(ind_drw)`, so nothing inside IND is a
wide line. Proven by running the deck (`tests/test_spiral.py`, results in
docs/spiral_model.md §6): an 8 µm line 2.1 µm from a 3 µm line over 100 µm is flagged TM2.bR
bare and clean under IND; the new corners (tests/cases/spirals_dense.json: w = 6–30 µm with
s = 2.0–2.1 µm, n = 1–6) are DRC clean and LVS-match with the extracted w/s/d/nr_r equal to
the model's (CI runs the first, SHUNTPEAK_LONG=1 all). Outside IND (the leads, the parent's
wiring) TM2.bR still applies to what the parent draws.

## 2. geomcheck (shuntpeak/verify/geomcheck.py)

For every cell holding IND shapes, from the GDS alone (KLayout's Python module):

- centre: x from the extent of TopMetal2∧IND, y = top − half the width (the winding is as
  tall as wide; the leads leave at the bottom);
- rays from the centre along +x and −x cross each ring on its vertical flat side: the
  number of rings on each ray (turns; both rays must agree), each crossing's length
  (width), the gaps (spacing), the first inner edges (d, flat to flat), the last outer
  edges (d_out);
- independent counts: TopMetal1 underpasses joined by TopVia2 to TopMetal2 (must be
  turns − 1) and separate TopMetal2 pieces (must be turns) — a drawing that is not a
  symmetric spiral of that many turns fails here.

The model is the `inductor` line of the CDL subcircuit of that cell (the line LVS compares
and from which the SPICE model is made) and, for a registry cell, the `Spiral` object the
cell was built from (both must agree). A spiral without a model line, or a model line
without a drawn spiral, fails.

Tolerances: turns exact; every width and every spacing within 10 nm of w and s; d and
d_out within 20 nm. (Drawn flats are exact; 10/20 nm allows grid rounding only.)

Planted faults (tests/test_spiral_layout.py):

- one turn fewer drawn (`spiral_n3_w4_s2.1_d60_fault-turn`): geomcheck fails with
  `turns drawn 2 != model 3; outer diameter 80.2 vs model 92.400`. **Kit LVS catches it
  too**: it extracts `nr_r=2` (and d=60) against the CDL's nr_r=3 → mismatch.
- CDL width 4.5 µm against a 4 µm drawing: geomcheck fails on widths only (kit LVS would
  also fail here, 12.5 % > 5 %). What only geomcheck catches: per-ring deviations (the kit
  takes the minimum width/space, so a wider outer ring passes LVS), any deviation under 5 %
  in w, s, d (LVS tolerance), and a winding of another shape with the same piece count.

## 3. Extraction (shuntpeak/verify/pex.py)

Neither Magic nor klayout-pex extracts `inductor2` (see the flow notes). The flow:

1. build the cell, write GDS + CDL; run geomcheck — pex **refuses** a cell whose spirals
   are not their models (the lumped model is computed from the geometry);
2. copy the layout, and in each spiral cell keep only what lies outside its IND marker (the
   TopMetal2 lead stubs, which are wiring); drop everything under IND and all of layer 27;
   drop the texts of all non-top cells (device pin names would become ports); flatten;
3. extract (Magic by default);
4. for each spiral X-call of the top cell in the CDL, add `XL<inst> <LA net> <LB net>
   <sub net> spiral_<name>` and the `Spiral.subckt()` definition. The nets are matched by
   name, so every net at a spiral port must be labelled (a pin); otherwise pex stops and
   says so. The subcircuit's ports are put in the cell's CDL order.

Magic: `extract all`, `extresist all` (tolerance 10), `ext2spice lvs`, `cthresh 0`,
`extresist on`, with the kit's magicrc. Its device lines are already X-calls of the kit's
subcircuits (`sg13_lv_nmos … w= l= ad= as= pd= ps=`, `rppd … w= l=`, `cap_cmim … w= l=`), so
no conversion is needed. kpex (`--2.5D --mode RC --blackbox True`, installed by `make kpex`
into `.venv-kpex`, Python 3.12) in version 0.6.12 also writes X-calls with kit model names
(`rppd … ps=0 b=0 m=1`, parameters the kit's rppd subcircuit accepts), so it needs no
conversion either; `stitch` checks net and port names only.

### Measured on the composite (tt, 27 °C; ac gain v(out)/v(in), VG = 0.75 V, VDD = 1.2 V)

| netlist | peak frequency | peak gain | elements |
| --- | --- | --- | --- |
| schematic (kit models + Spiral.subckt) | 8.654 GHz | +0.66 dB | 4 devices |
| Magic extracted + stitched spiral | 8.312 GHz (−3.96 %) | −0.20 dB (−0.86 dB) | 10 X, 274 R, 91 C |
| kpex extracted + stitched spiral | 8.344 GHz (−3.58 %) | −0.37 dB (−1.03 dB) | 10 X, 825 R, 847 C |
| Magic, all R shorted | 8.324 GHz | +0.42 dB | |
| Magic, all C removed | 8.616 GHz | −0.02 dB | |

Magic and kpex agree within 0.4 % in frequency and 0.18 dB in gain. The frequency shift is
the wiring capacitance on `out` (Magic: 21.7 fF to gnd, most of it the TopMetal2 hub and the
lead stubs); the gain loss is mostly the resistance of the MOS source/drain strips and vias
and of the body/substrate path.

Limits the test asserts (tests/test_pex.py): peak frequency within 5 %, peak gain within
1 dB of the schematic, and the extracted peak lower than the schematic's by more than
0.5 % (the parasitics must show). kpex vs Magic: 1 % and 0.5 dB. The margins are small:
Magic's netlist meets the gain limit with 0.14 dB to spare, and kpex's netlist, 0.18 dB
more pessimistic, misses it by 0.03 dB. The limits are for the chosen engine (Magic); a
design that needs a sharper statement should reduce the MOS source/drain strip resistance
(the largest single contribution, ~0.7 dB here) rather than widen the limit.

An earlier version of the composite missed the gain limit by a wide margin (−2.8 dB): the
gnd pin sat on a substrate tie 40 µm from the MOS source, the cap's bottom plate returned
through a 4 µm via stack, so the tank and the source carried via and bus resistance. The
gnd pin is now at the source's bus and the return is a full-width via stack. The limits
catch such layout mistakes; that is what they are for.

**Choice: Magic** (default). Reasons, measured: 25× faster (0.5 s against 12 s for the
composite; 0.4 s against 5–6 s for a spiral cell), already on the machine (kpex needs its
own Python 3.12 venv and its dummy-schematic LVS pass), resistance networks with contacts
and vias (`extresist`), a much smaller netlist (375 against 1682 elements) with the same ac
result within 0.4 % / 0.18 dB. kpex remains available (`--engine kpex`) as the cross-check,
and its 2.5D capacitance model (fringe and coupling per layer pair from the kit's stack) is
the more detailed of the two.

What the extracted netlist contains: the devices with their drawn sizes (MOS S/D areas and
perimeters); wiring resistance of every labelled and unlabelled net, contacts and vias
included; capacitance of the wiring to substrate and between nets (every value, cthresh
0); each spiral's lumped model (v2, docs/spiral_model.md: Greenhouse L and the filament-solved
R(f)/L(f) of the drawn polygons as a 2-π R–L ladder, energy-weighted turn-to-turn and underpass
C, oxide and
substrate RC) at its ports.

What it leaves out:

- anything of a spiral beyond its lumped model: its coupling to neighbouring wiring and
  devices (capacitive and magnetic), and the substrate currents it induces in them;
- inductance of the wiring (no L extraction): the TopMetal2 leads and buses are short here
  (tens of µm, tens of pH), but long RF routes need it added — `shuntpeak.inductance`
  (`network_from_gds(gds, port_a, port_b)`, `Network.inductance()`, `Network.mutual(other)`)
  computes it from the GDS, and the mutual inductance between neighbouring spirals;
- extractor coupling on 45° edges: Magic's sidewall coupling ignores non-Manhattan edges
  (two 4 µm lines 2.1 µm apart: 57 aF/µm drawn at 0°, none at 45°), and kpex 0.6.12 applies
  half of the kit's sidewall table (28.5 aF/µm for both) — measured, docs/spiral_model.md §4;
- distributed substrate coupling between devices (Magic reports tap and well resistances,
  not a substrate mesh);
- the stitch point is the labelled node of each net: the resistance between a spiral's
  lead stub and that label is in the netlist only as far as extresist places the label
  node (TopMetal2, a fraction of an ohm in the composite);
- Magic's rppd body is a separate floating node: its ~1.1 fF to substrate is written but
  connects to nothing; the kit's rppd model carries the resistor's own parasitics.

## 4. Wall time (measured, this machine: 8 cores, one run at a time)

| cell | build | DRC | LVS | geomcheck | pex Magic | pex kpex |
| --- | --- | --- | --- | --- | --- | --- |
| composite | 0.15 s | 23.4 s | 5.0 s | 0.18 s | 0.56 s | 12.2 s |
| spiral_n3_w4_s2.1_d60 | <0.01 s | 22.5 s | 4.1 s | <0.01 s | 0.43 s | 5.8 s |
| spiral_n6_w2_s2.1_d30 | <0.01 s | 20.2 s | 4.3 s | <0.01 s | 0.34 s | 5.2 s |
| spiral_n4_w20_s5_d118.71 | 0.01 s | 21.7 s | 4.4 s | <0.01 s | 0.43 s | 5.5 s |

As ratios to LVS (composite): DRC 4.7×, LVS 1, Magic pex 0.11×, kpex 2.4×, geomcheck
0.04×; DRC is 42× a Magic extraction. One ac sweep (1–30 GHz, 400/decade) takes 0.2 s
(schematic) to 0.4 s (kpex netlist).

CI: `tests/test_spiral_layout.py` (geometry matrix, refusals, faults, kit DRC+LVS of three
spirals and the fault LVS, in parallel) and `tests/test_pex.py` (composite DRC, LVS,
geomcheck, Magic pex and the ac comparison; kpex vs Magic when `make kpex` was run)
together: 78 s restricted to 2 cores (`taskset -c 0,1`), 31 tests.
