# LNA layout (issue 10)

Generator: `shuntpeak/blocks/lna/layout.py` (`CELL = "lna"`, in the cell registry, so
`python -m shuntpeak drc|lvs|geomcheck|pex lna` work); router: `shuntpeak/layout/maze.py`;
routing helpers: `shuntpeak/layout/route.py`. Tests: `tests/test_lna_layout.py`.
`make lna-layout` builds the cell and this picture, runs DRC, LVS, geomcheck, PEX and the
extracted check at tt and the recorded worst corners.

![LNA layout](img/lna_layout.png)

Area (sizing of a1c4a41, the issue-8 SLP re-size): **835 × 474 µm = 0.396 mm²** (on the
previous sizing, 00137cc: 820 × 464 µm = 0.381 mm², where the single-row floorplan it replaces
was 1304 × 331 µm = 0.432 mm²). The generator followed the re-size without a change.

## The state in one paragraph

The floorplan is now two-dimensional and the routes are short, narrow TopMetal2 wires from a
maze router: the wiring capacitance that the *routes* put on the internal RF nets fell from
326 fF to 111 fF (34 %; d2 68 → 12 fF, g1 41 → 12 fF, s4 55 → 4 fF). DRC is clean on the kit's
full deck with antenna rules, LVS matches the netlist the benches simulate, every spiral is its
model, and the extracted netlist carries the routes' inductance and the closest spirals'
mutual inductance. On the committed sizing (a1c4a41) the extracted LNA passes the current, NF
flatness, stability, S22, S12, IIP3 and group-delay rows at tt and every recorded worst corner,
and NF at the five cold corners, but **misses S21, S11 and gain flatness at every corner and NF
at six** (tt: S21 min 7.56 dB against 14.87 dB schematic, NF 5.25 against 4.24 dB, S11 −5.04
against −10.06 dB). What is left is no longer the routing: about three quarters of each
internal node's wiring capacitance is inside the device slots (MOS finger strips and gate bars,
MIM bottom plates), set by the sizing. Taking *all* wiring capacitance out brings the extracted
S21 back to 13.4 dB; the rows need the back-annotated re-size (section "What the re-size
needs").

**Second pass (issue 10, section "Closing the extracted gap"):** the series resistance was 2–3 Ω
per node (real wiring, not an extraction artefact: single Via1 per finger strip, the MIM
bottom-plate straps, the Metal1–3 rail); the committed layout (5b291a1) cuts it (M1's drain
1.90 → 1.31 Ω, its source to the gnd pin 2.55 → 1.28 Ω, Cc1's bottom plate 2.58 → 1.34 Ω):
extracted tt S21 min 7.56 → 8.43 dB, NF 5.25 → 4.99 dB (passes), S11 −5.04 → −4.39 dB. The
back-annotated re-size r1 reaches S21 11.55 dB, NF 5.32 dB, S11 −8.46 dB, flatness 0.51 dB after
a real extraction of its own layout, but its schematic is worse at the hot slow corners
(S21 10.76 dB, NF 6.21 dB at ss/wcs/wcs/85); the best balanced candidate h2 reaches 11.60 /
5.16 / −8.51 dB extracted at tt with the schematic 0.4 dB worse at ss/wcs/wcs/85 (S21 11.89,
NF 5.73 dB): none applied, the sizing is unchanged.

## What is drawn, and from what

Everything comes from `netlist.build()`: the generator parses the devices of `.subckt lna` in
the netlist text the benches simulate (names, nets, w/l/m, rfmode) and the `Spiral` objects;
no size is typed twice. `layout.cell_for(netlist)` draws any netlist of the block, and
`verify/flow.py` uses it: the layout checked and extracted is the one of the netlist under
check (a netlist fault such as `m1_half_width` is drawn too).

### Floorplan (positions from bounding boxes, no typed coordinates)

The ground rail (Metal1+2+3, 16 µm) is the spine of the block, signal flow left to right:

- **West:** the input spiral Lg, rotated so that its leads point east at the middle of the
  rail; its LB lead (g1) meets M1's gate pad, the first slot on the rail. The input capacitor
  Cc1 sits under Lg (mirrored: its top-plate pad faces Lg's LA lead, its bottom-plate pad, `in`,
  faces the left edge).
- **North of the rail:** device slots in the order `ROW` (M1, Rb1, Da_g1, CF2, CF1, RF1, RF2,
  M2, Rd1, Mb, Cc3, Rb3, M3, Rd2, Cc2, Rb2, M4, M5, Co, Mb5, Rb5); M1, M3, M4, Cc3, Cc2 drawn
  mirrored (`MIRROR_X`) so that each gate pad faces what feeds it. Above the slots, spirals L1
  (the stage-1 load, over M2/Rd1) and L4 (over M3/Cc2), leads pointing down at the rail.
- **South of the rail:** Lds (between M1 and M2), L2 and L3 (the T-section, side by side, so
  t1 runs between two leads on one side), leads pointing up (mirrored in y); the four
  decoupling MIMs hang under the rail (mirrored slots, bottom plate into the rail) east of them.
- Each row keeps its order; x positions are the least-squares fit to the wishes (each slot's
  anchor pad under the lead of the earliest spiral of its nets, each spiral over the pads and
  leads of its nets), isotonic regression alternated 8 times; north spirals sit `CHANNEL_H`
  (12 µm) above the tallest slot under their keep-out, south spirals the same below the rail
  or the hanging slots. Two spirals that meet at one device face each other across the rail
  (Lg/Lds at M1, L1/L2 at d2, L4/L3 around Cc3–M3).
- Keep-out: no metal but a spiral's own leads within `IND_KEEPOUT` = 10 µm of its IND marker,
  markers at least `SPIRAL_GAP` = 20 µm apart (tested, in both axes).

The sides and orders are the floorplan's topology (constants `SIDE`, `ROW`, `UNDER_WEST`,
`HANGING`, `MIRROR_X`); four other slot orders around the cascode were tried and measured by
route length (`ROW` as committed: 1067 µm over the 14 internal RF nets; the others 1091–1266 µm).

### Routing (`shuntpeak/layout/maze.py`)

A grid router (1 µm pitch) for multi-terminal nets: scipy Dijkstra on the grid graph of a
window around the connection (widened if needed), layer costs, via stacks where the layer
changes, staircases straightened into L-shapes. A wire of half-width h may run where no metal
of another net lies within the kit's space (+0.1 µm) + h on that layer and no keep-out within
h; a via's cuts keep the kit's cut space from every existing cut; a route lands *inside* a pad
(its square within the pad, no slivers); gaps narrower than the space between shapes of one
net are bridged (`gap_fill`, within the common projection only). Nets are routed in
`ROUTE_ORDER` (input and first stage first); a net that finds no path goes to the front and the
routing restarts (`ROUTE_TRIES`). Build time of the cell: 5–6 s (netlist, operating point from
cache, routing ≈ 2 s).

- RF nets: TopMetal2 (cost 1) and TopMetal1 (cost 1.4: lower, more capacitance), 2 µm wide
  (TopMetal2 minimum), extra cost over or under another net's plate or pad. The gate nets g1,
  g3, g4 may use TopMetal1 only without touching their own TopMetal1 (pad stacks, MIM top
  plates): a TopMetal1 piece then joins the gate through TopMetal2 only and adds no TopMetal1
  antenna area to it.
- vdd: TopMetal2/TopMetal1, 3 µm (13.5 mA at the EM corner; the tree R falls from 5.0 to 3.4 Ω
  against 2 µm).
- Bias nets (iref, vb5): Metal3/Metal4, 1 µm, under the RF routes.
- Widths: every wire and via stack at least the kit's EM width for the net's DC current at
  ff/bcs/typ/−40 °C/1.26 V × 1.25 (`route.em_width`, `route.stack`; tested).

Route table (`python -m shuntpeak.blocks.lna.layout`, sizing a1c4a41): length, width, R, and
per connection its length and partial inductance.

| net | layers | length µm | R Ω | connections (to: µm, pH) |
|---|---|---|---|---|
| g1 | TM2 | 134 | 0.74 | Rb1 30/14, Da_g1 25/11, CF2 8/3, Lg 33/16, CF1 38/20 |
| d1 | TM2, 3 µm (5b291a1) | 77 | 0.28 | Lds 77/48 |
| s2 | TM2, 3 µm (5b291a1) | 136 | 0.50 | Lds 136/100 |
| d2 | TM2 | 130 | 0.72 | RF2 20/7, M2 41/20, Rd1 32/16, L2 37/24 |
| n_l1 | TM2 | 46 | 0.25 | L1 46/32 |
| t1 | TM2 | 126 | 0.69 | L3 126/112 |
| n_c3 | TM2 | 69 | 0.38 | L3 69/53 |
| g3 | TM2 | 44 | 0.24 | Rb3 18/7, M3 26/12 |
| d3 | TM2 | 57 | 0.31 | Rd2 12/4, L4 45/31 |
| n_l4 | TM2 | 20 | 0.11 | L4 20/8 |
| g4 | TM2 | 53 | 0.29 | Rb2 34/18, M4 19/8 |
| s4 | TM2, 3 µm (5b291a1) | 81 | 0.30 | M5 20/8, Co 61/36 |
| n_f1 / n_f2 | TM2 / TM1+TM2 | 30 / 79 | 0.17 / 0.47 | RF1 30/15 / RF2 79/45 |
| n_cc, in, out | TM2, 3 µm (5b291a1) | 90, 71, 114 | 0.33, 0.26, 0.42 | Lg 90/67, Cc1 71/52, Co 114/95 |
| vdd | TM1+TM2, 3 µm | 933 (942 on 5b291a1) | 3.48 (3.51) | decaps, Rb2, M4, Rd2, Rb5, M2 gate 253/179, L1 29/16 (5b291a1: L1 258/206, M2 gate 33/16) |

### RF transistors, gate resistance (like-for-like)

The netlist simulates Mb, M1–M5 with `rfmode=1`; they are drawn as the kit's RF MOS (closed
p-tap ring, `rfnmos` text), gates contacted at both ends (`gate_both`, the model's ngcon=2).
The kit LVS extracts them as `rfmode=1` and compares the flag (the same layout against the
netlist without rfmode does not match: tested). Decision kept: **rfmode=1**, benches unchanged.
Magic writes one instance per finger without the flag; `mark_rfmode` puts it back on every
finger of an RF device (matched by model, drain/source, gate, body, L). The gate resistance is
then counted once: the poly under and beside the gate by the model (rfmode=1), the metal from
the gate bar on by the extraction.

### Ground, decoupling, pins

- Rail: Metal1+2+3 along the whole spine, via patches and substrate ties every 20 µm; every
  RF device's ring and ground source drop straight into it; hanging slots (decaps) drop into it
  from below.
- Decoupling: the netlist's four MIMs (4 × 71.1 µm square, 30.4 pF) hang under the rail at the
  east end. The route from them to M2's gate (the cascode's AC ground) is ≈ 350 µm of 3 µm
  TopMetal2/1, ≈ 0.27 nH: resonance with 30.4 pF at 1/(2π√(0.27 nH · 30.4 pF)) ≈ 1.8 GHz, below
  the band; in band that route is inductive (≈ 17 Ω at 10 GHz at M2's gate), and it is in the
  extracted netlist (route L below).
- Pins on TopMetal2 at the block edges: in and iref (left), out and vdd (right), gnd at the
  rail's east end (right edge).
- Fill: the spirals carry the kit's no-fill markers; the block draws no fill (tile's job).

## Checks (measured, load 6–9 on the shared 8-core machine)

| check | result | command | wall time |
| --- | --- | --- | --- |
| DRC, kit full deck + antenna, no density | **clean** | `python -m shuntpeak drc lna` | 63–77 s |
| LVS against the simulated netlist | **MATCH** (rfmode compared, spirals as subcells) | `python -m shuntpeak lvs lna` | 13–22 s |
| geomcheck | **PASS**, 6 spirals exactly their models | `python -m shuntpeak geomcheck lna` | < 2 s |
| PEX (Magic, spirals stitched, + rfmode, route L, spiral mutual) | 111–113 devices, ≈ 3550 R, ≈ 1050 C, ≈ 76 route inductors, 1 coupled spiral pair | `python -m shuntpeak pex lna` / the flow | layout → PEX 73–120 s in the flow |

Planted faults (CI, `tests/test_lna_layout.py`, each against the same cell without the fault):
each is a patch, `tests/faults/lna/<fault>.patch`, that the test applies to a copy of the tree,
where the real command runs on the registry cell `lna` (tests/planted.py).

| fault (patch) | command in the copy | caught by |
| --- | --- | --- |
| `lna/turn` (layout.py): Lg drawn with one turn fewer | `geomcheck lna`, `lvs lna` | geomcheck (`turns drawn`, Lg alone) and LVS (nr_r) |
| `lna/rf1short` (layout.py): Metal1 strap across RF1 | `lvs lna` | LVS |
| `lna/fbopen` (layout.py): RF2's d2 pad left unrouted (feedback open) | `lvs lna` | LVS |
| `lna/m1space` (layout.py): Metal1 one grid step inside M1.b of M1's gate via | `drc lna` | DRC, exactly {M1.b} |
| `lna/m1_half_width` (sizing.yaml), drawn too (layout and netlist at half width) | `check lna --source extracted --corners tt --quick --rows` (every row but IIP3: no two-tone bench) | S21 and S11 miss at tt, S21 ≥ 2 dB below the nominal layout's, M1's fingers extracted at half width (measured: S21 4.67 against 8.50 dB; the nominal extracted cell misses S11 at tt as well, −4.25 dB, so S21 is what tells the fault apart) |

CI (`tests/test_lna_layout.py`, 21 tests): the fast ones (CDL, slots and subcells, pins on the
edges, keep-outs, EM widths, routes and their R/L, placement follows the sizing, route
helpers, rfmode marking), DRC/LVS of the cell and the four planted layout faults (2 at a
time, each in its copy of the tree), the extracted flow for the nominal netlist (route L and
spiral mutual in the netlist) beside the extracted check of the planted `lna/m1_half_width` in
its copy (M1's fingers at half width there), and the CI benches (sp + noise,
quick grids; the two-tone bench is in `check` and `make lna-layout`) at tt and every recorded
worst corner against `tests/cases/lna_extracted.json` (S21/S11/S22 within 0.5 dB, NF 0.3 dB,
current 0.2 mA, same verdicts). The record carries the netlist's sha1 and its corners: after a
re-size or a new `extremes` record the test says so, and `python -m shuntpeak.blocks.lna.layout
--record` re-measures it (3 min). Runtime at load 6–9 on the shared machine, 2 workers: 18 tests in 259 s (fast ones, DRC/LVS and the layout faults), the extracted fixture and its 3 tests ≈ 2.5 min more (≈ 7 min for the file); measured on HEAD fcd9eb2: 19 + 3 passed in 405 + 139 s.

## Extraction: route inductance and spiral mutual

`layout.prepare_extracted` (the flow's hook) after Magic + stitching:

1. `mark_rfmode`, `drop_floating` (as before);
2. `insert_route_inductance`: every route connection of an RF net or vdd **at least
   `L_ROUTE_MIN` = 30 µm long** gets its partial inductance (`route.bar_inductance` summed over
   its straight segments, `maze.Connection.L`) in series at the terminal it leads to: at a
   spiral's stitched port, at a device terminal (each of a MOS's m fingers gets m·L, the m in
   parallel being L), or between a port and its net. 28 connections of 14–206 pH, 64
   inductors (a finger's m·L up to 376 pH). The extracted lines are found by model, w, l
   and nets; devices those cannot tell apart (the four decaps Cdec1–4) are told apart by
   position: each line goes to the device whose route end point is nearest its terminal's
   `*xy <node> <x> <y>` position (extresist's resistor nodes, written by pex in the
   flattened top cell's frame, the cell's own: on the LNA each decap's terminal is its MIM
   plate's centre and its route ends on that plate; verify/flow.py copies the `*xy` lines
   from pex's `.rc.spice` when the stitched netlist lacks them). Each decap now carries its
   own route's 57–59 pH; before issue 19 every decap got all four routes in series (4·L of
   each, ≈ 923 pH). S21 min at tt moved 8.40 → 8.51 dB, S11 max −4.33 → −4.21 dB (within
   the record's tolerance). Without the positions two identical devices are refused
   (LayoutError), one alone is not;
3. the mutual inductance of the **closest spiral pair**, L1–L4, from
   the drawn strips of both spirals moved to their placements (`inductance.spiral_network`,
   Greenhouse/Neumann with signed port currents): **M = −68.9 pH, k = −0.021** (sizing
   a1c4a41, markers 20.0 µm apart; −47.9 pH, k = −0.018 on 00137cc). It is
   included: the two stitched models go into one subcircuit with K elements between their main
   inductors (one coefficient for the four pairs, set so that the models' mutual is M).

Their effect at tt (sp + noise benches): taking the route inductances out moves S21 min from
7.56 to 6.53 dB (the series L peaks the lossy RC nodes a little): not negligible, they stay in.

## Wiring capacitance per internal RF node (fF, to ground plus couplings, Magic)

"slot" is what each node carries inside its device slots alone (each slot extracted by itself:
MOS finger strips, gate bars, risers, pad stacks, MIM plates and straps); "routes" is the
rest.

| net | old layout (one row) total | new total | slot | routes old → new | 5b291a1 total |
|---|---|---|---|---|---|
| g1 | 77.3 | 48.5 | 36.7 | 40.6 → 11.8 | 50.0 |
| d1 | 47.6 | 31.2 | 24.4 | 23.2 → 6.8 | 34.2 |
| s2 | 30.0 | 35.2 | 22.8 | 7.2 → 12.4 | 38.0 |
| d2 | 103.7 | 47.3 | 35.3 | 68.4 → 12.0 | 49.2 |
| n_l1 | 16.2 | 11.9 | 6.9 | 9.3 → 5.0 | 11.7 |
| t1 | 20.4 | 10.4 | 0 | 20.4 → 10.4 | 11.3 |
| n_c3 | 36.0 | 39.2 | 27.1 | 8.9 → 12.1 | 39.4 |
| g3 | 46.8 | 30.3 | 25.2 | 21.6 → 5.1 | 30.0 |
| d3 | 34.4 | 18.4 | 13.9 | 20.5 → 4.5 | 21.0 |
| n_l4 | 44.6 | 34.5 | 29.5 | 15.1 → 5.0 | 36.9 |
| g4 | 45.3 | 32.5 | 27.1 | 18.2 → 5.4 | 34.1 |
| s4 | 101.7 | 51.0 | 47.0 | 54.7 → 4.0 | 51.1 |
| n_f1 / n_f2 | 37.5 / 13.2 | 31.1 / 17.9 | 24.6 / 8.2 | 12.9 → 6.5 / 5.0 → 9.7 | 31.7 / 17.8 |
| **sum** | **655** | **439** | **329** | **326 → 111 (34 %)** | **456** |

(5b291a1: the committed sizing a1c4a41 on the layout with the Via1 half-strips, joined MIM
straps, Metal1–5 rail and 3 µm low-impedance routes; totals of Magic's C per net.)
(Measured on sizing 00137cc; old layout: the single-row generator at the same sizing, before
this change, with the same extraction. On a1c4a41 the new totals are within 1.5 fF of these:
routes 112 fF, slots 329 fF.) The largest slot contributions: M1's drain strips against its source
strips and ring (15 fF d1–gnd), M2's drain against source strips (12 fF d2–s2), the MIM
bottom plates (Cc3 27 fF on n_c3, Cc2 30 fF on n_l4, CF1 20 fF on n_f1, Cc1 62 fF on in).

## Schematic and extracted, every row at every corner

`check lna --source extracted --corners tt,extremes --quick --workers 2` on the committed sizing
(a1c4a41; the full bench set, two-tone included; DRC clean 73.9 s, LVS MATCH 13.4 s, layout →
PEX 96 s, 111 devices, 3566 R, 1053 C; 2108 s for 11 corners on the shared machine at load
8–9), against the schematic check at the same corners. Each cell is schematic → extracted, ✗
where the extracted value misses the limit (`python -m shuntpeak.blocks.lna.layout --compare
SCH/lna_results.json EXT/lna_results.json`; the check's own side-by-side datasheet, worst
corner per row, is build/lna/lna_datasheet.md):

| corner | s21_min_db (dB) | nf_max_db (dB) | s11_max_db (dB) | k_min | idd_ma (mA) | delta_max | mu_min | s22_max_db (dB) | s12_max_db (dB) | s21_flat_db (dB) | nf_flat_db (dB) | iip3_dbm (dBm) | gd_spread_ps (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ/27 | 14.9 → 7.56 ✗ | 4.24 → 5.25 ✗ | -10.1 → -5.04 ✗ | 2.75 → 7.09 | 7.69 → 7.42 | 0.859 → 0.851 | 1.07 → 1.07 | -15.5 → -12.5 | -39.4 → -44.9 | 0.831 → 4.81 ✗ | 0.473 → 0.868 | -18.7 → -16.5 | 15.9 → 22.8 |
| ss/wcs/bcs/85 | 12.2 → 5.08 ✗ | 5.28 → 6.32 ✗ | -8.64 → -5.45 ✗ | 2.92 → 9.26 | 6.89 → 6.67 | 0.871 → 0.864 | 1.06 → 1.07 | -12.3 → -10.2 | -39.4 → -45.7 | 1.34 → 5.1 ✗ | 0.725 → 0.998 | -17.7 → -15.4 | 11.4 → 27 |
| ss/wcs/wcs/85 | 12.3 → 5.1 ✗ | 5.34 → 6.35 ✗ | -8.56 → -5.44 ✗ | 2.87 → 8.93 | 6.89 → 6.67 | 0.825 → 0.817 | 1.09 → 1.1 | -12.4 → -10.3 | -39.3 → -45.6 | 1.25 → 5.11 ✗ | 0.766 → 1.01 | -17.5 → -15.4 | 11.5 → 26.7 |
| ff/wcs/wcs/-40 | 14.4 → 7 ✗ | 3.62 → 4.6 | -8.37 → -4.88 ✗ | 2.57 → 6.74 | 6.48 → 6.27 | 0.836 → 0.827 | 1.07 → 1.08 | -16.8 → -13.2 | -39.4 → -44.9 | 1.55 → 5.42 ✗ | 0.503 → 0.898 | -19.2 → -17 | 13 → 26.8 |
| ss/typ/wcs/-40 | 14.5 → 7.1 ✗ | 3.68 → 4.6 | -9.78 → -5.13 ✗ | 2.34 → 4.96 | 6.58 → 6.37 | 0.835 → 0.826 | 1.08 → 1.09 | -14.7 → -11.9 | -39.2 → -45 | 0.983 → 5.13 ✗ | 0.463 → 0.835 | -19.6 → -17.5 | 14.8 → 26.4 |
| ff/bcs/typ/85 | 14.9 → 8.4 ✗ | 4.59 → 5.81 ✗ | -10.3 → -4.98 ✗ | 3.42 → 14.3 | 10.2 → 9.77 | 0.867 → 0.858 | 1.06 → 1.07 | -17.6 → -14 | -39.3 → -44.1 | 0.834 → 4.03 ✗ | 0.361 → 0.906 | -18 → -16.1 | 18.5 → 13.8 |
| ff/bcs/bcs/-40 | 16.8 → 9.45 ✗ | 3.28 → 4.24 | -9.55 → -4.68 ✗ | 2.86 → 5.52 | 8.57 → 8.24 | 0.891 → 0.882 | 1.05 → 1.05 | -18.5 → -15.2 | -39.5 → -44.2 | 0.687 → 4.72 ✗ | 0.314 → 0.781 | -19.6 → -17.4 | 18.4 → 21.2 |
| ss/bcs/wcs/85 | 13.4 → 6.82 ✗ | 5.09 → 6.25 ✗ | -9.95 → -5.29 ✗ | 3.17 → 9.02 | 9.25 → 8.88 | 0.838 → 0.829 | 1.08 → 1.09 | -14.5 → -11.7 | -39.1 → -44.6 | 1.12 → 4.43 ✗ | 0.526 → 0.971 | -17.6 → -15.6 | 16.2 → 21.1 |
| ff/wcs/bcs/-40 | 14.3 → 6.98 ✗ | 3.57 → 4.57 | -8.37 → -4.88 ✗ | 2.62 → 7.06 | 6.48 → 6.27 | 0.879 → 0.872 | 1.05 → 1.06 | -16.4 → -13 | -39.5 → -45 | 1.64 → 5.41 ✗ | 0.474 → 0.887 | -19.3 → -16.9 | 12.7 → 27.2 |
| ss/bcs/bcs/-40 | 15.5 → 8.3 ✗ | 3.45 → 4.44 | -10.7 → -5.01 ✗ | 2.5 → 4.45 | 7.71 → 7.43 | 0.885 → 0.877 | 1.05 → 1.06 | -15.6 → -12.7 | -39.3 → -44.6 | 0.795 → 4.8 ✗ | 0.306 → 0.784 | -19.8 → -17.6 | 17.4 → 24.1 |
| ff/bcs/wcs/27 | 16.2 → 9.36 ✗ | 3.94 → 5.03 ✗ | -10.2 → -4.79 ✗ | 3.04 → 8.02 | 9.45 → 9.06 | 0.848 → 0.837 | 1.07 → 1.08 | -18.6 → -14.9 | -39.4 → -44.2 | 0.786 → 4.37 ✗ | 0.316 → 0.839 | -18.9 → -16.9 | 19.3 → 16.8 |


Per row, worst corner, extracted (margin): S21 min 5.08 dB at ss/wcs/bcs/85 (−6.92 dB); NF max
6.35 dB at ss/wcs/wcs/85 (−1.35 dB); S11 max −4.68 dB at ff/bcs/bcs/−40 (−4.32 dB); S21 flatness
5.42 dB at ff/wcs/wcs/−40 (−2.42 dB); these miss. Passing: current 9.77 mA at ff/bcs/typ/85
(+0.23 mA), NF flatness 1.01 dB (+0.49), K ≥ 4.45, |Δ| ≤ 0.882, μ ≥ 1.052 (+0.052), S22 −10.16 dB
at ss/wcs/bcs/85 (+0.16 dB), S12 ≤ −44.1 dB, IIP3 ≥ −17.6 dBm (+2.4), group delay 27 ps.
On the previous sizing (00137cc) the same layout gave S21 min 3.76 dB at tt and 1.01 dB at
ss/wcs/bcs/85, NF 6.33 / 7.80 dB, S11 −3.19 / −2.95 dB (all 10 corners missed S21, NF, S11 and
both flatness rows).

Pad capacitance a tile may add (`pad_cap`: a bench capacitor from the pin to ground, bisection
to 2 fF, extracted netlist): at **out**, S22 stays ≤ −10 dB with up to **4 fF** at ss/wcs/bcs/85
(6 fF at ss/wcs/wcs/85, 39–53 fF at ss/bcs/wcs/85, tt and ss/typ/wcs/−40, 61–92 fF at the fast
corners); at **in**, none: S11 misses without any pad.

## Which parasitic costs what (tt)

`python -m shuntpeak.blocks.lna.layout --study` (sp + noise benches, quick grids; each variant
is the extracted netlist with one thing taken out of `.subckt lna`; 14 min with the
pad-capacitance search, load 8):

| netlist (tt) | S21 min | S21 max | NF max | S11 max | S22 max | S21 at 10 GHz |
|---|---|---|---|---|---|---|
| schematic | 14.87 | 15.69 | 4.24 | -10.06 | -15.52 | 15.2 |
| extracted | 7.56 | 12.37 | 5.25 | -5.04 | -12.45 | 7.7 |
| no wiring C | 13.43 | 14.61 | 4.89 | -9.55 | -14.18 | 14.1 |
| wiring R shorted | 9.98 | 14.24 | 4.37 | -3.41 | -13.51 | 10.4 |
| no route L | 6.53 | 11.98 | 5.47 | -6.26 | -10.25 | 6.7 |
| no C, R shorted | 15.30 | 17.12 | 4.18 | -7.13 | -17.16 | 16.9 |
| no C on g1 | 8.35 | 12.38 | 4.91 | -6.02 | -12.53 | 8.5 |
| no C on d1,s2 | 7.37 | 12.32 | 5.21 | -4.94 | -12.45 | 7.7 |
| no C on d2 | 6.62 | 12.45 | 5.40 | -5.09 | -12.35 | 7.2 |
| no C on n_l1 | 7.25 | 12.28 | 5.30 | -4.96 | -12.43 | 7.5 |
| no C on t1,n_c3 | 8.74 | 12.33 | 5.08 | -4.71 | -12.66 | 9.2 |
| no C on g3 | 8.46 | 12.54 | 5.13 | -4.78 | -12.47 | 8.8 |
| no C on d3 | 7.47 | 12.98 | 5.26 | -5.03 | -11.77 | 7.8 |
| no C on n_l4 | 8.45 | 13.10 | 5.19 | -5.38 | -13.02 | 8.6 |
| no C on g4 | 8.51 | 13.12 | 5.19 | -5.34 | -13.04 | 8.7 |
| no C on s4,out | 7.84 | 12.54 | 5.25 | -5.06 | -14.27 | 8.0 |
| no C on n_f1,n_f2 | 7.90 | 12.23 | 5.13 | -6.24 | -12.47 | 8.1 |
| no C on in,n_cc | 6.90 | 12.43 | 5.58 | -3.97 | -12.41 | 7.1 |
| no C on vdd | 7.90 | 12.64 | 5.22 | -5.00 | -12.86 | 8.2 |

- **Capacitance is what costs the gain**: without the wiring C the extracted S21 min is
  13.4 dB against 14.9 dB schematic (NF 4.89 against 4.24 dB, S11 −9.55 dB); with all wiring R
  shorted but the C kept it is 10.0 dB. Wiring R (strips, vias, routes) costs the last 1.5–2 dB
  and most of the remaining NF.
- **No single node dominates**, and the nodes do not add: taking the C off one group of nets
  at a time gains up to 1.2 dB (t1/n_c3 +1.2: the L3 lead and Cc3's bottom plate; g4 +1.0,
  n_l4 +0.9, g3 +0.9, g1 +0.8 dB and −0.34 dB of NF); on d2 and d1/s2 it *loses* gain (their
  capacitance is part of the peaking the sizing now relies on), and the C on in/n_cc helps S11.
- The route inductance is not negligible and stays in: without it S21 min falls to 6.5 dB and
  S22 to −10.25 dB.

## What the re-size needs (for the back-annotated sizing, with the coordinator)

The routes now put 112 fF on the 14 internal RF nets (a1c4a41; 111 fF on 00137cc, where the
single-row layout put 326 fF); the same nets carry 329 fF inside their device slots, which no
floorplan removes:

- MOS finger wiring: with 4 µm fingers, M1's drain/source strips, gate bars and ring carry
  d1 25 fF and g1 18 fF inside its slot, M2's 12 fF between d2 and s2. Fewer, wider fingers
  shorten that wiring per µm of W, at the cost of gate resistance (the model's rfmode gate
  resistance grows with the finger width);
- MIM bottom plates (Metal5, ≈ 7 aF/µm² plus fringe): Cc3 27 fF on n_c3, Cc2 30 fF on n_l4,
  CF1 20 fF on n_f1, Cc1 62 fF on in. Smaller DC blocks where the band allows, or the plate on
  the other side where that side is less sensitive (the netlist decides, LVS follows);
- the sizing can take the extracted node capacitances (table above, per slot and per route)
  and the route inductances (route table) as fixed parasitics and re-optimise. Needed at the
  worst corners: S21 +6.9 dB, NF −1.35 dB, S11 −4.3 dB, S21 flatness −2.4 dB; S22 has 0.16 dB.

## Closing the extracted gap (issue 10, second pass)

Tooling: `shuntpeak/blocks/lna/study_closure.py` (`extract`: the real flow on a sizing, benches at
tt; `annotate`: a candidate sizing on a base extraction's parasitics; `slp`: `sizing.slp` on the
back-annotated netlist). Back-annotation keeps one layout's extracted netlist (wiring R and C,
route inductance, the spiral pair's coupling) and swaps its devices for a candidate's: MOS finger
widths (finger counts fixed, ad/as scaled, pd/ps moved by 2Δw), rppd and cap_cmim w/l, the spiral
models (the pair keeps its k), and the MIM bottom plate's own wiring C scaled with the plate
(0.00649 fF/µm² + 0.0861 fF/µm of perimeter, fit to Magic on Cc1 and Cc3; CF1 and Cc2 within
1 fF). One tt evaluation is 4–5 s. Check on the candidate r1 below: back-annotated on the
committed-sizing layout S21 min 11.52 dB, NF 5.31 dB, S11 −8.48 dB; its own layout, really
extracted: 11.55 / 5.32 / −8.46 dB.

### Series resistance: extracted against hand values

Effective resistance (DC, Magic's R network, route inductors as shorts; `study_closure reff`)
from the net's labelled node to the fingers / the device terminal; hand values from the drawn geometry and the kit's
Magic extraction values (Metal1 110, Metal2–5 88, TopMetal1 18, TopMetal2 11 mΩ/sq; Cont 17 Ω,
poly contact 15 Ω, Via1–4 9 Ω, TopVia1 2.2 Ω, TopVia2 1.1 Ω a cut; no poly or diffusion sheet
resistance in the kit's `ngspice` extract style).

| path | extracted (a1c4a41 layout) | hand | where it is | 5b291a1 |
|---|---|---|---|---|
| g1 → M1's 26 gates | 2.97 Ω | ≈ 2.5–3 Ω | two Metal1 gate straps (0.26 µm × ≈ 18 µm, fed from the right side bar: ≈ 1.1 Ω), the 1.2 µm Metal2 riser (≈ 0.7 Ω), pad stack, 134 µm TopMetal2 route (0.74 Ω) | unchanged |
| d1 → M1's drains | 1.90 Ω | ≈ 1.6–1.9 Ω | one Via1 per drain strip (9 Ω / 13 = 0.69 Ω), contacts (0.12 Ω), 0.5 µm Metal2 bus, route 0.42 Ω | 1.31 Ω |
| s2 → M2's sources | 2.9–3.0 Ω | | one Via1 per source strip, 133 µm route at 2 µm (0.92 Ω) | 2.04–2.10 Ω |
| gnd pin → M1's sources | 2.55 Ω | ≈ 2.4 Ω | ≈ 1.6 Ω of it the 800 µm × 16 µm Metal1–3 rail (0.032 Ω/sq, 50 sq) to the pin at its east end | 1.28 Ω |
| in → Cc1's bottom plate | 2.58 Ω | ≈ 1.9 Ω | 75 µm × 4 µm Metal5 strap joined to the plate only at its far tab (1.6 Ω) + stack | 1.34 Ω |
| out → Co's bottom plate; n_c3 → Cc3's | 2.44; 1.69 Ω | | the same strap | 1.38; 1.01 Ω |

Like-for-like: no resistance is counted twice beyond two small items. (1) MOS: the kit's rfmode=1
model holds the poly gate (rshg 3 Ω/sq, ngcon=2) and rgo = 40 Ω a finger (48 Ω a finger, 1.85 Ω
for M1's 26); Magic adds no poly resistance, only the poly contacts (15 Ω a cut, ≈ 100 on M1's
straps: ≈ 0.15 Ω), so at most 0.15 Ω is counted twice if rgo holds the gate contact. The model
has no source/drain sheet resistance (rsh = rshd = 0): the extracted contacts, strips and vias
are the only S/D resistance. (2) rppd: the kit model carries its head resistance rzspec/w
(35 Ω·µm/w a head) and subtracts rqrc/w (4.5 Ω·µm/w) only with `postsim=1`, the part the
extraction is meant to supply; the extracted netlist runs with postsim=0 (Magic writes no flag),
so 4.5 Ω a head is counted twice on the 1 µm RF1/RF2 (9 of 626/1117 Ω, < 1.5 %) and 0.75 Ω a
head on Rd1 (1.5 of 63.6 Ω). postsim=1 also drops the body's area capacitance, which
`drop_floating` already removes from Magic's side, so the flag cannot simply be set; left as
is and stated. The 2–3 Ω per node are real wiring, not an extraction artefact.

Which R costs what (tt, committed sizing, a1c4a41 layout; each group's wiring R shorted alone,
`study_closure rshort`): gnd +1.03 dB S21 / −0.29 dB NF; d1,s2 +0.48 / −0.16; s4,out
+0.51 / −0.03; in,n_cc +0.25 / −0.24; g1 +0.17 / −0.14; every other net ≤ 0.1 dB. On the
committed layout 5b291a1 what is left: gnd +0.48 / −0.14, d1,s2 +0.35 / −0.12, s4,out +0.34,
g1 +0.18 / −0.15, in,n_cc +0.13 / −0.13 dB (S11 gets 0.3–0.4 dB worse with each: the
resistance is part of the input's real part).

### Layout levers (committed sizing, tt, sp + noise benches)

| layout | S21 min dB | NF max dB | S11 max dB | S21 flat dB | wiring C, 14 internal RF nets |
|---|---|---|---|---|---|
| a1c4a41 layout | 7.56 | 5.25 | −5.04 | 4.81 | 439 fF |
| + MIM bottom-plate strap joined to the plate along its side, rail on Metal1–5 with 2 × 12 µm via patches | 7.74 | 5.14 | −4.50 | 4.92 | 446 fF |
| + a Via1 column over each whole drain/source strip of the RF MOS (Metal2 stub over it) | 8.66 | 5.00 | −4.48 | 4.40 | 537 fF |
| + drain/source Metal2 buses and risers 1.5 µm (no change measured: reverted) | 8.67 | 5.00 | −4.48 | 4.40 | |
| + d1, s2, in, n_cc, s4, out routes 3 µm (TopMetal2) | 8.73 | 4.98 | −4.50 | 4.37 | 538 fF |
| **committed (5b291a1)**: Via1 columns over the half of each strip next to its bus (`mos(strap=0.5)`) | **8.43** | **4.99** | **−4.39** | **4.78** | 456 fF |

The full-length stubs put 25 fF more on d1, 18 on s2, 17 on d2 and 22 on s4 (drain and source
Metal2 stubs side by side at 0.25 µm) for the same resistance as the half-length ones (d1 1.29
against 1.31 Ω, s2 2.10 against 2.04–2.10 Ω); on the committed sizing that capacitance peaks d2
and buys 0.3 dB, but every re-size below wants less capacitance, so the half strap is committed.
`check lna --source extracted --corners tt --quick --workers 2` on 5b291a1 (189 s, DRC clean
53 s, LVS MATCH, 3807 R, 1056 C): S21 min 8.435 dB (−3.57), NF 4.987 dB (+0.013, passes),
S11 −4.395 dB (−4.61), flatness 4.783 dB (−1.78); every other row passes. The CI record
(`--record`) moves by +0.8…0.95 dB of S21, −0.24…−0.30 dB of NF and +0.6 dB (worse) of S11 at
every recorded corner: S11 loses real part with the resistance.

Every row at tt and the recorded worst corners on 5b291a1 (`check lna --source extracted
--corners tt,extremes --quick --workers 2`: 1469 s, DRC clean, LVS MATCH, 111 devices, 3807 R,
1056 C, layout → PEX 58 s; against `check lna --corners tt,extremes --quick --workers 2`, 52 s,
same 8 schematic misses as before; `layout --compare`):

| corner | s21_min_db (dB) | nf_max_db (dB) | s11_max_db (dB) | k_min | idd_ma (mA) | delta_max | mu_min | s22_max_db (dB) | s12_max_db (dB) | s21_flat_db (dB) | nf_flat_db (dB) | iip3_dbm (dBm) | gd_spread_ps (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ/27 | 14.9 → 8.43 ✗ | 4.24 → 4.99 | -10.1 → -4.39 ✗ | 2.74 → 9.68 | 7.69 → 7.56 | 0.859 → 0.853 | 1.07 → 1.07 | -15.5 → -12.8 | -39.4 → -44.8 | 0.82 → 4.78 ✗ | 0.472 → 0.884 | -18.7 → -17.2 | 15.9 → 18.8 |
| ss/wcs/bcs/85 | 12.3 → 5.86 ✗ | 5.28 → 6.05 ✗ | -8.64 → -4.83 ✗ | 2.93 → 11 | 6.89 → 6.78 | 0.871 → 0.866 | 1.06 → 1.07 | -12.3 → -10.3 | -39.5 → -45.3 | 1.29 → 5.1 ✗ | 0.725 → 1.02 | -17.7 → -16.1 | 11.3 → 23.7 |
| ss/wcs/wcs/85 | 12.4 → 5.88 ✗ | 5.34 → 6.07 ✗ | -8.56 → -4.83 ✗ | 2.88 → 10.7 | 6.89 → 6.78 | 0.825 → 0.819 | 1.09 → 1.1 | -12.4 → -10.5 | -39.4 → -45.2 | 1.2 → 5.11 ✗ | 0.766 → 1.04 | -17.5 → -16.1 | 11.5 → 23.2 |
| ff/wcs/wcs/-40 | 14.4 → 7.84 ✗ | 3.62 → 4.36 | -8.62 → -4.27 ✗ | 2.57 → 9.01 | 6.48 → 6.38 | 0.836 → 0.829 | 1.07 → 1.08 | -16.8 → -13.5 | -39.4 → -44.9 | 1.48 → 5.43 ✗ | 0.503 → 0.911 | -19.2 → -17.7 | 12.9 → 22.8 |
| ss/typ/wcs/-40 | 14.6 → 7.94 ✗ | 3.68 → 4.36 | -9.78 → -4.51 ✗ | 2.34 → 7.52 | 6.58 → 6.48 | 0.835 → 0.828 | 1.08 → 1.09 | -14.7 → -12.2 | -39.2 → -44.9 | 0.931 → 5.12 ✗ | 0.462 → 0.846 | -19.6 → -18.2 | 14.7 → 22.3 |
| ff/bcs/typ/85 | 14.9 → 9.32 ✗ | 4.59 → 5.52 ✗ | -10.6 → -4.32 ✗ | 3.42 → 15.8 | 10.2 → 9.98 | 0.867 → 0.86 | 1.06 → 1.07 | -17.6 → -14.6 | -39.4 → -44.1 | 0.821 → 3.99 ✗ | 0.36 → 0.936 | -18 → -16.7 | 18.4 → 9.61 |
| ff/bcs/bcs/-40 | 16.8 → 10.4 ✗ | 3.28 → 4 | -9.91 → -4.02 ✗ | 2.86 → 9.1 | 8.57 → 8.41 | 0.891 → 0.884 | 1.05 → 1.05 | -18.5 → -15.8 | -39.6 → -44.3 | 0.665 → 4.67 ✗ | 0.313 → 0.791 | -19.6 → -18.1 | 18.4 → 17.1 |
| ss/bcs/wcs/85 | 13.4 → 7.72 ✗ | 5.09 → 5.95 ✗ | -9.95 → -4.66 ✗ | 3.17 → 11.7 | 9.25 → 9.07 | 0.838 → 0.831 | 1.08 → 1.09 | -14.5 → -12 | -39.2 → -44.5 | 1.11 → 4.39 ✗ | 0.525 → 0.996 | -17.6 → -16.2 | 16.2 → 17.1 |
| ff/wcs/bcs/-40 | 14.4 → 7.83 ✗ | 3.57 → 4.34 | -8.62 → -4.27 ✗ | 2.62 → 9.28 | 6.48 → 6.38 | 0.879 → 0.874 | 1.05 → 1.05 | -16.4 → -13.3 | -39.5 → -45 | 1.57 → 5.42 ✗ | 0.473 → 0.9 | -19.3 → -17.6 | 12.6 → 23.4 |
| ss/bcs/bcs/-40 | 15.5 → 9.22 ✗ | 3.45 → 4.19 | -10.7 → -4.36 ✗ | 2.51 → 7.58 | 7.71 → 7.58 | 0.885 → 0.879 | 1.05 → 1.06 | -15.6 → -13.1 | -39.4 → -44.6 | 0.784 → 4.74 ✗ | 0.306 → 0.794 | -19.8 → -18.4 | 17.3 → 20 |
| ff/bcs/wcs/27 | 16.2 → 10.3 ✗ | 3.94 → 4.77 | -10.6 → -4.12 ✗ | 3.04 → 11.5 | 9.45 → 9.26 | 0.848 → 0.84 | 1.07 → 1.08 | -18.6 → -15.6 | -39.5 → -44.2 | 0.774 → 4.31 ✗ | 0.315 → 0.86 | -18.9 → -17.6 | 19.2 → 12.3 |

37 misses (a1c4a41 layout: 39): S21 min, S11 and flatness at all 11 corners, NF at 4 (was 6;
tt and ff/bcs/wcs/27 now pass). Worst per row: S21 5.86 dB at ss/wcs/bcs/85 (−6.14; was 5.08),
NF 6.07 dB at ss/wcs/wcs/85 (−1.07; was 6.35), S11 −4.02 dB at ff/bcs/bcs/−40 (−4.98; was
−4.68), flatness 5.43 dB at ff/wcs/wcs/−40 (−2.43). The less-degenerated first stage draws
more: the current at ff/bcs/typ/85 is 9.98 mA (+0.02 mA; 9.77 on the a1c4a41 layout), S22
−10.34 dB (+0.34), μ 1.050 (+0.050).

### Back-annotated re-size (candidates; none applied)

Sensitivities on the half-strap layout (back-annotated, committed sizing, ×0.8 / ×1.25 each,
`study_closure scan`): S21 min rises with L4 (+1.22 dB at ×1.25), L3 (+0.96, S11 −1.2),
M3 (+0.99, +0.32 mA), M2 (+0.77, no current), Lg ×0.8 (+0.66, NF −0.24, S11 −0.9) and
Mb ×0.8 (+1.27 dB for +1.37 mA); the DC blocks (Cc1, Cc2, Cc3, CF1, CF2) move every row by
≤ 0.15 dB even with their bottom plates scaled.

| candidate | how | extracted tt: S21 min / NF / S11 / flat (dB), I (mA) | schematic at tt and the ten extremes (quick benches) |
|---|---|---|---|
| committed a1c4a41 | | 8.43 / 4.99 / −4.39 / 4.78, 7.73 | worst S21 12.29 (ss/wcs/bcs/85), NF 5.34 (ss/wcs/wcs/85), S11 −8.56, I 10.19 (ff/bcs/typ/85) |
| c1 | Lg ×0.8, L3, L4, M2, L1 ×1.25 (back-annotated) | 11.69 / 4.41 / −4.85 / 2.51, 7.80 | its schematic S11 at tt is already −7.62 dB |
| r1 | SLP on the back-annotated netlist at tt only, margin 0.3, tt current capped at 7.8 mA (0.1 mA weighs as 1 dB), 371 evaluations, 1218 s | back-annotated 11.52 / 5.31 / −8.48 / 0.46; **its own layout extracted (DRC clean, LVS MATCH): 11.55 / 5.32 / −8.46 / 0.51, 7.89** | S21 10.76 (ss/wcs/wcs/85), NF 6.21, S11 −9.57 (every corner now ≤ −9.57: passes), I 10.46 |

r1 (sizing in `shuntpeak/blocks/lna/study_closure.yaml`) closes most
of the extracted gap at tt (S21 −0.45 dB, NF −0.32 dB, S11 −0.54 dB from their limits;
flatness, S22 −12.5 dB, K, μ pass) but its schematic is worse at the hot slow corners (S21 −1.5 dB,
NF +0.9 dB at ss/wcs/*/85; the supply current +0.27 mA at ff/bcs/typ/85), so by the task's rule
it is not applied. Its moves: M2 71.8 → 109 µm, M3 36.6 → 48.0, M4 45.4 → 37.8, M1 108.9 → 111.2 and Mb 2.5 → 2.79 µm
(mirror ratio 43.6 → 39.8), Rd1 63.6 → 40.0 Ω, RF1 626 → 405 Ω, RF2 1117 → 520 Ω,
Rd2 428 → 346 Ω, Cc2 3.11 → 1.45 pF, Cc3 2.81 → 1.76 pF, CF1 1.98 → 1.29 pF, Lg 1.087 →
0.908 nH, L1 4.87 → 4.19 nH, L3 1.81 → 2.17 nH, L4 1.865 → 2.52 nH, L2 0.327 → 0.392 nH.
The first stage trades gain for match and bandwidth (lower Rd1, RF1, RF2), the gain comes back
from M2/M3 and the peaking of L3/L4: at the hot slow corners that costs NF (M1's noise is less
amplified ahead of the feedback resistors' and M3's noise).

c2: the same SLP from r1 on r1's own extraction with the extracted rows at tt *and* at
ss/wcs/wcs/85, ff/wcs/wcs/−40, ff/bcs/typ/85 (14 variables, margin 0; 67 evaluations, 666 s,
stopped): worst margin −3.00 → −1.45, the extracted S21 min at ss/wcs/wcs/85 9.0 → 10.55 dB,
S11 −7.8 dB at ss/wcs/wcs/85 and ff/bcs/typ/85, and the supply current at ff/bcs/typ/85
11.24 mA (limit 10): it buys the hot corners' gain with current, and asks for Rd1 below 34 Ω,
where the 6 µm rppd (its EM width) is shorter than the kit's 0.5 µm.

h1: an apply-able candidate searched directly (`study_closure slp --held`): the extracted rows
at tt against their limits (tt current ≤ 7.8 mA) and the *schematic* at ss/wcs/wcs/85,
ff/wcs/wcs/−40, ff/bcs/typ/85 and ff/bcs/bcs/−40 held at the committed sizing's values
(S21 ≥ 12.29 dB, NF ≤ 5.34 dB, S11 ≤ −8.56/−8.62 dB, flatness ≤ 1.57 dB, current ≤ 10.19 mA,
μ ≥ 1.046), from the committed sizing on its layout (16 variables; 181 evaluations, 1066 s). It
stalls at a worst margin of −1.55 with four rows within 0.1 of each other: the extracted S21 and
S11 at tt, the schematic S21 at ss/wcs/wcs/85 and the current at ff/bcs/typ/85. Its own layout,
extracted: S21 10.43 dB, NF 5.37 dB, S11 −7.22 dB, flatness 1.84 dB; schematic worst S21
10.83 dB, NF 5.92 dB (ss/wcs/wcs/85), current 10.35 mA. Not applied.

| candidate | extracted tt S21 / NF / S11 / flat | schematic worst S21 / NF / S11 / I (quick benches, tt + extremes) |
|---|---|---|
| committed (a1c4a41) on 5b291a1 | 8.43 / 4.99 / −4.39 / 4.78 | 12.29 / 5.34 / −8.56 / 10.19 |
| r1 (own layout) | 11.55 / 5.32 / −8.46 / 0.51 | 10.76 / 6.21 / −9.57 / 10.46 |
| c2 (on r1's layout) | 11.90 / 5.11 / −8.24 / 2.00 | 12.40 / 5.68 / −6.96 / 11.24 |
| h1 (own layout) | 10.43 / 5.37 / −7.22 / 1.84 | 10.83 / 5.92 / −9.57 / 10.35 |
| **h2** (own layout) | **11.60 / 5.16 / −8.51 / 1.30** | 11.89 / 5.73 / −8.52 / 10.23 |

h2: the same held search started from r1 on r1's extraction (16 variables; stalled at a worst
margin of −0.43 after 99 evaluations, 652 s: the extracted S21 and S11 at tt, the schematic S21
at ss/wcs/wcs/85 and the current at ff/bcs/typ/85 within 0.03 of each other). Its own layout,
extracted (DRC clean, LVS MATCH; 54 s): S21 min 11.60 dB (−0.40), NF 5.16 dB (−0.16), S11
−8.51 dB (−0.49), flatness 1.30 dB, S22 −12.70 dB, 7.70 mA: the extracted LNA nearly passes at
tt. Its schematic (quick benches, tt and the ten extremes): tt S21 14.08, NF 4.78, S11
−10.62 dB; worst S21 11.89 dB at ss/wcs/wcs/85 (now 12.29–12.36: a new miss), NF 5.73 dB
there (now 5.34), S11 −8.52 dB at ff/bcs/bcs/−40 (now −8.56), current 10.23 mA (now 10.19),
flatness 1.20 dB (now 1.57), μ 1.046 (same). By the rule (the schematic at tt and the extremes
not worse than now) it is not applied: it trades 0.4 dB of hot-corner S21 and NF in the
schematic for ≈ 3 dB of extracted S21 and 4 dB of extracted S11 at tt. Its moves from a1c4a41:
M1 108.9 → 125.1 µm, M2 71.8 → 124.4, M3 36.6 → 49.0, M4 45.4 → 43.1, M5 84.4 → 79.4,
Mb 2.5 → 3.18 (mirror ratio 43.6 → 39.3), Rd1 63.6 → 35.0 Ω (the 6 µm rppd's floor is 34 Ω),
RF1 626 → 446 Ω, RF2 1117 → 456 Ω, Rd2 428 → 383 Ω, Rb5 9230 → 7961 Ω, Cc2 3.11 → 1.45 pF,
Cc3 2.81 → 1.76 pF, CF1 1.98 → 1.29 pF, Lg 1.087 → 0.908 nH, Lds 0.265 → 0.308 nH, L1 4.87 →
4.19 nH, L3 1.81 → 2.52 nH, L4 1.865 → 2.44 nH, L2 0.327 → 0.392 nH (Rb1 7134 → 3322,
Rb2 4937 → 7857 Ω, Cc1 8.40 → 7.39 pF: no effect). If the coordinator accepts the schematic
trade (S21 at ss/wcs/*/85 then misses by 0.1 dB, where it passes by 0.24 now), h2 is the sizing
to take; applying it re-opens the full-matrix record (spec.yaml extremes), the study_pvt
record, tests/cases/lna_extracted.json and the system chain.

h3: the held search from h2 on h2's extraction with Rd1 drawn 8 µm wide (`--rd1-w 8`, so that
Rd1 may go below the 6 µm rppd's 34 Ω): stalls at −0.44 after 101 evaluations (620 s), the
same four rows within 0.05 dB: the Rd1 floor is not what binds.

The candidates' sizings and figures: `shuntpeak/blocks/lna/study_closure.yaml`.

**What remains.** With this topology and the 1.2 V headroom, the parasitics of a real layout
(≈ 450 fF and 1–2 Ω per node on the 14 internal RF nets, ≈ 120 pH of route inductance in the
input loop) cost about 2 dB that the sizing can only buy back with the same currency the
issue-8 corners are short of: the first stage's gain (Rd1, RF1/RF2, M1's current) for S11 and
NF, the gain stage's current for S21 at the hot slow corners, and the supply current at
ff/bcs/typ/85, which is already 0.19 mA over. Every search above ends with the extracted tt rows
and the schematic hot corners short together (h1 ≈ 1.5 dB, h2 ≈ 0.4 dB). Closing it needs a structural change
(the issue-8 report's direction: a first stage that does not spend its V_DS on Rd1; both
corner-aware searches push Rd1 to or below 34 Ω, the least a 6 µm wide rppd gives at the kit's
0.5 µm minimum length, so the next step is a wider Rd1 or an inductive load alone), or less
wiring capacitance than a two-dimensional floorplan of these device slots gives (the slots are
≈ 75 % of it).

### Noticed: the benches' operating point is not unique

A back-annotated candidate whose text differed from another only in L2's lumped model (L2 ×0.85,
2 turns either way) ran its S-parameter bench at 14.2 mA where a plain operating-point deck of
the same text finds 7.8 mA (S21 min 3.7 dB instead of 11.7): the bench's `op` (gmin stepping,
the bias cell's beta multiplier beside the block, port sources V1/V2) can land in another
state. `study_closure` now refuses an evaluation whose bench current differs from the op
deck's by more than 1 mA. The committed benches (`rfbench`, `bias`) are not this task's files:
a `.nodeset` or a start-up check in the bench would make every check immune (for the
coordinator).

## The extracted LNA after issues 19 and 20 (extraction fidelity, allowance, RC corners)

The CI benches (`ext_rows`: rfbench quick grids, no two-tone) at tt and the recorded worst
corners; `sch` the schematic, `before` the record after issue 19's merged extraction and
per-decap route L (4e1a593), `allowance only` the MOS layout allowance rule (docs/extraction.md
§6) with the interconnect at typical, `RC only` the RC corner paired per spec.yaml without the
rule, `both` what `tests/cases/lna_extracted.json` held after issue 20 (`python -m shuntpeak.blocks.lna.layout
--record`; the attribution ran on the netlist before each coupling was placed at one node pair a
half, docs/extraction.md §3.1: the record of 42b85c3 differed from `both` by at most 0.01 dB; issue 21's
kit resistors at `postsim=1` moved it again by at most 0.064 dB, below the table). Issue 19's own change
(merged capacitance, decap L) moved every corner by less than 0.2 dB (tt S21 min 8.43 → 8.51 dB,
S11 −4.39 → −4.21 dB): on the LNA every labelled net was already split by extresist, and the old
correction was right there.

| corner (rc pair) | S21 min (≥ 12): sch / before / allowance only / RC only / both | S11 max (≤ −9): sch / before / allowance only / RC only / both | NF max (≤ 5): sch / before / allowance only / RC only / both | flatness (≤ 3): sch / before / allowance only / RC only / both | S22 max (≤ −10): sch / before / allowance only / RC only / both | I mA (≤ 10): sch / before / allowance only / RC only / both |
|---|---|---|---|---|---|---|
| tt_typ_typ_27C (typ) | 14.87 / 8.51 / 8.56 / 8.51 / **8.56** | -10.06 / -4.21 / -4.24 / -4.21 / **-4.24** | 4.24 / 4.96 / 4.95 / 4.96 / **4.95** | 0.82 / 4.74 / 4.69 / 4.74 / **4.69** | -15.52 / -12.89 / -12.93 / -12.89 / **-12.93** | 7.85 / 7.73 / 7.73 / 7.73 / **7.73** |
| ss_wcs_bcs_85C (cmax_rmax) | 12.29 / 5.91 / 5.96 / 4.68 / **4.73** | -8.64 / -4.67 / -4.70 / -5.19 / **-5.23** | 5.28 / 6.02 / 6.00 / 6.53 / **6.51** | 1.29 / 5.07 / 5.03 / 5.51 / **5.48** | -12.26 / -10.39 / -10.42 / -9.97 / **-10.00** | 7.04 / 6.94 / 6.94 / 6.88 / **6.88** |
| ss_wcs_wcs_85C (cmax_rmax) | 12.36 / 5.94 / 5.99 / 4.72 / **4.77** | -8.56 / -4.67 / -4.70 / -5.18 / **-5.21** | 5.34 / 6.05 / 6.03 / 6.55 / **6.54** | 1.20 / 5.06 / 5.02 / 5.51 / **5.47** | -12.44 / -10.54 / -10.57 / -10.11 / **-10.13** | 7.04 / 6.94 / 6.94 / 6.88 / **6.88** |
| ff_wcs_wcs_m40C (cmin_rmin) | 14.41 / 7.91 / 7.96 / 8.64 / **8.69** | -8.62 / -4.10 / -4.12 / -3.85 / **-3.87** | 3.62 / 4.34 / 4.32 / 4.11 / **4.09** | 1.48 / 5.38 / 5.34 / 5.19 / **5.15** | -16.81 / -13.61 / -13.65 / -14.29 / **-14.34** | 6.61 / 6.51 / 6.51 / 6.54 / **6.54** |
| ss_typ_wcs_m40C (cmax_rmax) | 14.56 / 8.01 / 8.06 / 6.90 / **6.95** | -9.78 / -4.33 / -4.36 / -4.78 / **-4.81** | 3.68 / 4.33 / 4.32 / 4.73 / **4.72** | 0.93 / 5.07 / 5.03 / 5.46 / **5.42** | -14.74 / -12.29 / -12.33 / -11.71 / **-11.74** | 6.72 / 6.63 / 6.63 / 6.58 / **6.58** |
| ff_bcs_typ_85C (cmin_rmin) | 14.94 / 9.42 / 9.47 / 10.32 / **10.36** | -10.63 / -4.12 / -4.15 / -3.84 / **-3.87** | 4.59 / 5.49 / 5.48 / 5.21 / **5.20** | 0.82 / 3.93 / 3.88 / 3.65 / **3.61** | -17.61 / -14.73 / -14.79 / -15.68 / **-15.75** | 10.42 / 10.21 / 10.21 / 10.28 / **10.28** |
| ff_bcs_bcs_m40C (cmin_rmin) | 16.82 / 10.49 / 10.54 / 11.29 / **11.34** | -9.91 / -3.81 / -3.83 / -3.58 / **-3.60** | 3.28 / 3.98 / 3.97 / 3.77 / **3.76** | 0.66 / 4.63 / 4.59 / 4.36 / **4.32** | -18.48 / -15.81 / -15.88 / -16.90 / **-16.92** | 8.75 / 8.60 / 8.60 / 8.64 / **8.64** |
| ss_bcs_wcs_85C (cmax_rmax) | 13.41 / 7.80 / 7.85 / 6.45 / **6.50** | -9.95 / -4.48 / -4.51 / -4.98 / **-5.01** | 5.09 / 5.92 / 5.91 / 6.49 / **6.47** | 1.11 / 4.33 / 4.29 / 4.73 / **4.69** | -14.45 / -12.10 / -12.14 / -11.48 / **-11.52** | 9.47 / 9.29 / 9.29 / 9.18 / **9.18** |
| ff_wcs_bcs_m40C (cmin_rmin) | 14.35 / 7.89 / 7.94 / 8.63 / **8.68** | -8.62 / -4.09 / -4.12 / -3.84 / **-3.86** | 3.57 / 4.31 / 4.30 / 4.08 / **4.07** | 1.57 / 5.38 / 5.35 / 5.19 / **5.14** | -16.42 / -13.37 / -13.41 / -14.04 / **-14.08** | 6.61 / 6.51 / 6.51 / 6.54 / **6.54** |
| ss_bcs_bcs_m40C (cmax_rmax) | 15.53 / 9.29 / 9.34 / 8.14 / **8.19** | -10.73 / -4.17 / -4.19 / -4.61 / **-4.64** | 3.45 / 4.17 / 4.16 / 4.57 / **4.56** | 0.78 / 4.70 / 4.66 / 5.11 / **5.07** | -15.61 / -13.11 / -13.15 / -12.40 / **-12.44** | 7.88 / 7.75 / 7.75 / 7.69 / **7.69** |
| ff_bcs_wcs_27C (cmin_rmin) | 16.23 / 10.41 / 10.46 / 11.25 / **11.30** | -10.60 / -3.92 / -3.94 / -3.68 / **-3.70** | 3.94 / 4.74 / 4.73 / 4.50 / **4.49** | 0.77 / 4.25 / 4.21 / 3.97 / **3.93** | -18.63 / -15.74 / -15.81 / -16.83 / **-16.85** | 9.65 / 9.47 / 9.47 / 9.53 / **9.53** |

The allowance rule moves the LNA little (+0.05 dB of S21): its RF NMOS keep `pre_layout=1`,
which the field solve supports (outer fringe plus plug); one plain MOS changes and the gate
areas leave the gate nets. The RC corners move the slow corners by −1.2…−1.4 dB of S21 and
+0.4…+0.6 dB of NF (cmax_rmax: the kit's hrhc per element), the fast ones by +0.7…+0.9 dB
(cmin_rmin). The gap to the schematic (6.3 dB of S21 at tt) is not the extraction's
bookkeeping: issue 25.

**Issue 21** (docs/extraction.md §6, "Issue 21: PMOS gate area and kit resistor heads"): every kit
resistor of an extracted netlist now carries `postsim=1`, so the rppd model leaves each head's
contact share (rqrc/w, 9 Ω a head at 0.5 µm) to the extraction, which holds the drawn heads. On the
LNA (eight rppd, no PMOS; its hook already dropped the rppd bodies' capacitors) Rd1 loses 1.5 Ω
of 63.6 (−2.4 %), RF1/RF2 9 Ω, Rd2 4.5 Ω, the bias resistors 18 Ω. Re-recorded on e629c3d
(`--record`, flow 84 s, benches 50 s): S21 min −0.02…−0.06 dB, S11 max −0.005…−0.016 dB, NF max
+0.014…+0.020 dB, S22 max −0.036…+0.008 dB, flatness +0.03…+0.05 dB, current +0.002…+0.024 mA
(tt S21 min 8.558 → 8.503 dB, ss/wcs/bcs/85 4.737 → 4.716 dB, ff/bcs/bcs/−40 11.342 → 11.280 dB).
The same netlist without `postsim` reproduces the issue-20 record within 0.007 dB and 0.011 mA
(the bias cell's own issue-21 changes beside the block), so the move is the resistor rule. No
verdict changes; the misses at ff/bcs/typ/85 grow a little (current 10.277 → 10.302 mA, NF
5.197 → 5.211 dB), S22 at ss/wcs/bcs/85 stays 0.007 dB short (−9.993 dB).

## Left open, noticed

- **Fill exclusion over the RF routes** is not drawn: with the kit's no-fill markers (x/23 of
  every layer) over the routes, Magic's extraction lost M2's gate connection to vdd (an
  anonymous node in place of vdd; measured, reverted). The spirals carry their markers (the
  extraction drops everything under IND). The tile must keep fill off the routes, or
  `verify/pex.py` must strip the markers before Magic.
- CI runs the sp and noise benches on the extracted netlist; the two-tone bench costs ≈ 3 min
  per corner on the extracted netlist (≈ 3500 resistors), so the full `check --source
  extracted` (35 min for 11 corners) is in `make lna-layout`, not in CI.
- Weakest routes of this floorplan: s2 (Lds → M2's source, 133 µm), t1 (L2 → L3, 126 µm), and
  vdd to M2's gate (253 µm, 179 pH).

## Reproduce

    python -m shuntpeak.blocks.lna.layout --png docs/img/lna_layout.png   # cell, routes, mutual
    python -m shuntpeak drc lna ; python -m shuntpeak lvs lna ; python -m shuntpeak geomcheck lna
    python -m shuntpeak pex lna
    python -m shuntpeak check lna --source extracted --corners tt,extremes --quick --workers 2
    python -m shuntpeak.blocks.lna.layout --study          # the table above (tt) + pad capacitance
    python -m shuntpeak.blocks.lna.layout --record         # tests/cases/lna_extracted.json
    make lna-layout
    python -m shuntpeak.blocks.lna.study_closure extract --sizing FILE --tag T   # real flow + tt benches
    python -m shuntpeak.blocks.lna.study_closure annotate --base T --sizing FILE   # back-annotated, 5 s
    python -m shuntpeak.blocks.lna.study_closure slp --base T [--held] [--corners SET] [--idd-max MA]
    .venv/bin/python -m pytest -q tests/test_lna_layout.py
