# Device layout generators and physical verification

Part of issue 3. Code: `shuntpeak/layout/` (tech, common, mos, res, cap, cells,
devices_registry), `shuntpeak/verify/drc.py`, `lvs.py`, `devsweep.py`;
tests: `tests/test_layout_devices.py`.

## What is drawn

All geometry is our own gdstk drawing; the kit's PCell scripts were read only to learn
what the LVS deck recognises. Layer numbers come from the kit DRC deck's
`layers_def.drc`, rule values from `sg13g2_tech_mod.json` (`drc_rules`, the table the DRC
deck reads) and device limits from `sg13g2_tech.json` (`techParams`). Everything is on the
5 nm grid (checked by a test).

| generator | device | CDL line | pins |
|---|---|---|---|
| `mos.mos("n"/"p", w, l, ng, guard, gate_both)` | sg13_lv_nmos / sg13_lv_pmos | `M1 D G S B sg13_lv_nmos W=…u L=…u ng=… m=1` | D (Metal2 bus), G (Metal1), S (Metal1 bus, or Metal2 with gate_both), B (tap Metal1) |
| `res.resistor("rppd"/"rsil", w, l, s)` | rppd / rsil, s segments in series | `R<k> a b sub rppd w=…u l=…u` per segment | A, B, sub (ptap) |
| `cap.cmim(w, l)` | cap_cmim | `C1 T Bt cap_cmim w=…u l=…u` | T (TopMetal1), Bt (Metal5 tab) |

MOS: vertical fingers, S/D contact columns alternate S,D,S…; minimum-width fingers
(W/ng < 2·Cnt.c + Cnt.a) get dog-bone S/D pads. Gates join a contacted GatPoly bar above the
Activ; with `gate_both` (default when W/ng ≥ 5 µm) a second bar below, both Metal1 straps
joined at both ends (half the gate resistance). Drains: Via1 on each drain strip and Metal2
stubs to a Metal2 bus above the gate strap; sources: Metal1 bus below (or Metal2 with
gate_both). Body: a tap column at the left (ptap Activ+pSD for nmos; ntap in the NWell for
pmos); a second column at the right when the device is wider than the latch-up distance
LU.a/LU.b, and a closed ring (`guard`) when it is wider than twice that (found by the long
sweep: pmos W=120 L=1 ng=30 failed LU.a with one column).

rppd: PolyRes body, SalBlock (Sal.c over the body), pSD (Rppd.b), EXTBlock; GatPoly heads
whose contacts sit exactly Rppd.c from the SalBlock edge. rsil: PolyRes + RES body,
EXTBlock (Rsil.e), contacts Rsil.b from the body. Segments are joined by Metal1 links.
cmim: MIM on a Metal5 plate (MIM.c), Vmim array MIM.d inside the MIM edge at twice the
TopVia1 space (as the kit's cmim does), TopMetal1 over the cuts (TV1.d).

Shared helpers (`common.py`): `Cell` (gdstk cell + pins + CDL lines; `place()` adds a
subcell and its X line), `via(cell, lower, upper, region)` for any stack Metal1…TopMetal2
(enclosures, array spacing Vn.b1/Cnt.b1 for big arrays, minimum width and area per level),
`contacts()` (Cont on Activ/GatPoly with Metal1), `tap()`, `wire()` (straight/L on one
metal), `pin()` (shape on <metal>/2 and text on <metal>/25). Via stacks are DRC-checked as
`viastack_b<lower>_t<upper>_w<µm>_h<µm>` cells (1 = Metal1 … 7 = TopMetal2).

## Registry API (for other generators)

```python
from shuntpeak.layout import cells
cells.register_family("spiral", make_spiral)   # "spiral_n3_w6_s2.1_d60" -> make_spiral(n=3, w=6, s=2.1, d=60)
cells.register("composite", build_composite)  # fixed name
cells.write("composite")                       # build/layout/composite.gds + .cdl
```
A generator returns a `common.Cell` with `ports`, pins for every port and `cdl_lines`.
Modules named in `cells.PROVIDERS` (`shuntpeak.layout.spiral`, `shuntpeak.layout.composite`)
are imported on lookup, so registering at import time makes `python -m shuntpeak drc NAME`
work; a provider that fails to import is reported, not fatal for other cells.

## Cell names and commands

`python -m shuntpeak drc CELL`, `python -m shuntpeak lvs CELL`. CELL is a registry name
(`shuntpeak/layout/cells.py`): a family with tokens, e.g. `nmos_w10_l0.13_ng4`,
`pmos_w60_l0.13_ng4_guard`, `nmos_w4_l0.13_ng1_gb1`, `rppd_w1_l5_s3`, `rsil_w0.5_l2_s1`,
`cmim_w30_l30`; or a fixed name registered with
`cells.register(name, fn)`. Files go to `build/layout/<cell>.gds/.cdl` (cell name with
`.`→`p`), runs to `build/drc/<cell>/` and `build/lvs/<cell>/`.

- DRC: kit `run_drc.py` with its default tables (main + extra rules), `--antenna`,
  `--no_density` (density/fill belong to the finished tile). Violations read from the
  `_full.lyrdb` (antenna merged into it) and printed by rule; exit 0 only when there are none.
  No rule is waived or switched off.
- LVS: kit `run_lvs.py --run_mode=deep` against our CDL. Pass only on the deck's
  "Netlists match"; on a mismatch the extracted netlist is compared with the CDL and the
  differing ports, device counts and sizes are listed. Note: the deck merges series
  resistors on both sides before comparing, so for resistors these lists compare the raw CDL
  with the merged extraction (e.g. "rppd: CDL 3 vs layout 2" for a 3-segment cell with one
  segment shorted); the verdict itself is the deck's.

## Tests (`tests/test_layout_devices.py`)

- Fast: rule values and layer numbers equal the kit files; name parsing; every port has a
  pin shape and a /25 text; all vertices on grid; CDL lines; illegal sizes refused
  (W < 0.15, L < 0.13, W/ng off grid, rppd w < 0.5, rsil l < 0.5, cmim < 1.14 µm or above
  MIM.g area; a name token the generator takes no parameter for).
- Sweep (DRC 0 and LVS match per cell), short form `devsweep.SHORT` (12 cells: minimum
  nmos/pmos, guard ring, comparator input pair 16/0.2 ng8 and latch PMOS 3/0.13 ng2, LNA M1
  120/0.13 ng30, 60/0.13 ng4 (15 µm fingers, gate on both sides), long L 4/1 ng4,
  rppd 0.5×1 and 1×5×3 segments, rsil 0.5×0.5, cmim 5×5 and 30×30, and `demo_hier`, a MOS
  placed as a subcell with an X line, for the hierarchical path of `Cell.place`); plus
  DRC of three via stacks (Metal1→TopMetal2 3×3 µm, Metal1→Metal5 at minimum size,
  Metal5→TopMetal1). `SHUNTPEAK_LONG=1`:
  `devsweep.LONG`, 105 cells (nmos/pmos W 0.15–120 µm, ng 1–30, L 0.13/1, with rings; every
  LNA and comparator size; rppd/rsil w 0.5/1/2 × l 3 values × 1/3 segments; cmim 5×5 to
  30×30, 5×30 and 59×59 for the LNA's 5.2 pF).
- Planted faults: patches of the generators, `tests/faults/devices/<fault>.patch`, each
  applied by the test to a copy of the tree (`tests/planted.py`), where the real command runs
  on the cell the checkout's sweep also checks (two copies at a time); each test also
  requires that same cell to pass DRC and LVS in the checkout's sweep, so the failure is the
  patch's. The product holds no fault switch (`tests/test_planted.py` scans it).
  1. `devices/res_short`: Metal1 strap A→B round the resistor; `python -m shuntpeak lvs
     rppd_w1_l5_s3` in the copy fails (ports A|B merged).
  2. `devices/res_open`: first series link left out (`lvs rppd_w1_l5_s3`), `devices/mos_open`:
     drain bus cut (`lvs nmos_w4_l1_ng4`): LVS fails.
  3. `devices/mos_space`: S/D strips one grid step inside M1.b of the gate strap
     (`drc nmos_w4_l1_ng4`), `devices/res_space`: a link one grid step inside M1.b of the
     next head (`drc rppd_w1_l5_s3`): DRC fails and reports exactly {M1.b}.
  4. `devices/mos_size`: Activ drawn 10 % wider than the CDL's W (`lvs nmos_w4_l1_ng4`): LVS
     fails (W 4.4 vs 4.0 listed).
  The batch DRC's attribution is held against the two planted DRC runs: each faulty GDS
  written in its copy joins the checkout's batch and must get there exactly the markers its
  own run gave it, and no other cell any.

## Measured times (this machine, 8 cores, KLayout decks from PDK 0.3.0)

Per cell, one run at a time (`build/verify/sequential_times.json`):

| cell | DRC s | LVS s |
|---|---|---|
| nmos_w0.15_l0.13_ng1 | 14.2 | 3.4 |
| pmos_w60_l0.13_ng4_guard | 15.9 | 3.3 |
| nmos_w120_l0.13_ng30 | 14.0 | 3.2 |
| pmos_w120_l1_ng30 | 12.8 | 2.9 |
| rppd_w2_l20_s3 | 11.8 | 3.1 |
| rsil_w0.5_l0.5_s1 | 11.5 | 3.1 |
| cmim_w30_l30 | 11.9 | 2.8 |
| cmim_w59_l59 | 11.4 | 2.8 |

DRC is 11–16 s for every device cell, almost all of it the deck's fixed cost (≈ 900 rule
categories with extra + antenna rules); the device size hardly matters. LVS is ≈ 3 s.
DRC/LVS ≈ 4–5. In parallel processes: 2 workers pinned to 2 cores, DRC 15–23 s and LVS
4–7 s per cell; 6 workers on a shared 8-core machine, DRC 35–80 s per cell.

CI (short form, 2 cores, `SHUNTPEAK_JOBS=2 taskset -c 0,1 pytest tests/test_layout_devices.py`): 51 tests, 126–166 s wall over three runs (13 cells DRC+LVS, 2 DRC-only and 4 LVS-only fault cells, 3 DRC-only via stacks; the faults were generator parameters then). Budget 6 min.
Since issue 37 (planted faults as patches): 53 tests, 60 s wall on 2 pinned cores, one run
(the six patched copies, two at a time: DRC 15–16 s, LVS 4–5 s each in its copy; then the
sweep of the 13 cells, 3 via stacks and the two copies' faulty GDS).
Since issue 36 every cell's DRC is one KLayout run (`drc.run_drc_batch`: the 18 cells side by
side, 40 µm apart, flattened into one top cell, each marker given to the cell whose frame holds
it; one fault cell also checked alone must get the same markers; since issue 37 the two
planted DRC faults' GDS from their copies, each checked alone there): 13 s for all 18 on one core
(against 11–16 s a cell), 24 s for the whole file on 4 cores, 88 s of the 33.8-min CI run on 2
pinned cores beside the other process (`tests/costs.yaml`). The long form (`devsweep --long`)
takes the same path.
Long form (`python -m shuntpeak.verify.devsweep --long`, 6 workers): 114 jobs (105 cells
DRC+LVS, 6 fault cells — the sweep held them then; it checks real cells only since issue 37 —,
3 via stacks), all device cells DRC 0 and LVS match, faults caught;
552 s wall; per job DRC 16–30 s (mean 23.7 s), LVS 4.1–9.5 s (mean 6.1 s). A first long run
on a busier machine took 1283 s and found LU.a on four wide pmos with L = 1 µm (one tap
column more than 20 µm from the far diffusion): fixed by the second tap column / ring.

## The block flow: `check BLOCK --source extracted`

`shuntpeak/verify/flow.py` takes a block from its simulated netlist to the netlist its benches
run after extraction, and refuses at the first step that fails:

1. the block's layout cell (`blocks/BLOCK/layout.py: CELL`, whose name is the netlist's
   subcircuit) is built and written;
2. DRC on the kit's full deck (main, extra rules, antenna; density off for a block);
3. LVS against `verify/cdl.to_cdl(netlist)` — the CDL of the netlist the benches simulate
   (MOS with w/l/ng/m and `rfmode=1` where the RF model is simulated, rppd/rsil, cap_cmim,
   antenna diodes, each spiral a call of a subcircuit holding the kit's `inductor` line);
4. geomcheck: every drawn spiral is its model's geometry, and the drawn spirals are the
   netlist's spirals;
5. Magic PEX with the spirals black-boxed and their models stitched back (`verify/pex.py`);
   the capacitors of nodes only capacitors hold dropped (`pex.drop_floating`: Magic writes a
   kit resistor's body as such a node, which its model already carries, and a node without a
   DC path let the LNA's noise deck with the extracted bias cell find its operating point
   only by chance); then the layout's own `prepare_extracted` hook if it has one (the LNA
   marks the fingers drawn as RF MOS with `rfmode=1`), the device allowance
   (`verify/allowance.py`: MOS and kit resistors) and the RC corners.

The extracted netlist is merged from two Magic runs (`pex.extract_rc`, docs/extraction.md
§3.1): every capacitance from the capacitance-only run, devices and resistors from the
`extresist` run. (extresist's own netlist writes each net's couplings again as capacitance
to ground, and on an unlabelled net it splits drops the substrate capacitance and grounds
the couplings.) `tests/test_extraction.py` holds every net's totals of the extracted
composite, comparator and LNA against the capacitance-only run, within 1 %.

The composite cell carries the flow in CI: `check composite --source extracted --corners
tt,extremes` (DRC clean, LVS MATCH, geomcheck, PEX; peak 7.90–8.7 GHz over the corners).

## Block layouts from a floorplan held as data (issue 21)

`shuntpeak/layout/floorplan.py` is what the bias cell's layout (`blocks/bias/layout.py`) is
built from, and what the integrator's and squarer's layouts are meant to reuse:

* `Floorplan(sections=[Section(name, rows=[[part, ...], ...], ring=('p'|'n', net)), ...])`:
  sections stacked bottom to top, each a stack of rows of parts, left to right; a row of one
  part keeps that part's x = 0 on the block's axis (arrays are drawn about their own x = 0,
  so their mirror symmetry holds in the block); a section may have a guard ring (substrate
  tie, or well tie with its NWell) around its rows. `place(top, parts, plan)` copies the parts
  flat from their bounding boxes; no coordinate is typed.
* `Landing(net, metal, rect)`: where a route may end on a net's metal (an array row's Metal2
  track, a resistor head's or a MIM's via-stack pad). `route(top, landings, order, pins,
  area, keepouts)` routes each net as one maze tree (`layout/maze.py`) on Metal3/Metal4, 0.3 µm
  wide on a 0.5 µm grid with 0.3 µm beyond the metal space, ending at a grid point near each
  landing with a jog, a minimum-area pad and the Via2 down to a Metal2 landing; a net that
  finds no path moves to the front of the order and all nets are routed again; the notches a
  pad leaves against its own wire are closed (grown and shrunk by half the space); pins are
  drawn from the route's end to the named edge of the routing area.
* `res.chain([(kind, w, l), ...], dummies=True)`: resistor segments of mixed kinds (rppd and
  rsil) in one series chain with Metal1 links (the bias cell's Rt and Rs: no via in the
  core's degeneration), a dummy segment at each end tied to its own ptap column (the kit's LVS
  drops a device whose terminals are all one net from the layout, so no netlist lists it).
* `layout/render.py`: the one PNG renderer of the design notes.
