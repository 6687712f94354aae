# LNA layout (issue 10)

Generator: `shuntpeak/blocks/lna/layout.py` (`CELL = "lna"`, registered in the cell registry,
so `python -m shuntpeak drc|lvs|geomcheck|pex lna` work). Routing helpers for the next blocks:
`shuntpeak/layout/route.py`. Tests: `tests/test_lna_layout.py`. Picture and route table:
`python -m shuntpeak.blocks.lna.layout --png docs/img/lna_layout.png`.

![LNA layout](img/lna_layout.png)

Area (today's sizing): **937 × 264 µm = 0.247 mm²** (the row of six spirals sets the width;
L1 alone is 160 µm across).

## What is drawn, and from what

Everything comes from `netlist.build()`: the generator parses the devices of `.subckt lna`
in the netlist text that the benches simulate (names, nets, w/l/m, rfmode) and the `Spiral`
objects; no size is typed twice. A device added to the netlist gets a slot (MOS, rppd,
cap_cmim, dantenna) after the last slot it shares a net with; re-sizing moves and re-sizes
everything (tested: doubling M1 widens its slot and moves its neighbours).

- **Floorplan, signal flow left to right**: a row of spirals on top (each its own subcell,
  leads down), a routing channel, a row of device slots, a ground rail along the bottom.
  Slot order: Cc1, M1 (+Rb1, RF1, CF2, RF2 beside it), M2, Rd1, bias (Mb, Mc, Mp0, Mp1, Mb5),
  Cc3, Rb3, M3, Rd2, Cc2, Rb2, M4, M5, Co. Spirals: Lg, Lds, L1, L2, L3, L4.
- **Placement from bounding boxes**: both rows keep their order and their bounding boxes plus
  a gap (spirals `SPIRAL_GAP` = 20 µm between IND markers, slots 3 µm); each slot wants its
  anchor pad under the spiral lead of the same net (the earliest spiral in the signal flow:
  M1's gate under Lg, M2's source under Lds, Rd1 under L1, Cc3 under L3, Cc2 under L4), each
  spiral wants to sit over the pads of its nets; positions are the least-squares fit to the
  wishes under the order constraints (isotonic regression), alternated 6 times.
- **Channel**: RF nets and vdd are TopMetal1 trunks with TopMetal2 branches (TopVia2 at each
  junction, 2 × 2 cuts); bias nets (iref, np0, vb5) are Metal4 trunks with Metal3 branches
  underneath them. Trunks are placed as low as the slots under them allow ("skyline": short
  branches), above every trunk they must clear (a branch from a spiral lead and one from a
  pad in the same column), RF trunks `RF_SPACE` = 6 µm apart (sidewall coupling). Each
  spiral then sits just above the trunks and slots under its marker.
- **Keep-out**: no metal other than a spiral's own leads within `IND_KEEPOUT` = 10 µm of its
  IND marker (trunks end ≥ 12 µm below it: 10 µm lead + 2 µm); markers 20 µm apart, windings
  30 µm apart (tested).
- **Widths** (`route.py`): every trunk, branch, riser and via stack carries the net's DC
  current at the fast/cold/high-supply corner (ff/bcs/typ/−40 °C/1.26 V, simulated on the same
  netlist and cached, × 1.25 margin) within the kit's electromigration limits
  (`DCCURRENTDENSITY` of the kit LEF: Metal1 1, Metal2–5 2, TopMetal1 15, TopMetal2 16 mA/µm;
  Via1–4 0.4, TopVia1 1.4, TopVia2 10 mA per cut). RF trunks are sized for a resistance
  budget (0.3 Ω on n_cc, g1, d1, s2; 0.5 Ω on the other RF nets; 0.2 Ω on vdd), capped at
  4 µm: wider trunks add capacitance faster than they save resistance (see below).
- **RF transistors**: the netlist simulates Mb, M1–M5 with `rfmode=1`. They are drawn as the
  kit's RF MOS: a closed p-tap ring (0.78 µm) around the device with the text `rfnmos` on
  TEXT inside it (`mos_derivations.lvs`: p-tap ∪ its holes interacting with the text), gates
  contacted at both ends of every finger (`gate_both`, the kit model's `ngcon=2`), a 1.2 µm
  multi-cut gate via on the gate bar. The kit LVS extracts them as `sg13_lv_nmos … rfmode=1`
  and the plain ones (Mc, Mb5, Mp0, Mp1) as `rfmode=0` (checked in the extracted netlist),
  and **it compares the flag**: the same layout against the netlist without `rfmode` does not
  match (test). Decision: **keep rfmode=1**; the benches need no change.
- **Ground**: Metal1+2+3 rail (16 µm) under the whole row with via patches and substrate ties
  every 20 µm; every RF device's ring and ground source drop straight into it (Metal2 source
  bus, Metal1 ring), plain devices' tap columns too; the gnd pin is on the rail under M1.
- **Pins** on TopMetal2 at the block edge: in, iref on the left, out, vdd on the right, gnd at
  the bottom.

## Checks (measured)

| check | result | command | wall time |
| --- | --- | --- | --- |
| DRC, kit full deck + antenna, no density | **32 × Ant.b_TopMetal2 (M1's gates)**; clean with the antenna diode on g1 | `python -m shuntpeak drc lna` | 51–60 s |
| LVS against the simulated netlist | **MATCH** (rfmode compared) | `python -m shuntpeak lvs lna` | 7–8 s |
| geomcheck | **PASS**, 6 spirals exactly their models | `python -m shuntpeak geomcheck lna` | 1.8 s |
| PEX (Magic, spirals stitched) | 140 devices (128 MOS fingers), 3853 R, 1084 C | `python -m shuntpeak pex lna` | 3.9 s (Magic 2.3 s) |

(Times on the shared 8-core machine at load 12–16; build of the cell 1–2 s. `pytest
tests/test_lna_layout.py`: 17 passed, 1 long-form skipped, 137 s with 2 workers.)

The one DRC rule that fails is the antenna rule on g1: the Lg winding (TopMetal2, ≈ 5000 µm²)
is joined to M1's 16.6 µm² of gate, 300 × the area where Ant.b allows 200 ×. No routing can
fix it (TopMetal2 is the last layer); the netlist needs a protection diode on g1 (below).

Planted layout faults (all in CI, each against the same cell without the fault):

| fault (`lna_fault-…`) | caught by |
| --- | --- |
| `turn`: Lg drawn with one turn fewer | geomcheck (`turns drawn 3 != model 4`) and LVS (nr_r) |
| `rf1short`: Metal1 strap across RF1 | LVS |
| `fbopen`: RF2 not joined to the d2 trunk | LVS |
| `m1space`: Metal1 one grid step inside M1.b of M1's gate via | DRC, exactly {M1.b} |

## Extraction and post-layout S-parameters (tt, 27 °C, quick grids)

The extracted netlist is Magic's with two steps that make it like-for-like
(`layout.mark_rfmode`, `layout.drop_floating`): every MOS finger of an RF device gets
`rfmode=1` (fingers are matched to the netlist's devices by model, drain/source, gate, body,
L; 121 RF fingers, 7 plain), and the capacitors of nodes held by capacitors only (Magic's
rppd bodies; the kit's rppd model carries them) are dropped. Gate resistance is counted once:
the poly under and beside the gate by the model (rfmode=1: 2.31 Ω for M1's 32 fingers), the
metal from the gate bar on by Magic (3.0 Ω from g1's label to M1's gates). The model's value
is pessimistic for this drawing: silicided poly (7 Ω/sq, ITF) contacted at both ends gives
7 · 4/(12 · 0.13) ≈ 18 Ω per finger, 0.56 Ω for M1.

| row | schematic | extracted | Δ |
| --- | --- | --- | --- |
| S21 min, 3.1–10.6 GHz (dB) | 12.92 | −1.43 | −14.4 |
| S21 max (dB) | 16.72 | 10.75 | −6.0 |
| S11 max (dB) | −4.21 | −3.29 | +0.9 |
| S22 max (dB) | −11.76 | −6.86 | +4.9 |
| S12 max (dB) | −45.2 | −54.4 | −9.2 |
| NF max (dB) | 4.47 | 8.27 | +3.8 |
| NF min (dB) | 3.52 | 4.64 | +1.1 |
| supply current (mA) | 8.68 | 8.23 | −0.45 |

S21 per frequency (dB): 0.5/1/3/5/7/10 GHz

| netlist | 0.5 | 1 | 3 | 5 | 7 | 10 |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 12.8 | 14.2 | 16.1 | 16.7 | 16.4 | 14.5 |
| extracted | 10.8 | 11.6 | 10.9 | 8.6 | 4.8 | −0.9 |
| extracted, wiring C removed | 11.6 | 12.8 | 14.4 | 15.1 | 14.7 | 11.4 |
| extracted, wiring R shorted | 12.0 | 13.0 | 12.8 | 10.9 | 8.0 | 2.3 |
| extracted, both | 12.8 | 14.2 | 16.2 | 17.0 | 16.8 | 15.3 |

**The layout does not meet the gain and noise rows after extraction.** With both wiring R
and C removed the extracted netlist reproduces the schematic (devices and stitched spirals
are right); the loss is the wiring, mostly its capacitance: 50–100 fF to ground on each
internal RF node (d2 97 fF, g1 71, g3 51, g4 49, d1 47, s4 77 fF), against gate
capacitances of 17 fF (M3) and 30 fF (M4). Where it comes from: the MIM bottom plates on
gate nodes (Cc3 and Cc2's Metal5 plates are on g3 and g4, 14 fF each; CF2's on g1), the
trunks and branches (TopMetal1 fringe 37 aF/µm per edge, TopMetal2 31 aF/µm: a 100 µm
branch is 6 fF), and the long nets the spiral row forces (d2 is 359 µm: RF1/RF2 sit by M1,
L2 is four spirals to the right). The sizing has no room for any of it; it must be re-sized
with these parasitics (the issue's back-annotated sizing), and the netlist changes below
remove the worst of them.

Also in the extracted netlist but not yet inserted: the partial inductance of the long RF
trunks (route table: d2 380 pH, t1 87, d1 86, s4 65, g1 58, g3 56 pH; `route.bar_inductance`),
and the mutual inductance of neighbouring spirals, computed from the drawn rings (Neumann
integral, `layout.spiral_coupling`): k = 0.013 (Lg–Lds, Lds–L1, L3–L4), 0.011 (L1–L2,
L2–L3), windings 30 µm apart; negligible next to the wiring capacitance, not included.

## Changes the netlist / benches need (for the lead)

1. **Antenna diode on g1**: `XDa_g1 gnd g1 dantenna w=0.78u l=0.78u` (kit device, LVS
   extracts it), and the benches must load `.lib cornerDIO.lib dio_tt` (Corner.lib_lines does
   not). `layout.with_antenna_diodes()` makes that netlist; with it DRC is clean and LVS
   matches (tested). Without it DRC cannot be clean.
2. **MIM orientation**: the kit LVS tells the plates apart (swapping Cc3's nodes fails LVS),
   so the netlist decides where the 7 aF/µm² Metal5 bottom plate goes. Put the second node
   (bottom plate) on the low-impedance side: `XCc1 n_cc in`, `XCF2 g1 n_f2`, `XCc3 g3 n_c3`,
   `XCc2 g4 n_l4` (keeps 10–25 fF off n_cc, g1, g3, g4).
3. **Rd1 above the kit's current limit**: rppd allows 1.2 mA per µm of width (kit
   `rppdG2_ipspec`); Rd1 (w = 4 µm) carries 5.0 mA at tt and 5.6 mA at ff/−40 °C/1.26 V
   (4.8 mA allowed). Make it ≥ 6 µm wide (same R, longer).
4. **Supply decoupling**: the netlist has none, so the layout has none (LVS). Proposed:
   `XCdec vdd gnd cap_cmim w=70u l=70u` (7.4 pF). The generator already draws it (bottom plate
   into the rail); with the antenna diode and this decap the layout is DRC clean and LVS
   matches (measured: DRC 51.7 s clean, LVS MATCH). It lands after the last slot on vdd
   (beside M4/M5, 207 µm from the vdd pin): the 207 µm of TopMetal1 trunk between pin and
   decap (≈ 0.20 nH partial inductance) resonate with it at
   1/(2π√(0.20 nH · 7.4 pF)) ≈ 4.2 GHz, inside the band. That is the tile's supply
   inductance seen through the pin, damped by the decap's ESR only; to keep it out of the band
   the decap should be larger (≥ 4 × 7.4 pF moves it to ≈ 2 GHz) or split along the row
   next to each vdd load (L1, Rd2, M4), which `ROW` can name once the netlist holds them.
5. **verify/cdl.to_cdl** (used by `check --source extracted`) drops `rfmode`, writes spirals
   as flat inductor lines and refuses `dantenna`: against this layout its CDL does not match
   (measured). The kit compares rfmode, and the spirals must stay subcells (flow notes).
   `layout.cdl()` writes the reference that matches: M lines with `rfmode=1`, `X<L>` calls of
   `spiral_<name>` subcircuits holding the `inductor` line, `D… dantenna`.
6. **PEX for the benches**: the extracted netlist must go through `layout.mark_rfmode` and
   `layout.drop_floating` before simulation (flow.extracted does not yet).

## Device-level findings (EM) for the MOS generator

The generator's source/drain strips are 0.26 µm Metal1 with one Via1 at the drain end; a strip
carries two fingers' current. At the EM corner: M2 0.76 mA per strip, M4 0.50, M3 0.42, M1
0.38 mA, against 0.26 mA for the strip (Metal1 1 mA/µm) and 0.4 mA for the via. The strips
need to be wider (or strapped on Metal2 along their length) with more vias for M1–M4.

## Routing helpers (`shuntpeak/layout/route.py`)

`width_for(metal, current, length, r_max)`, `em_width`, `cuts_needed`, `stack(cell, lower,
upper, region, current)` (a via stack that checks its cut count against the EM limit),
`stack_region`, `path(cell, pts, layers, width, current)` (Manhattan path, via stacks where the
layer changes, EM check per segment; returns length, R and partial L), `bar_inductance`
(Grover/Ruehli), `mutual_filaments` (Neumann; checked against Grover's exact formula for
parallel filaments, 1 %). Data from the kit LEF (EM, router R) and ITF (thickness, sheet R).

## Reproduce

    python -m shuntpeak.blocks.lna.layout --png docs/img/lna_layout.png   # cell, routes, coupling
    python -m shuntpeak drc lna ; python -m shuntpeak lvs lna ; python -m shuntpeak geomcheck lna
    python -m shuntpeak pex lna
    .venv/bin/python -m pytest -q tests/test_lna_layout.py      # SHUNTPEAK_LONG=1 adds the real-netlist DRC (xfail until the diode)
