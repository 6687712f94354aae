## Layout (issue 11)

Generator `shuntpeak/blocks/comparator/layout.py` (registered as `sacomp`, the subcircuit
name the `--source extracted` flow needs, and as `comparator` for the command line); generic
helpers in `shuntpeak/layout/array.py` (finger rows with shared diffusion and dummies,
mirrored islands, Metal2 lanes, guard rings and tie strips, placement from bounding boxes,
Metal3 trunks with automatic cuts, symmetry measures); tests `tests/test_comparator_layout.py`.

    python -m shuntpeak drc comparator     # kit deck: main + extra + antenna, density off
    python -m shuntpeak lvs comparator     # against the CDL of the simulated netlist
    python -m shuntpeak pex comparator     # Magic, R and C
    python -m shuntpeak check comparator --source extracted --quick

![comparator layout](img/comparator_layout.png)

**Area** 12.96 × 42.76 µm = 554 µm² (bounding box, guard rings and well included; issue-11
sizing, measured on `layout.build()`; docs/comparator.md prints it from the drawn cell).

### Drawn from the simulated netlist

The generator reads `netlist.build().text` (the subcircuit the benches simulate) and draws
every device with its finger count and finger width from that text; the cell's CDL is
`verify.cdl.to_cdl` of the same netlist, the reference the extracted flow also uses. There
is no second copy of a size: changing sizing.yaml changes the drawing.

### Floorplan and matching

Bottom to top, x = 0 the symmetry axis. Every row is written as its left half; the right
half is the left reversed with nets and devices swapped (inp↔inn, dip↔din, outp↔outn,
sn↔sp, q↔qb; M1↔M2, M3↔M4, …), so each row is its own mirror image.

| section | rows (issue-11 sizing, as drawn) |
|---|---|
| A, p+ guard ring (vss) | tail `M0 │ M0` (two 6 µm fingers) · input row 1 `D M1 M1 │ M2 M2 D` · input row 2 `D M2 M2 │ M1 M1 D` · latch NMOS `D M3 M3 D │ D M4 M4 D` |
| B, n+ guard ring in NWell (vdd) | reset `M9 · D M7 M7 D │ D M8 M8 D · M10` · latch PMOS `D M5 M5 │ M6 M6 D` |
| L, output stage (NWell of B continued, p+ tie strip on top) | PMOS `M12 · M20 │ M18 · M14` (upside down) · NMOS `M11 M15 M15 · M19 │ M17 · M16 M16 M13` |

- **Input pair: cross-quad** (two rows, each device four fingers per row, the two rows
  exchanged): M1 and M2 have the same centroid in x (0) and in y (measured in the test).
  Finger 3 µm × 0.2 µm, S/D columns shared, source columns (tail) at both ends of each
  half-array.
- **Dummies** at both ends of every matched array (input rows, latch NMOS — also between M3
  and M4 —, latch PMOS, reset row): gate and outer column on the rail, inner column shared
  with the array's end column, same finger width and length as the array. They are devices,
  so the netlist carries them: `MD1` (tail side of the input rows, 4 fingers), `MD2`–`MD5`
  (latch NMOS ends on dip, din, outn, outp), added at the end of `comparator.spice.j2` with
  sizes from the array they end. The PMOS dummies have every terminal on vdd: the kit's LVS
  extraction drops such shorted devices (checked: with them in the CDL, LVS reports
  `MD6 W=6 L=0.13` unmatched), and they carry no signal, so they are not listed.
- **Cross-coupled pairs and resets mirrored** (M3/M4, M5/M6, M7/M8, M9/M10, M15/M16 at
  mirrored x, same y: measured in the test). The SR stage is reached from the latch only
  through the identical buffers M11–M14; its keepers sit next to the axis, so q/qb stay
  local.
- **Guard rings**: a closed p+ ring (Metal1 and Metal2 strapped, Via1 along every side)
  around section A, a closed n+ ring in the NWell around section B; section L is tied by
  the ring of B (its NWell) and a p+ strip along the top edge.

### Routing and symmetry

Each row has horizontal Metal2 lanes (S/D lanes below the Activ, gate lanes above) holding a
pair as mirrored left/right segments; vertical Metal3 trunks at mirrored x (pitch 0.65 µm;
clk on the axis) drop a Via2 on every track of their net they cross. A net with devices in
both halves (the cross-quad's dip/din and inp/inn, the cross-coupled gates outp/outn) has a
trunk in each half, joined by a short Metal4 bridge across the axis; the mirror net's
bridge runs one pitch above. Both trunks of a pair span the union of their lengths.

Measured on the drawing (`tests/test_comparator_layout.py`): for inp/inn, dip/din,
outp/outn, sn/sp and q/qb the total length, area and number of shapes per layer are equal
within one grid step (5 nm); every shape of the block has its exact mirror image on the mirror
net except the three Metal4 bridges (and their Via3) and the keepers' q/qb gate lanes.
Magic's capacitance extraction (no resistance; total to everything, and to each other):

| pair | C total (fF) | mutual (fF) |
|---|---|---|
| inp / inn | 6.58 / 6.59 | 1.55 |
| outp / outn | 11.04 / 11.02 | 2.33 |
| q / qb | 4.60 / 4.60 | 1.19 |

(issue-11 sizing; `pex.run_magic(..., plain=True)` on the drawn cell. sn/sp 2.73 fF each.)

Why exact mirror images matter here: adding capacitance to one latch node in simulation
moves the threshold by about 5 mV per fF of imbalance (outp/outn and dip/din alike). An
earlier version with whole-row lanes whose order alternated between the two input rows
(`AABB AABB` / `BBAA BBAA` interdigitation, per-net sums equal) had per-net totals equal
within 0.1 fF but couplings to tail and to the rails 0.3 fF apart, and a systematic offset
of +1.6 mV after extraction; the cross-quad with split lanes gives −0.53 mV (Magic C only)
and +0.04 mV (the flow's R + C netlist).

**Pins** (Metal3, at the block edge): inp, inn, clk and vss at the bottom edge (inp/inn
mirrored about the axis, facing the integrator; clk between them on the axis), outp, outn,
q, qb and vdd at the top edge.

### Checks and times (this machine, one run at a time)

| check | result | wall time |
|---|---|---|
| DRC, kit deck: main + extra + antenna, density off | 0 violations | 17 s |
| LVS against the simulated netlist (`to_cdl(netlist.build())`) | match (devices, W/L, ports) | 4 s |
| PEX, Magic (R and C) | 66 devices, 510 R, 222 C | 1 s |
| `pytest tests/test_comparator_layout.py` on 2 cores (`taskset -c 0,1`) | 11 passed | 36 s |

Planted faults in the tests (patches under `tests/faults/comparator/`, each applied to a copy
of the tree by tests/test_comparator_layout.py, which runs the real command there), each with
the nominal cell passing the same check: M3 drawn 40 % wider in the layout only (`wide`, `lvs
comparator`) → LVS fails (M3's W 1.4 times the netlist's, in the layout only); the clock trunk
cut between the tail switch and the input rows (`clk_open`, `lvs comparator`) → LVS fails; a
Metal1 tab in input row 1 one grid step inside M1.b (`space`, `drc comparator`) → DRC fails on
exactly {M1.b}. A geometric test also shows that the symmetry measure fails when one dip trunk
is drawn 0.5 µm longer.

### History: netlist change for the dummies (milestone-1 sizing, tt, `check comparator --quick`)

| row | unit | without dummies | with dummies |
|---|---|---|---|
| offset σ | mV | 3.265 | 3.201 |
| systematic offset | mV | 0.051 | 0.042 |
| offset mean | mV | −1.083 | −1.007 |
| kickback, differential | mV | 3.982 | 3.948 |
| kickback, common mode | mV | 59.45 | 58.59 |
| t_dec (10 mV) | ps | 205.1 | 209.5 |
| metastability overdrive | mV | 0.00009 | 0.0002 |
| noise σ | mV | 0.255 | 0.250 |
| noise check (S-curve / .noise) | | 1.027 | 1.060 |
| decision memory | mV | 0.049 | 0.040 |
| energy per decision | fJ | 184.7 | 195.4 |

The dummies add the gate overlap of five fingers to the latch nodes and the tail (+2 %
t_dec, +6 % energy; the simulated dummies also carry diffusion the layout shares with the
array, so this is an upper bound). No row changes materially.

### Issue-11 changes to the layout

- **q/qb keeper gate lanes one lane apart** (an empty Metal2 lane between them in both output
  rows). q and qb switch in opposite directions at the end of every decision, so their
  coupling counts twice (Miller) on the node that sets t_dec. Measured on the milestone-2
  sizing (Magic, plain C): q–qb 1.65 → 1.19 fF, q total 4.97 → 4.60 fF; extracted t_dec at
  ss/−40 °C 387 → 380 ps, at tt 305 → 300 ps.
- **One-finger dip/din reset**: M9/M10 (1 µm, one finger) sit in islands of their own at the
  reset row's ends; in one island with M7 the dummy's inner column would be dip, a PMOS the
  netlist does not hold (LVS mismatch, measured). The M7/M8 array has an all-vdd dummy at
  both ends of each half.
- **The netlist under check drawn** (`layout.cell_for(netlist)`, used by `verify/flow.py`):
  every device at the size that netlist gives it; a device whose fingers are wider than the
  others of its island (its mirror twin's, e.g. the planted fault `latch`,
  `tests/faults/comparator/latch.patch`: M3 40 % wider in the template) is drawn with those
  fingers at that width (`array.Island`), and LVS compares the drawing with that netlist; so
  the fault is extracted and simulated after layout (tests/test_comparator_layout.py runs
  `check comparator --source extracted --corners tt --quick --rows offset_sys` in the
  patched copy).
- Layout parameters tried on the milestone-2 sizing, extracted t_dec at ss/−40 °C (387 ps
  before): trunk pitch 0.9 µm 389 ps, lane pitch 0.6 µm 382 ps, rings 0.3/0.3 µm 387 ps;
  wider fingers of the pair and tail (8 fingers each) 392 ps. None is worth its area.

Per-net sensitivity of the extracted decision time at ss/−40 °C (milestone-2 sizing, each
net's wiring capacitance removed in turn from the flow's netlist, 387 ps with all of it):
outp/outn 347 ps, q/qb 341 ps, dip/din and tail 379 ps, sn 375 ps, clk 388 ps. The output
nodes and q/qb hold most of what the wiring costs; the schematic-vs-extracted tables per
corner are in docs/comparator.md (*After extraction*), generated from the extracted check.

### History: after extraction (tt, 27 °C), milestone-1 sizing

`check comparator --source extracted --quick` (DRC, LVS, PEX, then the benches on the
extracted netlist; 498 s on 2 processes):

| row | limit | schematic | extracted |
|---|---|---|---|
| offset σ (10 seeds) | ≤ 8 mV | 3.20 mV | 3.91 mV |
| systematic offset | ±1 mV | 0.042 mV | 0.042 mV |
| kickback, differential | ≤ 5 mV | 3.95 mV | 4.25 mV |
| t_dec, 10 mV | ≤ 300 ps | 209.5 ps | **354.0 ps** |
| noise σ | ≤ 1 mV | 0.250 mV | 0.189 mV |
| noise check | 0.75–1.25 | 1.06 | **0.55** |
| decision memory | ≤ 0.5 mV | 0.040 mV | **0.67 mV** |
| energy per decision | ≤ 250 fJ | 195 fJ | **312 fJ** |

(Offset σ after extraction is not like-for-like yet: Magic writes one instance per finger,
so the kit's per-instance mismatch is drawn 66 times instead of 26; see issue 11.)

Decision time, where it goes (decision deck at 10 mV, tt):

| netlist | t_dec |
|---|---|
| schematic | 209.5 ps |
| extracted devices only (R shorted, C removed) | 226 ps |
| extracted R, no C | 242 ps |
| Magic C only (`extract all`, no extresist) | 312 ps |
| flow netlist (R + C, `extresist`) | 354 ps |

The wiring capacitance, not resistance, costs the time, and most of it sits on the small
nodes of the output stage: removing the extracted capacitance of q/qb alone (5 fF each)
gives back 37 ps, of sn/sp (2.7 fF) 23 ps, of outp/outn (12.8 fF) 35 ps, of dip/din (11 fF)
10 ps (Magic C-only netlist, 312 ps with all of it).
In the schematic, 10 fF more on q and qb costs 50 ps, on sn/sp 39 ps, on outp/outn 17 ps:
the buffers (1 µm NMOS) and the SR stage (0.5/1 µm keepers) were sized for the 5 fF bench
load without wiring. Doubling the output stage's widths in the schematic with the
extracted node capacitances added as lumps gives 256 ps instead of 279 ps. The layout
variants tried (trunk pitch 0.6–1.0 µm, lane pitch up to 0.75 µm, rings 0.3 µm, the output
stage without a ring between its PMOS and NMOS rows) moved t_dec by at most 11 ps each.

The decision memory after extraction (0.67 mV) and the energy (312 fJ) follow from the same
wiring capacitance: the reset PMOS (2 µm, sized for full reset of the schematic's nodes in
0.5 ns) no longer reset outp/outn and dip/din completely, and the switched capacitance grows.

Extraction note: the flow's Magic netlist (`extresist` then `ext2spice extresist on`)
carries 131 fF of capacitance against 81 fF for `extract all` without extresist on the same
layout: extresist lumps each resistive net's total capacitance, couplings included, to
ground at its new nodes, and ext2spice still writes the coupling capacitors between those
nets, so couplings are counted twice (outn: 12.76 fF to ground in the flow netlist = its
total in the plain extraction, 12.78 fF, plus its couplings to vdd, outp, q, qb written
again: 19.78 fF in all). The flow's t_dec is therefore pessimistic by about 40 ps; 312 ps
(C only) still misses 300 ps.
(Since issue 19 the flow's netlist takes every capacitance from the capacitance-only run and
only devices and resistors from extresist: docs/extraction.md §3.1.)
