# Spirals, geometry check and post-layout extraction

Commands (all runs go to `build/`):

| command | what |
| --- | --- |
| `python -m shuntpeak drc CELL` / `lvs CELL` | kit DRC (full deck, antenna, no density) / kit LVS (deep) |
| `python -m shuntpeak geomcheck CELL` | every drawn spiral against the model its netlist uses |
| `python -m shuntpeak pex CELL [--engine magic\|kpex]` | post-layout netlist, spirals black-boxed and their lumped models stitched in |

Spiral cells: `spiral_n<N>_w<W>_s<S>_d<D>` (the planted fault, a spiral drawn with one turn
fewer than its model and CDL say, is a patch: `tests/faults/spiral/turn.patch`). Composite:
`composite`.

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

Faults caught (tests/test_spiral_layout.py):

- one turn fewer drawn (planted fault `spiral/turn`: `tests/faults/spiral/turn.patch` applied
  to a copy of the tree, where `python -m shuntpeak geomcheck spiral_n3_w4_s2.1_d60` runs):
  geomcheck fails with `turns drawn 2 != model 3; outer diameter 80.2 vs model 92.400`, and
  on `spiral_n3_w8_s2.1_d80` too. **Kit LVS catches it too** (`lvs spiral_n3_w4_s2.1_d60` in
  the copy): it extracts `nr_r=2` (and d=60) against the CDL's nr_r=3 → mismatch. `pex` of
  the same cell in the copy refuses it (its geomcheck fails). The same cells pass in the
  checkout.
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

Magic runs twice on the flat copy, with the kit's magicrc, and one netlist is merged from
the two (§3.1). Its device lines are already X-calls of the kit's subcircuits
(`sg13_lv_nmos … w= l= ad= as= pd= ps=`, `rppd … w= l=`, `cap_cmim … w= l=`), so no
conversion is needed. kpex (`--2.5D --mode RC --blackbox True`, installed by `make kpex`
into `.venv-kpex`, Python 3.12) in version 0.6.12 also writes X-calls with kit model names
(`rppd … ps=0 b=0 m=1`, parameters the kit's rppd subcircuit accepts), so it needs no
conversion either; `stitch` checks net and port names only.

### 3.1 One netlist from two Magic runs: each capacitance once, resistance on every net

Until issue 19 the flow used the netlist of Magic's `extresist` run as it came
(`extract do resistance; extract all; ext2sim; extresist all; ext2spice extresist on`)
with a correction of its ground capacitance. Compared with Magic's capacitance-only run of
the same layout (`extract all; ext2spice cthresh 0`, no resistance), that netlist

- **doubles** the couplings of every labelled net extresist leaves whole: it writes the
  net's couplings again as capacitance to ground (two labelled Metal1 wires 0.5 × 50 µm at
  0.2 µm: coupling 9.58 fF, right, but 12.65 fF to ground each instead of 3.07 fF);
- **drops and grounds** on every unlabelled net it splits: Magic kills the net's original
  node (`killnode` in the .res.ext), so ext2spice drops that node's capacitance to the
  substrate and writes its couplings as capacitance to ground at both ends (two unlabelled
  Metal2 wires 364 µm long, 0.21 µm apart, each joining two NMOS drains: the 82.9 fF
  coupling disappears and each net's 16.0 fF to the substrate with it);
- writes **no resistance between pins**: with one pin a wire without devices gets none,
  with several pins of one name none either, and with two pin names on one net extresist
  crashes (SIGSEGV).

The old correction (scale the ground capacitance of each split net to its total less its
couplings) fixed only the split labelled nets. Per net of the comparator (fF):

| net | plain: to substrate | plain: couplings | old path: to substrate | old path: couplings | merged: to substrate | merged: couplings |
|---|---|---|---|---|---|---|
| clk | 0.89 | 7.54 | 5.08 | 3.35 | 0.89 | 7.54 |
| inn | 3.38 | 3.21 | 4.96 | 1.63 | 3.38 | 3.21 |
| inp | 3.44 | 3.14 | 4.95 | 1.63 | 3.44 | 3.14 |
| outn | 2.17 | 8.85 | 4.75 | 6.27 | 2.17 | 8.85 |
| outp | 2.18 | 8.86 | 4.69 | 6.35 | 2.18 | 8.86 |
| q | 2.04 | 2.56 | 2.18 | 2.42 | 2.04 | 2.56 |
| qb | 1.82 | 2.79 | 1.95 | 2.65 | 1.82 | 2.79 |
| vdd | 10.69 | 13.90 | 13.57 | 11.02 | 10.69 | 13.90 |
| (unlabelled, 5 nets) | 10.42 | 27.92 | 27.92 | 0.00 | 10.42 | 27.92 |

(couplings counted at both nets; totals: capacitance-only run 37.03 fF to the substrate and
39.38 fF of couplings, old path 70.05 and 17.67 fF, merged 37.03 and 39.38 fF.)

On the LNA every labelled net is split by extresist and its unlabelled nets are not, so the
old correction was already right there (ground 644.02 against 643.93 fF, couplings equal).

**The flow now** (`pex.extract_rc`):

1. **capacitance-only run** (`run_magic(plain=True)`, folder `plain/`): every net's
   capacitance to the substrate and every coupling, labelled and unlabelled nets alike —
   the reference;
2. **resistance run** (`run_magic()`, folder `res/`) on a copy in which each net keeps one
   pin label (the first by x, then y) and every further pin of the same name becomes a child
   cell holding the pin's metal, pin shape and a port `P` (`split_pins`): extresist takes a
   child cell's port as a drive point of the net, so its network reaches every pin (without
   the crash); from it come the devices (terminals on resistor nodes `net.tK`) and, read from
   its `.res.ext` (`read_res_ext`), every resistor, and each resistor node's position and the
   capacitance extresist gave it;
3. **merge** (`merge_rc`): devices and resistors from run 2; every capacitance from run 1. A
   net's capacitance to the substrate is spread over its resistor nodes in proportion to the
   capacitance extresist gave each node (its share of the net; nodes alike when it gave
   none). A coupling between nets a and b is split in two halves: one goes to the node of a
   with the largest share, weighted by 1 / (1 + (d / 10 µm)²) with d its distance to b's
   nearest node (a coupling lies where the nets run close), and from there to that nearest
   node; the other half the same way round (`MAX_PIECES = 1`). Spreading each half over every
   node of 5 % or more (the first version: the comparator's 523 coupling pieces instead of
   ~110) changed t_dec, offset_sys and energy at tt and ss/−40 by at most 0.1 ps, 0.03 mV and
   0.1 fJ, but every coupling piece ties two nets' rows of the matrix: the comparator's
   40-cycle energy deck took 47.5 s with them, 34.5 s with one piece a half (the old extresist
   netlist 31.9 s), and CI had grown past 60 min on 2 cores. Each extra pin is the node `net.pK`, joined to the port node
   by a 1 mΩ resistor `Rpin…` (the parent connects every pin of a net; delete those lines to
   see one pin drive the net). The positions of the resistor nodes are kept as comment lines
   `*xy <node> <x µm> <y µm>` for the layouts' hooks (the LNA puts each route's inductance at
   the device its route ends on by them).

4. **corner styles** (issue 20, §5): runs 1 and 2 again in the kit's Magic styles
   `ngspice(hrhc)` and `ngspice(lrlc)` (folders `hrhc/{plain,res}`, `lrlc/{plain,res}`; the
   corner res runs stop after extresist), up to three Magic runs at once; `merge_rc` writes
   each R's and C's ratio of the style to typical as `*rc <element> <hi> <lo>`, the element
   lines keep the typical values.

So each net's capacitance to the substrate and each coupling equal the capacitance-only
run's by construction, and `merge_rc` refuses a net of run 1 it cannot find in run 2. A
layout whose pins short two ports is refused before extresist runs (it crashes on it; LVS
fails on it too).

Checked in CI (`tests/test_extraction.py`) on structures drawn by our generators:

| structure | what is checked | measured |
|---|---|---|
| two labelled Metal1 wires 0.5 × 50 µm, spacing 0.2 / 0.4 / 0.8 µm | each net's C to the substrate and the coupling = capacitance-only run (1 %); coupling against the kit's sidewall line (`defaultsidewall allm1 metal1 28.735 -0.057`, ihp-sg13g2-extract.tech, read at test time; C = value · length / (spacing + offset)) within 5 % | coupling 9.578 / 4.105 / 1.916 fF against 10.047 / 4.189 / 1.934 fF (−4.7 / −2.0 / −0.9 %: Magic cuts the offset to its 0.01 µm grid, −0.05 µm; with it the formula matches to 0.5 %); ground 3.07 fF each (the raw extresist netlist: 12.65 fF, refused by the same check) |
| two unlabelled Metal2 wires 364 µm, 0.21 µm apart, each joining two NMOS drains | coupling and every net's C to the substrate = capacitance-only run (1 %); both nets have resistors | coupling 82.87 fF kept (the raw netlist loses it); 132.7 and 137.9 Ω along the wires |
| Metal1 wire 1000 × 0.5 µm, three pins of one name | no crash; R between the end pins (Rpin joins left out) against `rsq('Metal1')` × squares (5 %) | 219.89 Ω against 219.89 Ω; 110.00 Ω to the middle pin |
| Via1 arrays of 4 and 8 cuts between Metal1 and Metal2 pads | R less the pads' metal share against `r_cut('Via1') / n` (5 %); the two differ by 2 | 2.253 Ω against 2.250 Ω; 1.126 Ω against 1.125 Ω |
| comparator (`sacomp`), LNA | every net's total (C to the substrate + couplings) = capacitance-only run (1 %) | 13 nets, worst 7e-7; 28 nets, worst 1.4e-6 (the raw netlist: 57–58 % off on its worst net) |

A pin's place matters for resistance: extresist drives a port from the lower-left corner of
its pin shape; a pin as tall as a via pad put that point in the 0.05 µm metal strip around
the cuts and gave 1.37 Ω instead of 0.58 Ω for a column of 16 Via1 cuts. Pins of RF and
supply ports belong where the current enters, not along a pad's edge.

### Measured on the composite (tt, 27 °C; ac gain v(out)/v(in), VG = 0.75 V, VDD = 1.2 V)

Re-measured 2026-12-17 with the merged netlist of §3.1 (`composite.ac_bench`
on `schematic()`, `pex.extract("composite")` and `--engine kpex`; `tests/test_pex.py` holds the
limits):

| netlist | peak frequency | peak gain | elements |
| --- | --- | --- | --- |
| schematic (kit models + Spiral.subckt) | 8.533 GHz | +2.45 dB | 4 devices |
| Magic extracted (merged, §3.1) + stitched spiral | 8.239 GHz (−3.44 %) | +1.55 dB (−0.90 dB) | 10 X, 274 R, 104 C |
| kpex extracted + stitched spiral | 8.252 GHz (−3.29 %) | +1.33 dB (−1.12 dB) | 10 X, 825 R, 847 C |

Before issue 19 (old path, older spiral model; schematic 8.654 GHz, +0.66 dB): Magic
8.312 GHz (−3.96 %) −0.20 dB (−0.86 dB), kpex 8.344 GHz (−3.58 %) −0.37 dB (−1.03 dB); with
all R shorted 8.324 GHz +0.42 dB, with all C removed 8.616 GHz −0.02 dB.

Magic and kpex agree within 0.2 % in frequency and 0.22 dB in gain (before: 0.4 %, 0.18 dB). The frequency shift is
the wiring capacitance on `out` (Magic: 21.7 fF to gnd, most of it the TopMetal2 hub and the
lead stubs); the gain loss is mostly the resistance of the MOS source/drain strips and vias
and of the body/substrate path.

Limits the test asserts (tests/test_pex.py): peak frequency within 5 %, peak gain within
1 dB of the schematic, and the extracted peak lower than the schematic's by more than
0.5 % (the parasitics must show). kpex vs Magic: 1 % and 0.5 dB. The margins are small:
Magic's netlist meets the gain limit with 0.10 dB to spare, and kpex's netlist, 0.22 dB
more pessimistic, misses it by 0.12 dB. The limits are for the chosen engine (Magic); a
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
included, between every device terminal and every pin; capacitance of the wiring to
substrate and between nets (every value, cthresh 0, each counted once, §3.1); each spiral's lumped model (v2, docs/spiral_model.md: Greenhouse L and the filament-solved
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

(pex Magic as measured before issue 20 part 3; it now runs Magic six times, three at once, for
the kit's corner styles (§5): composite 1.0–1.1 s before, 1.6–1.7 s after, on a machine at load 6.)

As ratios to LVS (composite): DRC 4.7×, LVS 1, Magic pex 0.11×, kpex 2.4×, geomcheck
0.04×; DRC is 42× a Magic extraction. One ac sweep (1–30 GHz, 400/decade) takes 0.2 s
(schematic) to 0.4 s (kpex netlist).

CI: `tests/test_spiral_layout.py` (geometry matrix, refusals, faults, kit DRC+LVS of three
spirals in parallel; since issue 37 the one-turn-fewer fault's geomcheck, LVS and pex run in a
patched copy of the tree) and `tests/test_pex.py` (composite DRC, LVS,
geomcheck, Magic pex and the ac comparison; kpex vs Magic when `make kpex` was run)
together: 78 s restricted to 2 cores (`taskset -c 0,1`), 31 tests.

## 5. RC corners (issue 20): interconnect corners paired with the device corners

Magic extracts the wiring at typical and in the kit's own corner styles (high R with high C,
low R with low C); each wiring R and C of the extracted netlist carries its own corner factor,
and the device corner picks the style (`shuntpeak/verify/rc_corners.py`, `pex.extract_rc`;
`tests/test_rc_corners.py`, `tests/test_extraction.py`). The scalar factors of commit ce942bf
(every R ×2.222 / ×0.556, every C ×1.111 / ×0.891) are kept as the envelope the per-element
factors are checked against; they are no longer applied.

**What the kit has.** One interconnect stack only, typical (`libs.tech/parasitics/itf/sg13g2_typ.itf`).
No cworst/rcworst/QRC/StarRC corner files. Its own corner data is in two places, with the same
numbers: Magic's extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`, `style ngspice
variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`: high/low R × high/low C; the maximum- and
minimum-C tables "auto-generated by capiche", lines 503 and 813 on) and the OpenRCX rules
`libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules` (R ×1.227 and C ×1.10–1.12
for Metal1 in `max`; the kit's librelane config leaves them commented out, "if you feel lucky").
Both pair high R with high C and low with low. That data is preferred here: it is the kit's,
and it is the corner of the extractor the flow runs.

**The process specification** (`SG13G2_os_process_spec.pdf` Rev. 1.2; page, line of its
`pdftotext -layout` text; the test re-reads every cited line):

| quantity | min / target / max | where |
|---|---|---|
| RSMET1 (Metal1 sheet R) | 85 / 110 / 135 mΩ/sq | p. 14, l. 682 |
| RSMET2…5 | 73 / 88 / 103 mΩ/sq | p. 14, l. 684–690 |
| RSTM1, RSTM2 | 15 / 18 / 21; 7.5 / 11 / 14.5 mΩ/sq | p. 14, l. 692, 695 |
| DWMET1 (line width delta) | −64 / −24 / +16 nm | p. 14, l. 697 |
| DWMET2…4; DWMET5 | −56 / −16 / +24; −50 / −20 / +34 nm | p. 14, l. 699–705 |
| RCM1NSD/PSD; RCM1NPLY/PPLY (contacts) | 8 / 17 / 22; 8 / 15 / 20 Ω | p. 15, l. 745–754 |
| RVIA1…4 | 5 / 9 / 20 Ω per via | p. 15, l. 756–762 |
| RTV1; RTV2 | 1 / 2.2 / 4; 0.5 / 1.1 / 2.2 Ω | p. 15, l. 764, 766 |
| CAMET1SUB (Metal1–substrate area C) | 31 / 37 / 43 aF/µm² | p. 18, l. 909 |
| CAMET1/2 … CAMET4/5 | 54 / 68 / 82 aF/µm² | p. 18, l. 912–921 |
| CATOPMET1; CATOPMET2 | 36 / 42.5 / 49; 10 / 13 / 16 aF/µm² | p. 18, l. 924, 927 |
| TMET1, TMET2…5, TILD1 (thickness) | 420, 490, 540 nm: **target only** | p. 17, l. 845–861 |

The specification states no thickness tolerance. Its limits that bound the stack are the sheet
resistances (a metal's thickness, resistivity held), the line-width deltas and the area
capacitances (the dielectric thickness). Magic's corner resistances are exactly these sheet,
contact and via limits (`resist (allm1)/metal1 110/135/85`, `contact via1 9000/20000/5000` mΩ,
lines 82–151; TopMetal2 15/7 for 14.5/7.5, "must be integer").

**The specification's envelope, field-solved** (`rc_corners.spec_envelope()`, shuntpeak/fd2d.py,
h = 10 nm): the ITF stack with every limit applied at once (C-max: metal thickness × Rsheet
target/min, dielectric thickness × area-C target/max, each edge out by half of (ΔW max − target);
C-min the reverse), capacitance per length over the typical stack:

| cross-section | typical ground / coupling (aF/µm) | C-max: ground, coupling | C-min: ground, coupling |
|---|---|---|---|
| Metal1 pair, w 0.16, s 0.18, over the substrate | 44.4 / 131.3 | ×1.122, ×1.452 | ×0.878, ×0.727 |
| Metal2 pair, w 0.20, s 0.21 | 35.9 / 135.7 | ×1.065, ×1.334 | ×0.905, ×0.778 |
| Metal2 w 0.20 over a Metal1 plane (coupling: to the plane) | 3.2 / 111.6 | ×1.067, ×1.134 | ×0.967, ×0.849 |
| Metal1 w 10 over the substrate | 375.4 / – | ×1.138 | ×0.854 |

Every limit at once is the widest corner the specification allows (minimum-space coupling
+45 / −27 %). The kit's capiche tables move Metal1/Metal2 by +5.5…+11.1 % / −5.9…−10.9 %
(the metal-to-metal overlaps by exactly ±10.0 %): inside that envelope, and inside the
Metal1 pair's ground and coupling range both.

**Per element, from the kit's corner styles** (`pex.extract_rc`, since issue 20 part 3). Both
Magic runs of §3.1 run again in each corner style, the style set before the extraction:

    gds read …; load <top>; select top cell
    extract style ngspice(hrhc)        (and ngspice(lrlc))
    extract all; ext2spice …                                   (capacitance-only run)
    extract do resistance; extract all; ext2sim; extresist all (resistance run, no ext2spice)

The style names are the tech file's (`style ngspice variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`,
ihp-sg13g2-extract.tech l. 24); Magic writes the style into every `.ext` header
(`style ngspice(hrhc)`) and pex refuses a run whose header does not name the style it asked
for (Magic ignores an unknown style with a message: tested with `nokit`), and typical runs not
in `ngspice()`. From the four runs (`run_dir/hrhc/{plain,res}`, `run_dir/lrlc/{plain,res}`)
`merge_rc` writes one line `*rc <element> <hi> <lo>` per R and C of the merged netlist
(hi: hrhc / typical, lo: lrlc / typical):

- a capacitor piece to the substrate: its net's capacitance to the substrate in the style's
  capacitance-only run over the typical run's;
- a coupling piece: its net pair's coupling, likewise;
- a resistor: its net's total resistance (sum of the net's resistors in the style's `.res.ext`
  over the typical `.res.ext`'s, nets by `pex.node_base`; extresist's topology differs between
  the styles — on the LNA the same nodes and the same count per net, joined by other resistors
  — hence per net).

A net or net pair of the typical runs that a style's run lacks is refused. `pex.stitch` keeps
the `*rc` lines like the `*xy` lines. The element lines keep the typical values (every parser of
the PEX text reads them). `flow.extracted` ends with `rc_corners.parametrize`: each R and C
of the top cell becomes `R12 a b {110.2*(1+rc_h*(1.88438-1)+rc_l*(0.544076-1))}` (the value as
pex wrote it, the factors as its `*rc` line holds them), and an R or C without its `*rc` line is
refused. The deck flags (`pdk.Corner.lib_lines`, for a corner that carries an rc name):

| rc corner | deck line | each element |
|---|---|---|
| typ | `.param rc_h=0 rc_l=0` | its typical value |
| cmax_rmax | `.param rc_h=1 rc_l=0` | × its hrhc factor |
| cmin_rmin | `.param rc_h=0 rc_l=1` | × its lrlc factor |

**The factors, measured** (`pex.extract` of the blocks' layout cells; min / median / max over the
elements; `tests/test_extraction.py::test_block_corner_factors_within_the_kit_tables` prints
them):

| block | kind | elements | hrhc (cmax_rmax) | lrlc (cmin_rmin) |
|---|---|---|---|---|
| comparator (sacomp) | R | 518 | 1.238 / 1.238 / 2.024 | 0.544 / 0.759 / 0.759 |
| | C to the substrate | 187 | 1.095 / 1.103 / 1.118 | 0.884 / 0.888 / 0.908 |
| | C coupling | 523 | 1.032 / 1.113 / 1.145 | 0.857 / 0.878 / 0.956 |
| LNA | R | 3807 | 1.200 / 1.200 / 2.162 | 0.551 / 0.759 / 0.759 |
| | C to the substrate | 994 | 1.009 / 1.081 / 1.099 | 0.902 / 0.919 / 0.991 |
| | C coupling | 263 | 1.018 / 1.114 / 1.198 | 0.863 / 0.894 / 0.982 |

(The R medians are the supply nets': vss holds 322 of the comparator's 518 resistors, gnd 2293
of the LNA's 3807.) Per net, R at hrhc / lrlc: comparator signal nets ×1.75–2.02 / ×0.54–0.59,
vdd ×1.77 / ×0.56, vss ×1.24 / ×0.76; LNA device nets (d1–d3, g1–g4, s2, s4, n_f1, n_f2, n_l1,
vdd) ×1.86–2.16 / ×0.55–0.57, the wide-metal RF and bias routes in, out, iref, n_c3, n_l4, vb5
×1.44–1.65 / ×0.59–0.68, gnd ×1.20 / ×0.76. All C: comparator ×1.106 (to the substrate) and
×1.113 (couplings) / ×0.891, ×0.882; LNA ×1.082, ×1.117 / ×0.917, ×0.892.

**Bounds, checked in CI** (`rc_corners.check_element_factors`, read from the tech file at test
time by `kit_r_bounds()` / `kit_c_bounds()`): an R's factor between the metals' and the cuts'
limit ratios of the kit's `resist`/`contact` lines — hrhc 1.167 (TopMetal1 21/18) … 2.222
(Via1–4 20/9), lrlc 0.455 (TopVia2 0.5/1.1) … 0.833 (TopMetal1 15/18) — and a C's within the
extremes of the maximum / minimum capacitance tables plus 2 %: hrhc 0.895 … 1.207, lrlc
0.868 … 1.010. Those reach beyond the scalar's Metal1/Metal2 1.111 / 0.891 because the
TopMetal2 sidewall rule changes its offset with the corner (`227.323 1.893` typical, `203.404
0.885` hrhc, `229.554 2.237` lrlc): C = value / (space + offset) moves ×1.207 / ×0.928 at the
2 µm minimum space and ×0.895 / ×1.010 at large space. The LNA's largest coupling factors
(×1.198 / ×0.930: n_c3–t1, d2–t1, g1–n_cc, 0.57–0.68 fF) are what that rule gives at about 2.1 µm;
the comparator's largest (×1.145 / ×0.860, 0.16 fF, an unlabelled net to outp) lies beyond
every single rule's value ratio (at most 1.132): Magic takes shielded fringe off one term and
gives it to another, and such a difference can move further than its terms — hence the 2 %. The Metal1 pair of test 1
(§3.1) gets exactly the kit's sidewall ratio, ×1.1108 / ×0.8911. The test also shows that the
factors reproduce each style's own runs (factor-weighted totals of the C to the substrate and
of the couplings = the style's capacitance-only run, each net's R = its `.res.ext` sum, 1e-4),
and each check has a case just past it.

**The scalar envelope** (`rc_corners.factors()`, `CORNERS`; not applied since issue 20 part 3):

| corner | R factor | C factor | from |
|---|---|---|---|
| typ | 1 | 1 | the extraction as it is |
| cmax_rmax | 2.222 | 1.111 | RVIA1 max/target 20/9; the largest max/nominal ratio of the kit's Metal1/Metal2 C rules (sidewall 31.919/28.735) |
| cmin_rmin | 0.556 | 0.891 | RVIA1 min/target 5/9; the smallest min/nominal ratio (sidewall 25.605/28.735) |

As a cross-check it still holds the blocks' totals: their C to the substrate and their couplings
move at least half as far as the scalar C factor and at most 2 points further (measured
×1.082–1.117 / ×0.882–0.917), and its R-max bounds every net (2.222 ≥ 2.162). Applied to every
element it was too pessimistic where the wiring is wide metal: the LNA's ground and RF routes
move ×1.20–1.65 in the kit's corner, not ×2.22. The study that chose it (the flow's netlist
extracted whole in the kit's styles, the same benches, rc typ; the comparator's t_dec here from
a 10 mV uncentred bench, not the check's):

| figure, corner | typ RC | scalar cmax_rmax / cmin_rmin | Magic hrhc / lrlc, whole netlist | metals' Rsheet ratio instead |
|---|---|---|---|---|
| comparator t_dec, ss/typ/typ/−40 | 427.3 ps | 473.4 ps | 466.3 ps | 447.7 ps |
| comparator t_dec, ss/typ/typ/85/1.14 | 474.9 ps | 517.5 ps | 511.7 ps | 496.6 ps |
| comparator t_dec, ff/typ/typ/85 | 272.1 ps | 255.4 ps | 255.4 ps | 259.3 ps |
| LNA S21 min, ff/bcs/bcs/−40 | 10.49 dB | 11.49 dB | 11.29 dB | 11.19 dB |

**New against the scalar, the same checks** (`python -m shuntpeak check lna --source extracted
--corners ss/wcs/wcs/85 --quick --workers 2` and `check comparator --source extracted --corners
ss/typ/typ/-40 --quick --workers 2`, each run once on eee3d2a, before the MOS allowance rule
of 1f43966, so that only the RC corner differs; the scalar's from the same commands on ce942bf,
the typ RC and kit-style columns from the study before it):

| figure, corner | typ RC | scalar (ce942bf) | per element (now) | Magic hrhc, whole netlist |
|---|---|---|---|---|
| LNA S21 min, ss/wcs/wcs/85 | 5.94 dB | 3.88 dB | **4.72 dB** | 4.83 dB |
| LNA NF max, ss/wcs/wcs/85 | 6.05 dB | 6.89 dB | 6.55 dB | 6.45 dB |
| LNA S11 max, ss/wcs/wcs/85 | −4.67 dB | −5.60 dB | −5.18 dB | |
| LNA S22 max, ss/wcs/wcs/85 | | −9.91 dB (misses −10) | −10.11 dB (passes) | |
| comparator t_dec, ss/typ/typ/−40 | 419.3 ps | 453.8 ps | **445.8 ps** | |
| comparator offset_sys, ss/typ/typ/−40 | 1.46 mV | 3.73 mV | **3.00 mV** | 3.26 mV |
| comparator hysteresis, ss/typ/typ/−40 | 2.90 mV | 3.45 mV | 3.30 mV | |
| comparator offset_mean, ss/typ/typ/−40 | | 9.71 mV | 7.95 mV | |

The per-element corner is within 0.11 dB (S21) and 0.26 mV (offset_sys) of the whole netlist
extracted in the kit's style; the rest is the per-net R factor (inside a net the kit moves vias
×2.2 and metal ×1.2, the factor is the net's mean). Wall time: LNA check 216 s (DRC 54 s,
layout to PEX 81 s), comparator check 587 s, on a loaded machine (load 5–8 on 8 cores).

**Pairing** (each laid-out block's spec.yaml, `rc_corners`, keyed by the MOS corner):
`{tt: typ, ss: cmax_rmax, ff: cmin_rmin, sf: typ, fs: typ}` — slow devices with the slow
interconnect (the kit's hrhc: the largest R·C), fast with the fast (lrlc), typical and the mixed
corners with typical. Bounding, not a physical wafer: the kit's styles raise metal, cut and
dielectric together. spec.load refuses an unknown rc name or a MOS corner left out.

**Where it is applied.** `flow.extracted` ends with `rc_corners.parametrize(text, subckt)`
(above) — after the block's hook (the LNA's prepare_extracted reads the plain values; its
drop_floating removes the rppd bodies' capacitors, whose `*rc` lines are then counted unused: 77
on the LNA) and after every parser of the PEX text. Not rewritten: the 1 mΩ pin joins
(`Rpin…`), device lines (their own model sections), the MOS allowance's gate capacitors
(`Cpl_…`, verify/allowance.py), the LNA's route inductors (`Lr…`), and the stitched spiral
models, whose R, L and C are computed from the drawn geometry on the typical stack.
`pdk.Corner` carries `rc` (None for a schematic); `lib_lines()` adds the flags. `check --source
extracted` sets each corner's rc from the spec (and writes the pairs into record.yaml);
`lna.layout.ext_rows` and the comparator's `run_plan` (its t_dec sweep over MOS × T too) pair
the corners of an extracted netlist the same way. A deck with an extracted netlist at a corner
without rc fails in ngspice (`rc_h` undefined): nothing silently runs at typical. A kpex netlist
has no `*rc` lines: the flow's engine is Magic.

**Extraction time added** (`pex.extract` of the layout cell, Magic part; this machine, 8 cores,
load 6 from other work, two or three runs each): LNA 11.0–16.5 s before, 12.4–14.0 s now with
three Magic runs at once (`pex.MAGIC_JOBS`; process CPU 20 s before, 36–38 s now), 42–43 s one
run at a time (45 s CPU); comparator 1.2 s before, 1.7–2.0 s now, 3.7–4.0 s one at a time. Restricting the corner resistance runs to the nets
extresist splits saves nothing: Magic's `extresist include` takes the nets one at a time, and on
the LNA every labelled net is split (gnd alone has 2293 of the 3807 resistors), the time being
`extract do resistance; extract all` (~4.5 s) and extresist (~6 s) per style.

What it moved (the same extracted netlists, typ RC → the pair, per element now; the scalar's
in brackets; tt unchanged; before the MOS allowance rule, as above):

| block, corner | pair | typ RC → per element [scalar] |
|---|---|---|
| composite ss/wcs/wcs/85 | cmax_rmax | 7.897 → 7.875 GHz [7.864], −0.48 → −0.67 dB [−1.34] |
| composite ff/bcs/bcs/−40 | cmin_rmin | 8.629 → 8.656 GHz [8.666], 3.21 → 3.27 dB [3.53] |
| LNA ss/wcs/wcs/85 | cmax_rmax | S21 min 5.94 → 4.72 dB [3.88], NF 6.05 → 6.55 dB [6.89], S11 −4.67 → −5.18 dB [−5.60] |
| LNA ss/typ/wcs/−40 | cmax_rmax | S21 min 8.01 → 6.90 dB [6.06], NF 4.33 → 4.73 dB [5.01] |
| LNA ff/bcs/bcs/−40 | cmin_rmin | S21 min 10.49 → 11.29 dB [11.49], NF 3.98 → 3.77 dB [3.73] |
| comparator ss/typ/typ/−40 (check --quick) | cmax_rmax | t_dec 419.3 → 445.8 ps [453.8], offset_sys 1.46 → 3.00 mV [3.73], hysteresis 2.90 → 3.30 mV [3.45] |

(LNA ff/bcs/bcs/−40: 11.29 dB is also the whole netlist extracted in the kit's lrlc style.)

Not covered: the wiring's temperature coefficient (TC1 of the metals 3400–3800 ppm/K, p. 14–15:
the extracted R is its 27 °C value at −40 and 85 °C, −23 / +20 % on metal), and the typical
line-width delta (Magic extracts drawn widths; a 0.16 µm Metal1 line is 0.136 µm at target).

## 6. The MOS layout allowance (issue 20): each gate capacitance counted once

The kit's MOS models take an instance parameter `pre_layout` (default 1,
sg13g2_moslv_mod.lib:67). At 1 its expressions in sg13g2_moslv_parm.lib add an allowance for
the layout: `dlq` (an intrinsic charge), `lov` (overlap) and, for rfmode=1 only, the fringe
`cfrw`. An extracted netlist holds the layout's own capacitance, so the allowance may count it
twice; Magic, on the other side, writes no contact-to-gate capacitance. `studies/allowance`
(README.md there has every table; `python studies/allowance/study.py`) measured the three
sides on our drawn fingers:

| per µm of finger width, per side (aF/µm) | nmos 3/0.2, rfmode 0 | pmos 3/0.13, rfmode 0 | nmos 4.19/0.13, rfmode 1 (LNA) |
|---|---|---|---|
| what the drawn finger has between gate and S/D (3-D field solve, fd2d on the ITF: contact plugs 63.0 / 59.3, Metal1 1.7 / 0.9, Via1 + Metal2) | 59 | 55 | 59 + outer fringe 136 = 194 (147…212 with the dielectric) |
| what Magic writes inside the device (gate–S/D) | 13 | 9 | 6 |
| what `pre_layout=1` adds over 0 (.op, each part switched alone; sat … off) | 131–217 | 134–248 | 181–201 |
| what the model has at `pre_layout=0` of the outer fringe | 199 | 100 | **1** |

- rfmode 0: the allowance is 2–4.5 times all the layout capacitance there is (mostly overlap,
  and in saturation 147 aF/µm of intrinsic Cgs from `dlq`, which no layout capacitance is).
- the RF NMOS: at 0 its model has no outer fringe; the allowance stands for outer fringe plus
  plug, and keeping 1 matches the field solve within −7…+4 %.

**The rule** (`shuntpeak/verify/allowance.py`, applied in one place: `flow.extracted`, for every
block, after the layout's hook — which marks the RF MOS — and before the RC corners):

1. `sg13_lv_nmos` with `rfmode=1`: `pre_layout=1` written on the finger, nothing added;
2. every other MOS: `pre_layout=0`, and per finger `Cpl_<inst>_d` (gate–drain) and
   `Cpl_<inst>_s` (gate–source) of **46 aF/µm × w**: the solved plug + Metal1 + Via1/Metal2
   less what Magic already writes inside the device (46.0 at L = 0.2 µm, 45.6 at 0.13 µm);
   device parasitics, not wiring: the RC corners leave them alone;
3. every finger: Magic writes the gate's area over the channel as poly capacitance to the
   substrate (`defaultareacap allpoly active 87.433` aF/µm², read from the kit's
   ihp-sg13g2-extract.tech), which the model's intrinsic charge already holds: the gate net's
   capacitance to the substrate is reduced by W·L·87.433 aF/µm² per finger (1.24 fF on the
   LNA's g1, 52 aF per comparator input finger). (An NMOS's; a PMOS's gate area comes off its
   well since issue 21, below.)

`allowance.violations(text, top)` lists every MOS that breaks the rule; `tests/test_allowance.py`
(each break planted and caught, a value 2e-4 off too) and the comparator's and LNA's layout
tests (every MOS of the flow's extracted netlists, nominal and planted fault) hold it.

### Issue 21: PMOS gate area and kit resistor heads

Two changes of the rule and one step of the flow (3d54302, found on the bias cell, whose `pg`
drives PMOS gates only: 12.6 fF of gate area against 4.9 fF to the substrate and 24.6 fF to vdd):

- **A PMOS's gate area comes off its well.** Magic writes a gate's area over the channel as
  poly capacitance to what lies under it: the substrate for an NMOS (`defaultareacap allpoly
  active 87.433`), the NWell for a PMOS (`defaultoverlap allpoly active nwell well`, the same
  87.433 aF/µm²), i.e. the PMOS's body net. Rule 3 now takes W·L·87.433 aF/µm² off the gate
  net's capacitance to the net under the gate: the substrate (NMOS) or the PMOS's body net
  (`allowance.apply` reports it as `gate_area_fF['<gate>|<net under it>']`); a gate on that net
  itself (a dummy) nothing. Before, a PMOS's share came off the gate net's substrate
  capacitance, a PMOS dummy's (gate on vdd) off vdd's. On the comparator (20 PMOS fingers,
  0.284 fF of PMOS gate area) clk 0.068, outp and outn 0.057 each, q and qb 0.011 each fF go
  back to their capacitance to the substrate and leave their coupling to vdd; vdd's own dummy
  gates (0.080 fF) no longer come off vdd's capacitance to the substrate. No signal net's total
  capacitance changes (its share moves between the substrate and vdd, both AC ground).
- **Kit resistors at `postsim=1`.** The kit's resistor models (resistors_mod.lib: rppd, rsil,
  rhigh) take an instance parameter `postsim` (default 0), their own switch for a post-layout
  netlist: at 1 the model leaves each head's contact share to the extraction (`rz = rzspec/w −
  rqrc/w`, rqrc = 4.5e-6 Ω·m: 9 Ω a head at w = 0.5 µm) and the heads' area and perimeter
  capacitance. Magic extracts the drawn heads (contacts and poly) as wiring resistance, so at
  0 they counted twice. Every kit resistor of an extracted netlist now carries `postsim=1`;
  rsil, whose rqrc is its whole rzspec, also `rqrc=3.5e-06` (`RZ_KEEP`: its r3_cmc model does not
  converge at rc = 0), keeping 1e-6 Ω·m a head. The LNA's rppd at tt (ngspice, `postsim` 0 → 1):
  Rd1 6/1.2 µm 63.56 → 62.06 Ω (−1.50, −2.4 %), RF1 622.4 → 613.4 Ω, RF2 1111.8 → 1102.8 Ω, Rd2
  426.6 → 422.1 Ω, Rb1/Rb2/Rb3/Rb5 −18 Ω (−0.1…−0.4 %): exactly 2·rqrc/w each.
- **Capacitor-only nodes dropped for every block** (`pex.drop_floating` in `flow.extracted`,
  before the layout's hook): a kit resistor's body, which Magic writes as a node held by
  capacitors only (§3, "What it leaves out"), whose parasitics the model carries. The LNA's hook
  did this already (no change there), the comparator has no such node; the composite loses R1's
  body (1.10 fF to gnd, 0.15 fF to out, 0.075 fF to vdd), and the four `*rc` lines of those
  capacitors are left unused (`tests/test_rc_corners.py` holds that they are exactly those).

**What it moved** (records re-measured on e629c3d: `python -m shuntpeak.blocks.lna.layout
--record`, flow 84 s, benches 50 s; `python -m shuntpeak check comparator --source extracted
--corners tt,extremes --quick --seeds 20 --workers 3`, benches 1643 s, then
`python -m shuntpeak.blocks.comparator.record`). LNA (no PMOS: the resistor rule alone), old
record (42b85c3) → new (Δ):

| corner (rc pair) | S21 min dB (≥ 12) | S11 max dB (≤ −9) | NF max dB (≤ 5) | S22 max dB (≤ −10) | flatness dB (≤ 3) | I mA (≤ 10) |
|---|---|---|---|---|---|---|
| tt_typ_typ_27C (typ) | 8.558 → 8.503 (−0.055) | −4.237 → −4.251 (−0.014) | 4.944 → 4.961 (+0.017) | −12.927 → −12.937 (−0.009) | 4.693 → 4.734 (+0.042) | 7.728 → 7.735 (+0.007) |
| ss_wcs_bcs_85C (cmax_rmax) | 4.737 → 4.716 (−0.021) | −5.221 → −5.232 (−0.011) | 6.507 → 6.521 (+0.014) | −9.992 → −9.993 (−0.000) | 5.470 → 5.500 (+0.030) | 6.883 → 6.894 (+0.011) |
| ss_wcs_wcs_85C (cmax_rmax) | 4.774 → 4.753 (−0.022) | −5.208 → −5.219 (−0.011) | 6.530 → 6.545 (+0.015) | −10.131 → −10.131 (+0.000) | 5.460 → 5.489 (+0.029) | 6.883 → 6.894 (+0.011) |
| ff_wcs_wcs_m40C (cmin_rmin) | 8.686 → 8.643 (−0.043) | −3.870 → −3.887 (−0.016) | 4.094 → 4.108 (+0.014) | −14.335 → −14.360 (−0.024) | 5.148 → 5.183 (+0.034) | 6.542 → 6.550 (+0.009) |
| ss_typ_wcs_m40C (cmax_rmax) | 6.954 → 6.899 (−0.054) | −4.807 → −4.819 (−0.012) | 4.716 → 4.734 (+0.018) | −11.740 → −11.743 (−0.003) | 5.415 → 5.451 (+0.036) | 6.577 → 6.583 (+0.006) |
| ff_bcs_typ_85C (cmin_rmin) | 10.365 → 10.341 (−0.024) | −3.864 → −3.870 (−0.006) | 5.197 → 5.211 (+0.014) | −15.746 → −15.755 (−0.008) | 3.610 → 3.657 (+0.047) | 10.277 → 10.302 (+0.024) |
| ff_bcs_bcs_m40C (cmin_rmin) | 11.342 → 11.280 (−0.062) | −3.599 → −3.614 (−0.015) | 3.759 → 3.778 (+0.020) | −16.919 → −16.955 (−0.036) | 4.315 → 4.345 (+0.031) | 8.644 → 8.648 (+0.004) |
| ss_bcs_wcs_85C (cmax_rmax) | 6.498 → 6.461 (−0.037) | −5.008 → −5.013 (−0.005) | 6.468 → 6.481 (+0.014) | −11.513 → −11.504 (+0.008) | 4.686 → 4.733 (+0.047) | 9.182 → 9.186 (+0.004) |
| ff_wcs_bcs_m40C (cmin_rmin) | 8.678 → 8.635 (−0.042) | −3.857 → −3.873 (−0.016) | 4.067 → 4.081 (+0.014) | −14.080 → −14.105 (−0.025) | 5.144 → 5.177 (+0.034) | 6.542 → 6.550 (+0.009) |
| ss_bcs_bcs_m40C (cmax_rmax) | 8.193 → 8.129 (−0.064) | −4.632 → −4.642 (−0.010) | 4.553 → 4.572 (+0.019) | −12.433 → −12.435 (−0.002) | 5.062 → 5.098 (+0.036) | 7.686 → 7.688 (+0.002) |
| ff_bcs_wcs_27C (cmin_rmin) | 11.301 → 11.251 (−0.050) | −3.702 → −3.714 (−0.012) | 4.489 → 4.507 (+0.018) | −16.849 → −16.884 (−0.035) | 3.928 → 3.964 (+0.036) | 9.527 → 9.533 (+0.005) |

The same extracted netlist without `postsim` (the rule before issue 21) reproduces the old record
within 0.007 dB and 0.011 mA (the bias cell beside the block changed in issue 21 too), so the
move is the rule's: Rd1's 1.5 Ω lower load, S21 min −0.03…−0.06 dB, NF +0.014…+0.018 dB. No
verdict changes; the misses at ff/bcs/typ/85 grow a little (current 10.277 → 10.302 mA, NF
5.197 → 5.211 dB) and S22 at ss/wcs/bcs/85 stays 0.007 dB short of −10 dB.

Comparator (no kit resistor: the PMOS gate area alone), old record (0ab8dd9) → new, the rows the
record holds for CI that moved (every other recorded row, t_dec, energy, offset_sys and the
kickback at tt among them, is the same to its four recorded digits):

| corner (rc pair) | row | old | new | Δ |
|---|---|---|---|---|
| tt/typ/typ/27 (typ) | v_meta (mV) | 0.007895 | 0.007887 | −8e−6 (−0.10 %) |
| ff/typ/typ/85 (cmin_rmin) | offset_sigma (mV) | 4.06 | 4.059 | −0.001 (−0.02 %) |
| ff/typ/typ/85 (cmin_rmin) | offset_mean (mV) | −2.045 | −2.046 | −0.001 (−0.05 %) |
| ff/typ/typ/85 (cmin_rmin) | kick_cm (mV) | 26.83 | 26.82 | −0.01 (−0.04 %) |
| ss/typ/typ/−40 (cmax_rmax) | v_meta (mV) | 3.236 | 3.237 | +0.001 (+0.03 %) |
| sf/typ/typ/85 (typ) | noise_sigma (mV) | 0.2728 | 0.2737 | +0.0009 (+0.33 %) |
| ff/typ/typ/−40 (cmin_rmin) | noise_agree | 0.9753 | 0.9683 | −0.007 (−0.72 %) |

Of the 77 rows × corners the run measured (`run_rows`), 54 are the same to four digits; the
largest relative moves are of figures near zero (v_meta 0.00049 → 0.00048 mV at ff/85 and
0.00033 → 0.00036 mV at ff/−40, hysteresis 0.0103 → 0.0100 mV at sf/27), noise_agree moves
by at most 0.007. No verdict changes. The record is the second of two such runs: the first ran
before e629c3d drew the bias cell's Rt in two segments (the kickback benches run on the
integrator it biases) and differed from it only in kick_diff at two corners, in the fourth digit.

Composite (through `flow.extracted`, the rule alone on the same Magic netlist, R1 rppd 2/4 µm
4.5 Ω lower and its body's capacitors dropped; `composite.ac_bench`, rc paired): tt 8.247 →
8.253 GHz, +1.551 → +1.522 dB; ss/wcs/wcs/85 (cmax_rmax) 7.882 → 7.887 GHz, −0.679 → −0.700 dB;
ff/bcs/bcs/−40 (cmin_rmin) 8.667 → 8.673 GHz, +3.280 → +3.240 dB. (§3's composite table and
`tests/test_pex.py` take `pex.extract`'s netlist without the flow's steps: unchanged.)
