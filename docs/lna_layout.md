# LNA layout (issue 10)

Generator: `shuntpeak/blocks/lna/layout.py` (`CELL = "lna"`, in the cell registry, so
`python -m shuntpeak drc|lvs|geomcheck|pex lna` work); router: `shuntpeak/layout/maze.py`;
routing helpers: `shuntpeak/layout/route.py`. Tests: `tests/test_lna_layout.py`.
`make lna-layout` builds the cell and this picture, runs DRC, LVS, geomcheck, PEX and the
extracted check at tt and the recorded worst corners.

![LNA layout](img/lna_layout.png)

Area (sizing of 2026-12-16, `sizing.yaml` as committed): **820 × 464 µm = 0.381 mm²**
(the single-row floorplan it replaces: 1304 × 331 µm = 0.432 mm² on the same sizing).

## The state in one paragraph

The floorplan is now two-dimensional and the routes are short, narrow TopMetal2 wires from a
maze router: the wiring capacitance that the *routes* put on the internal RF nodes fell from
326 fF to 111 fF (34 %; d2 68 → 12 fF, g1 41 → 12 fF, s4 55 → 4 fF). DRC is clean on the kit's
full deck with antenna rules, LVS matches the netlist the benches simulate, every spiral is its
model, and the extracted netlist carries the routes' inductance and the closest spirals'
mutual inductance. **The extracted LNA still misses S21, NF, S11 and the flatness rows at every
corner** (tt: S21 min 3.8 dB against 13.9 dB schematic, NF 6.3 dB against 4.4 dB). What is left
is no longer the routing: 70–100 % of each internal node's wiring capacitance is inside the
device slots (the MOS finger strips and gate bars, the MIM bottom plates), set by the sizing.
Taking *all* wiring capacitance out brings the extracted S21 back to 13.3 dB; the rows need the
back-annotated re-size (section "What the re-size needs").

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

Route table (`python -m shuntpeak.blocks.lna.layout`): length, width, R, and per connection
its length and partial inductance.

| net | layers | length µm | R Ω | connections (to: µm, pH) |
|---|---|---|---|---|
| g1 | TM2 | 136 | 0.75 | Rb1 30/14, Da_g1 24/10, CF2 8/3, Lg 34/17, CF1 40/21 |
| d1 | TM2 | 76 | 0.42 | Lds 76/50 |
| s2 | TM2 | 135 | 0.74 | Lds 135/104 |
| d2 | TM2 | 132 | 0.73 | RF2 21/8, M2 42/21, Rd1 32/16, L2 37/24 |
| n_l1 | TM2 | 46 | 0.25 | L1 46/32 |
| t1 | TM2 | 112 | 0.62 | L3 112/97 |
| n_c3 | TM2 | 69 | 0.38 | L3 69/53 |
| g3 | TM2 | 45 | 0.25 | Rb3 18/7, M3 27/12 |
| d3 | TM2 | 56 | 0.31 | Rd2 10/3, L4 46/32 |
| n_l4 | TM2 | 20 | 0.11 | L4 20/8 |
| g4 | TM2 | 53 | 0.29 | Rb2 35/19, M4 18/8 |
| s4 | TM2 | 79 | 0.43 | M5 19/9, Co 60/37 |
| n_f1 / n_f2 | TM2 / TM1+TM2 | 30 / 78 | 0.17 / 0.46 | RF1 30/15 / RF2 78/44 |
| vdd | TM1+TM2, 3 µm | 900 | 3.36 | decaps, Rb2, M4, Rd2, M2 gate 237/163, L1 29/16 … |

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
| PEX (Magic, spirals stitched, + rfmode, route L, spiral mutual) | 113 devices, ≈ 3500 R, ≈ 1050 C, 76 route inductors, 1 coupled spiral pair | `python -m shuntpeak pex lna` / the flow | layout → PEX 81–98 s in the flow |

Planted layout faults (CI, `tests/test_lna_layout.py`, each against the same cell without the fault):

| fault | caught by |
| --- | --- |
| `lna_fault-turn`: Lg drawn with one turn fewer | geomcheck (`turns drawn`) and LVS (nr_r) |
| `lna_fault-rf1short`: Metal1 strap across RF1 | LVS |
| `lna_fault-fbopen`: RF2's d2 pad left unrouted (feedback open) | LVS |
| `lna_fault-m1space`: Metal1 one grid step inside M1.b of M1's gate via | DRC, exactly {M1.b} |
| netlist fault `m1_half_width`, drawn too (layout and netlist at half width) | the extracted benches at tt: S21 and S11 miss, S21 ≥ 2 dB below the nominal layout's |

## Extraction: route inductance and spiral mutual

`layout.prepare_extracted` (the flow's hook) after Magic + stitching:

1. `mark_rfmode`, `drop_floating` (as before);
2. `insert_route_inductance`: every route connection of an RF net or vdd **at least
   `L_ROUTE_MIN` = 30 µm long** gets its partial inductance (`route.bar_inductance` summed over
   its straight segments, `maze.Connection.L`) in series at the terminal it leads to: at a
   spiral's stitched port, at a device terminal (each of a MOS's m fingers gets m·L, the m in
   parallel being L), or between a port and its net. 28 connections, 76 inductors (3–163 pH);
3. the mutual inductance of the **closest spiral pair**, L1–L4 (markers 20.4 µm apart), from
   the drawn strips of both spirals moved to their placements (`inductance.spiral_network`,
   Greenhouse/Neumann with signed port currents): **M = −47.9 pH, k = −0.018**. It is
   included: the two stitched models go into one subcircuit with K elements between their main
   inductors (one coefficient for the four pairs, set so that the models' mutual is M).

Their effect at tt (sp + noise benches): taking the route inductances out moves S21 min from
3.76 to 2.95 dB (the series L peaks the lossy RC nodes a little), i.e. they are not negligible
and stay in.

## Wiring capacitance per internal RF node (fF, to ground plus couplings, Magic)

"slot" is what each node carries inside its device slots alone (each slot extracted by itself:
MOS finger strips, gate bars, risers, pad stacks, MIM plates and straps); "routes" is the
rest.

| net | old layout (one row) total | new total | slot | routes old → new |
|---|---|---|---|---|
| g1 | 77.3 | 48.5 | 36.7 | 40.6 → 11.8 |
| d1 | 47.6 | 31.2 | 24.4 | 23.2 → 6.8 |
| s2 | 30.0 | 35.2 | 22.8 | 7.2 → 12.4 |
| d2 | 103.7 | 47.3 | 35.3 | 68.4 → 12.0 |
| n_l1 | 16.2 | 11.9 | 6.9 | 9.3 → 5.0 |
| t1 | 20.4 | 10.4 | 0 | 20.4 → 10.4 |
| n_c3 | 36.0 | 39.2 | 27.1 | 8.9 → 12.1 |
| g3 | 46.8 | 30.3 | 25.2 | 21.6 → 5.1 |
| d3 | 34.4 | 18.4 | 13.9 | 20.5 → 4.5 |
| n_l4 | 44.6 | 34.5 | 29.5 | 15.1 → 5.0 |
| g4 | 45.3 | 32.5 | 27.1 | 18.2 → 5.4 |
| s4 | 101.7 | 51.0 | 47.0 | 54.7 → 4.0 |
| n_f1 / n_f2 | 37.5 / 13.2 | 31.1 / 17.9 | 24.6 / 8.2 | 12.9 → 6.5 / 5.0 → 9.7 |
| **sum** | **655** | **439** | **329** | **326 → 111 (34 %)** |

(Old layout: the single-row generator at the same sizing, measured before this change with
the same extraction.) The largest slot contributions: M1's drain strips against its source
strips and ring (15 fF d1–gnd), M2's drain against source strips (12 fF d2–s2), the MIM
bottom plates (Cc3 27 fF on n_c3, Cc2 30 fF on n_l4, CF1 20 fF on n_f1, Cc1 62 fF on in).

## Schematic and extracted, every row at every corner

`check lna --source extracted --corners tt,extremes --quick --workers 2` (the full bench set,
two-tone included; 2188 s for 10 corners on the shared machine at load 8–9, layout → PEX 73 s),
against the schematic check at the same corners; each cell is schematic → extracted, ✗ where
the extracted value misses the limit (sizing.yaml as committed in 00137cc; table written by
`python -m shuntpeak.blocks.lna.layout --compare SCH/lna_results.json EXT/lna_results.json`;
the check's own side-by-side datasheet is build/lna/lna_datasheet.md):

| corner | s21_min_db (dB) | nf_max_db (dB) | s11_max_db (dB) | k_min | idd_ma (mA) | delta_max | mu_min | s22_max_db (dB) | s12_max_db (dB) | s21_flat_db (dB) | nf_flat_db (dB) | iip3_dbm (dBm) | gd_spread_ps (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/typ/typ/27 | 13.9 → 3.76 ✗ | 4.4 → 6.33 ✗ | -9.59 → -3.19 ✗ | 2.61 → 14.1 | 7.97 → 7.68 | 0.866 → 0.857 | 1.06 → 1.06 | -16.1 → -13.2 | -41.9 → -44 | 1.51 → 8 ✗ | 0.503 → 1.94 ✗ | -17.1 → -14.8 | 22.3 → 37.9 |
| ss/wcs/bcs/85 | 11.2 → 1.01 ✗ | 5.46 → 7.78 ✗ | -8.95 → -3.46 ✗ | 3.62 → 19.2 | 7.11 → 6.88 | 0.877 → 0.871 | 1.05 → 1.06 | -13.4 → -10.9 | -41.9 → -44.8 | 2.13 → 8.61 ✗ | 0.805 → 2.46 ✗ | -16 → -13.8 | 18.6 → 36.9 |
| ss/wcs/wcs/85 | 11.3 → 1.04 ✗ | 5.52 → 7.8 ✗ | -8.83 → -3.45 ✗ | 3.57 → 18.4 | 7.11 → 6.88 | 0.833 → 0.826 | 1.08 → 1.09 | -13.7 → -11 | -41.7 → -44.8 | 2.01 → 8.6 ✗ | 0.847 → 2.46 ✗ | -15.9 → -13.8 | 19.2 → 37.5 |
| ff/wcs/wcs/-40 | 13.3 → 2.89 ✗ | 3.76 → 5.78 ✗ | -8.18 → -3.06 ✗ | 2.77 → 16.3 | 6.82 → 6.58 | 0.843 → 0.835 | 1.06 → 1.07 | -17.3 → -13.9 | -42.1 → -44.1 | 2.34 → 8.94 ✗ | 0.552 → 2.08 ✗ | -17.3 → -15 | 20.4 → 41.7 |
| sf/bcs/wcs/-40 | 15.2 → 5.11 ✗ | 3.71 → 5.28 ✗ | -9.46 → -3.12 ✗ | 1.98 → 8.42 | 8.22 → 7.9 | 0.851 → 0.841 | 1.06 → 1.07 | -16.2 → -14.1 | -41.8 → -43.6 | 1.01 → 7.58 ✗ | 0.459 → 1.64 ✗ | -17.7 → -15.4 | 25.2 → 40.6 |
| ff/bcs/typ/85 | 13.9 → 4.53 ✗ | 4.96 → 6.89 ✗ | -9.93 → -3.1 ✗ | 3.41 → 21.3 | 10.5 → 10 ✗ | 0.873 → 0.864 | 1.05 → 1.06 | -16.8 → -14.4 | -42.1 → -43.5 | 1.29 → 7.07 ✗ | 0.561 → 1.93 ✗ | -17 → -15.3 | 20.9 → 32.8 |
| ff/bcs/bcs/-40 | 15.7 → 5.86 ✗ | 3.61 → 5.09 ✗ | -10.2 → -2.95 ✗ | 2.07 → 10.6 | 8.92 → 8.55 | 0.895 → 0.887 | 1.04 → 1.04 | -16.1 → -15.2 | -42.2 → -43.4 | 1.38 → 7.6 ✗ | 0.522 → 1.6 ✗ | -18 → -15.6 | 23.7 → 39.9 |
| ss/bcs/wcs/85 | 13 → 3.1 ✗ | 5.25 → 7.39 ✗ | -9.18 → -3.32 ✗ | 3 → 15.2 | 9.46 → 9.08 | 0.846 → 0.837 | 1.07 → 1.08 | -15.1 → -12.4 | -41.5 → -43.8 | 0.964 → 7.45 ✗ | 0.55 → 2.11 ✗ | -16.4 → -14.5 | 22.8 → 36.7 |
| ff/wcs/bcs/-40 | 13.2 → 2.86 ✗ | 3.71 → 5.76 ✗ | -8.22 → -3.07 ✗ | 2.81 → 17.1 | 6.82 → 6.58 | 0.885 → 0.878 | 1.04 → 1.05 | -16.9 → -13.6 | -42.2 → -44.1 | 2.46 → 8.95 ✗ | 0.522 → 2.07 ✗ | -17.4 → -14.9 | 19.8 → 40.9 |
| ss/bcs/wcs/-40 | 14.9 → 4.81 ✗ | 3.75 → 5.35 ✗ | -9.33 → -3.18 ✗ | 2 → 8.16 | 7.95 → 7.65 | 0.85 → 0.84 | 1.07 → 1.07 | -16 → -13.6 | -41.6 → -43.7 | 0.994 → 7.62 ✗ | 0.448 → 1.66 ✗ | -17.7 → -15.4 | 25.3 → 40.6 |


Per row, worst corner, extracted (margin): S21 min 1.01 dB at ss/wcs/bcs/85 (−11.0 dB); NF max
7.80 dB at ss/wcs/wcs/85 (−2.80 dB); S11 max −2.95 dB at ff/bcs/bcs/−40 (−6.05 dB); S21 flatness
8.95 dB at ff/wcs/bcs/−40 (−5.95 dB); NF flatness 2.46 dB at ss/wcs/wcs/85 (−0.96 dB); current
10.05 mA at ff/bcs/typ/85 (−0.05 mA; the schematic misses there too, 10.49 mA). K, |Δ|, μ, S22,
S12, IIP3 and group delay pass at every corner (S22 worst −10.89 dB at ss/wcs/bcs/85, +0.89 dB).

Pad capacitance a tile may add (`pad_cap`, bench capacitor from the pin to ground, bisection to
2 fF, extracted netlist): at **out**, S22 stays ≤ −10 dB with up to **20 fF** at ss/wcs/bcs/85
(23 fF at ss/wcs/wcs/85, 49 fF at ss/bcs/wcs/85, 62 fF at tt, 70–96 fF at the fast and cold
corners); at **in**, none: S11 misses without any pad.

## Which parasitic costs what (tt)

`python -m shuntpeak.blocks.lna.layout --study --sizing SIZING.yaml` (sp + noise benches, quick
grids; each variant is the extracted netlist with one thing taken out of `.subckt lna`; 12.8 min
with the pad-capacitance search):

| netlist (tt) | S21 min | S21 max | NF max | S11 max | S22 max | S21 at 10 GHz |
|---|---|---|---|---|---|---|
| schematic | 13.91 | 15.35 | 4.40 | -9.63 | -16.09 | 14.4 |
| extracted | 3.76 | 11.76 | 6.33 | -3.19 | -13.20 | 4.9 |
| no wiring C | 13.14 | 14.46 | 5.05 | -8.39 | -17.46 | 13.9 |
| wiring R shorted | 6.43 | 13.65 | 5.30 | -2.07 | -13.43 | 7.7 |
| no route L | 2.90 | 11.45 | 6.48 | -4.75 | -10.54 | 3.9 |
| no C, R shorted | 15.23 | 16.89 | 4.33 | -7.07 | -22.33 | 16.7 |
| no C on g1 | 5.08 | 11.75 | 5.70 | -4.38 | -13.27 | 6.1 |
| no C on d1,s2 | 3.96 | 11.71 | 6.21 | -3.20 | -13.23 | 5.1 |
| no C on d2 | 4.01 | 11.79 | 6.25 | -3.22 | -13.34 | 5.3 |
| no C on n_l1 | 3.78 | 11.66 | 6.33 | -3.19 | -13.25 | 4.9 |
| no C on t1,n_c3 | 5.36 | 11.65 | 5.95 | -3.27 | -13.37 | 6.7 |
| no C on g3 | 4.80 | 11.89 | 6.08 | -3.19 | -13.21 | 6.0 |
| no C on d3 | 4.15 | 12.42 | 6.29 | -3.18 | -12.91 | 5.3 |
| no C on n_l4 | 4.98 | 12.70 | 6.19 | -3.30 | -13.55 | 6.1 |
| no C on g4 | 4.95 | 12.67 | 6.19 | -3.29 | -13.61 | 6.0 |
| no C on s4,out | 4.09 | 11.95 | 6.32 | -3.19 | -17.94 | 5.2 |
| no C on n_f1,n_f2 | 4.65 | 11.58 | 5.98 | -4.12 | -13.27 | 5.7 |
| no C on in,n_cc | 3.00 | 11.81 | 6.81 | -2.57 | -13.19 | 4.2 |
| no C on vdd | 4.38 | 12.04 | 6.22 | -3.22 | -13.68 | 5.5 |

- **Capacitance is what costs the gain**: without the wiring C the extracted S21 min is
  13.1 dB against 13.9 dB schematic (and NF 5.05 against 4.40 dB); with all wiring R shorted but
  the C kept it is only 6.4 dB. Wiring R costs the last 0.8–2 dB (source/drain strips, vias).
- **No single node dominates**: taking the C off one group of nets at a time gains 0.2–1.6 dB
  each; the largest: t1/n_c3 (+1.6 dB: the L3 lead, Cc3's bottom plate), g1 (+1.3 dB, and
  −0.6 dB of NF), n_l4 and g4 (+1.2 dB each: Cc2's plates), g3 (+1.0 dB). The C on in/n_cc
  *helps* S21 and S11 (it is part of the input match).
- The route inductance is not negligible and stays in: without it S21 min falls to 2.9 dB and
  S11 rises to −4.8 dB (the series L resonates part of the node capacitance).

## What the re-size needs (for the back-annotated sizing, with the coordinator)

The routes now put 111 fF on the 14 internal RF nets (34 % of the single-row layout's 326 fF);
the same nets carry 329 fF inside their device slots, which no floorplan removes:

- MOS finger wiring: with 4 µm fingers, M1's 27 drain/source strips, gate bars and ring carry
  d1 24 fF and g1 18 fF inside its slot, M2's 19 fingers 12 fF between d2 and s2. Fewer, wider
  fingers shorten that wiring per µm of W, at the cost of gate resistance (the model's rfmode
  gate resistance grows with the finger width);
- MIM bottom plates (Metal5, ≈ 7 aF/µm² plus fringe): Cc3 27 fF on n_c3, Cc2 30 fF on n_l4,
  CF1 20 fF on n_f1, Cc1 62 fF on in. Smaller DC blocks (where the band allows) or the plate
  swapped where the other side is less sensitive (the netlist decides, LVS follows);
- the sizing can take these as fixed node capacitances (the table above) and the route
  inductances (route table) and re-optimise; at tt S21 min needs +8.3 dB (3.76 → 12), NF −1.3 dB,
  S11 −5.8 dB, at the worst corners S21 +11 dB, NF −2.8 dB, S11 −6.1 dB.

On the re-size being made while this was written (the uncommitted sizing.yaml of 14:25, issue 8),
the same generator laid the LNA out without a change (DRC clean, LVS MATCH) and the extracted
tt S21 min was 7.56 dB against 14.87 dB schematic (NF 5.25 against 4.24 dB, S11 −5.0 dB).

## Reproduce

    python -m shuntpeak.blocks.lna.layout --png docs/img/lna_layout.png   # cell, routes, mutual
    python -m shuntpeak drc lna ; python -m shuntpeak lvs lna ; python -m shuntpeak geomcheck lna
    python -m shuntpeak pex lna
    python -m shuntpeak check lna --source extracted --corners tt,extremes --quick --workers 2
    python -m shuntpeak.blocks.lna.layout --study          # the table above (tt) + pad capacitance
    python -m shuntpeak.blocks.lna.layout --record         # tests/cases/lna_extracted.json
    make lna-layout
    .venv/bin/python -m pytest -q tests/test_lna_layout.py
