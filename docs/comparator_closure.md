# Comparator: closing the extracted rows — sizing study (2026-12-16)

Question: a sizing (and, only if needed, a template/layout change) for which the **extracted**
comparator meets t_dec ≤ 300 ps, energy ≤ 250 fJ, v_meta ≤ 10 µV, hysteresis ≤ 0.5 mV,
|offset_sys| ≤ 1 mV and noise_agree 0.75–1.25 at tt, ss/typ/typ/−40 and ff/typ/typ/85, the
schematic still passing at tt. Tools: `python -m shuntpeak.blocks.comparator.study --part
candidates [--cand NAME] [--schematic]` (each candidate drawn by layout.py, extracted by Magic,
the check's own decks at the three corners; record `shuntpeak/blocks/comparator/study_candidates.yaml`,
table below from `--table extracted`), `--part esplit`, and `--check-cand NAME --check-args "..."`
(the full check on a candidate's sizing, sizing.yaml untouched). 2 simulator processes, shared
machine (load 9–13); a candidate takes 110–200 s.

The study tool reproduces the committed record exactly for the current sizing (t_dec 322 / 405 ps,
energy 287 / 316 fJ, v_meta 14.8 µV / 2.13 mV, hysteresis 2.21 mV, offset_sys 1.57 mV at ss/−40).

## Where the energy goes

Schematic, supply split by device group (`study --part esplit`; fJ per decision):

| corner | clock pin | reset PMOS M7–M10 (recharge of outp/outn, dip/din) | latch PMOS M5/M6 | output stage PMOS (buffers, SR) | total |
|---|---|---|---|---|---|
| tt | 47.8 | 102.8 | 22.3 | 40.6 | 213.5 |
| ff/85 | 50.6 | 111.6 | 30.1 | 45.9 | 238.2 |

After extraction (tt) the clock part is 59.8 fJ and the rest 227 fJ (+61 fJ): the wiring
capacitance of clk (8.4 fF), outp/outn (11.0 fF each), dip/din (7.6 fF each), tail (9.0 fF),
q/qb (4.6 fF) and sn/sp (1.8 fF) (Magic, this layout). Half of the energy is the reset's
recharge of the StrongARM's own nodes; the SR stage is a fifth. Without the dip/din reset
(`no dip/din reset`) the extracted energy falls by 39 fJ (tt) / 35 fJ (ff/85) — dip/din then
stop at VDD − VTN — but the decision memory rises to 1.25 mV (tt): the reset is needed.

## What sets t_dec

Instants of the 10 mV decision, extracted, current sizing (ps after the clock edge; the
`timeline_ps` of the record): output common mode 0.3 V down (end of integration) 83 / 116 / 68,
outn at VDD/2 125 / 162 / 109, qb at VDD/2 239 / 307 / 196, q at VDD/2 322 / 405 / 265 at
tt / ss/−40 / ff/85. At ss/−40 a one-off deck probing the buffer node (decision deck with the overdrive about 0 instead of offset_sys: q at 413 ps) gave outn at VDD/2 164 ps, sn 261 ps, qb 316 ps:
outn → sn 97 ps (the buffer PMOS turns on only once outn is |VTP| below VDD), sn → qb 55 ps
(M15 against the on keeper PMOS M20), qb → q 97 ps (q rises only through the 1 µm keeper PMOS
M18 into 5 fF + 4.6 fF wiring + drains). **The output stage takes 60 % of t_dec (243 of
405 ps at ss/−40)**; the StrongARM core is done at 162 ps. The SR stage is therefore not
oversized: it is too weak for its extracted load; the decision reaches q through three
stages of which the last is the keeper.

Regeneration: t(10 mV) − t(0.5 mV) = 87 ps at tt and 107 ps at ss/−40 (ln 20 = 3.0: τ ≈ 29 and
36 ps incl. the output stage). v_meta ≤ 10 µV needs t(10 µV) = t(10 mV) + τ·ln 1000 ≤ 500 ps,
i.e. **t(10 mV) ≤ 500 − 6.9 τ ≈ 250 ps at ss/−40** with τ = 36 ps: the schematic itself gives
278 ps there (v_meta 37 µV, the recorded schematic miss).

## The ss/−40 hysteresis, offset_sys and noise_agree misses are not a reset problem

The reset deck (decision, then reset, then the node voltages 5 ps before the next edge) gives
outp/outn 1.227 V and dip/din 1.208/1.210 V at tt, ss/−40 and ff/85 alike: every node is reset
completely (1.208–1.227 V: VDD plus the feed-through of the falling clock edge). The three misses come
from the slow decision instead: the bisections read q 470 ps after the edge and the S-curve
450 ps after it, and at ss/−40 t(0.5 mV) = 512 ps, so every overdrive below ~2 mV is still
unresolved when q is read and is counted as the held decision (from q = 0 the threshold reads
+3.99 mV, from q = 1 −0.84 mV). They close when t(~0.2 mV) < 450 ps at ss/−40, nearly the
v_meta condition.

Reset devices: M7/M8 2 µm are needed — at 1 µm one finger (`pp1, tail 8, SR small, reset 1`)
outn ends the reset 7 mV below outp at tt and the hysteresis is 2.08 mV.

## Clock edge

bench.TR = 20 ps (10–90 %) from an ideal source, and the energy counts the charge the ideal
source delivers into clk. spec.yaml's pin table says only "0/VDD, 1 GHz, 50 %": the edge and
the ideal driver are **not stated in spec.yaml** (docs/comparator.md says "also in spec.yaml").
The clk pin is ~42 fF after extraction (59.8 fJ / 1.2² V²); a 20 ps edge into it needs a
driver of ~2.5 mA peak, i.e. a real clock buffer of a few µm — the edge is a bench assumption
that should be a line of spec.yaml (left to the owner of the spec; no limit changes).

## Candidates, extracted (tt, ss/−40, ff/85)

Changes against sizing.yaml (w total µm). `SR small` = pdn 1 µm one finger, keepP 0.5 µm,
bufP 1 µm. `pp` = direct pull-ups M21 (q, gate outn) / M22 (qb, gate outp), PMOS l 0.13 µm
(template device `pushp`). `eq1` = dip/din equaliser M23/M24 (PMOS 1 µm between dip and din,
gate clk) instead of the dip/din reset (template device `eqint`). Both need the patch at the
end of this section.

| candidate | corner | t_dec ps | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV |
|---|---|---|---|---|---|---|
| current | tt | 322 | 287 (60) | 14.8 | 0.0278 | 0.0977 |
| current | ss/-40 | 405 | 266 (57) | 2.13e+03 | 2.21 | 1.57 |
| current | ff/85 | 265 | 316 (62) | 3.69 | 0.092 | -0.0391 |
| no dip/din reset | tt | 311 | 248 (51) | 14.1 | 1.25 | 0.0732 |
| no dip/din reset | ss/-40 | 393 | 224 (49) | 1.2e+03 | 0.397 | 1.29 |
| no dip/din reset | ff/85 | 256 | 281 (53) | 2.26 | 0.651 | -0.0513 |
| tail 8 | tt | 333 | 270 (48) | 16.2 | 0.0454 | 0.115 |
| tail 8 | ss/-40 | 417 | 250 (46) | 4.27e+03 | 2.48 | 1.96 |
| tail 8 | ff/85 | 276 | 297 (50) | 5.22 | 0.074 | -0.0146 |
| latch N l 0.13 | tt | 327 | 281 (60) | 29.1 | 0.107 | 0.105 |
| latch N l 0.13 | ss/-40 | 415 | 262 (57) | n/a | 2.83 | 2.02 |
| latch N l 0.13 | ff/85 | 263 | 306 (62) | 2.42 | 0.0356 | -0.0366 |
| pair l 0.13 | tt | 332 | 275 (59) | 14.7 | 0.0437 | 0.117 |
| pair l 0.13 | ss/-40 | 442 | 257 (57) | 3.5e+04 | 2.79 | 3.25 |
| pair l 0.13 | ff/85 | 263 | 301 (62) | 4.41 | 0.073 | -0.022 |
| pp1 | tt | 284 | 286 (60) | 0.0753 | 0.341 | 0.0903 |
| pp1 | ss/-40 | 361 | 264 (57) | 751 | 1.28 | 0.596 |
| pp1 | ff/85 | 236 | 316 (62) | 0.000139 | 0.654 | -0.0513 |
| pp1, SR small | tt | 288 | 268 (60) | 0.226 | 0.317 | 0.022 |
| pp1, SR small | ss/-40 | 364 | 248 (57) | n/a | 1.44 | 0.447 |
| pp1, SR small | ff/85 | 241 | 294 (62) | 2.38e-07 | 0.663 | -0.083 |
| pp1, tail 8, SR small | tt | 299 | 251 (48) | 0.739 | 0.256 | 0.0415 |
| pp1, tail 8, SR small | ss/-40 | 378 | 232 (46) | n/a | 1.8 | 0.547 |
| pp1, tail 8, SR small | ff/85 | 251 | 275 (50) | 4.65e-06 | 0.594 | -0.0684 |
| pp0.5, SR small | tt | 316 | 266 (60) | 4.1 | 0.106 | 0.0635 |
| pp0.5, SR small | ss/-40 | 395 | 247 (57) | 1.88e+03 | 2.07 | 1.13 |
| pp0.5, SR small | ff/85 | 264 | 292 (62) | 0.000532 | 0.371 | -0.083 |
| pp1, SR small, keepn 0.6 | tt | 298 | 272 (60) | 0.327 | 0.303 | 0.0317 |
| pp1, SR small, keepn 0.6 | ss/-40 | 376 | 252 (57) | 1.09e+03 | 1.63 | 0.598 |
| pp1, SR small, keepn 0.6 | ff/85 | 250 | 298 (62) | 2.68e-07 | 0.659 | -0.083 |
| pp0.5, SR small, keepn 0.6 | tt | 325 | 270 (60) | 4.89 | 0.0864 | 0.083 |
| pp0.5, SR small, keepn 0.6 | ss/-40 | 404 | 250 (57) | 2.48e+03 | 2.35 | 1.4 |
| pp0.5, SR small, keepn 0.6 | ff/85 | 272 | 296 (62) | 0.000628 | 0.366 | -0.0806 |
| eq1 | tt | 323 | 268 (59) | 16 | 0.838 | -2.03 |
| eq1 | ss/-40 | 405 | 241 (56) | 2.26e+03 | 0.454 | -0.061 |
| eq1 | ff/85 | 266 | 304 (62) | 3.59 | 0.148 | -2.6 |
| pp1, tail 8, SR small, reset 1 | tt | 301 | 246 (43) | 0.55 | 2.08 | 0.0732 |
| pp1, tail 8, SR small, reset 1 | ss/-40 | 381 | 227 (41) | n/a | 4 | 0.598 |
| pp1, tail 8, SR small, reset 1 | ff/85 | 253 | 270 (44) | 1.75e-06 | 0.29 | -0.0293 |

Schematic, same decks:

| candidate | corner | t_dec ps | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV |
|---|---|---|---|---|---|---|
| current | tt | 217 | 214 (48) | 4.19 | 0.0317 | 0.00244 |
| current | ss/-40 | 278 | 195 (45) | 37.4 | 0.074 | 0.0513 |
| current | ff/85 | 178 | 238 (51) | 0.45 | 0.0349 | -5e-09 |
| pp1 | tt | 188 | 212 (48) | 5.6e-12 | 0.721 | 0.00244 |
| pp1 | ss/-40 | 242 | 192 (45) | 0.0524 | 0.387 | 0.0317 |
| pp1 | ff/85 | 155 | 237 (51) | 3.31e-19 | 1.08 | 2e-06 |
| eq1 (dip/din equaliser, no dip/din reset) | tt | 216 | 201 (47) | 4.15 | 0.0371 | 0.00244 |
| eq1 (dip/din equaliser, no dip/din reset) | ss/-40 | 276 | 178 (44) | 35.9 | 0.0635 | 0.0488 |
| eq1 (dip/din equaliser, no dip/din reset) | ff/85 | 177 | 229 (50) | 0.442 | 0.04 | -5e-09 |
| eq1, pp1 | tt | 187 | 199 (47) | 2.85e-12 | 0.877 | 0.00244 |
| eq1, pp1 | ss/-40 | 240 | 176 (44) | 0.0388 | 0.51 | 0.0317 |
| eq1, pp1 | ff/85 | 154 | 228 (50) | 7.62e-20 | 1.25 | 2e-06 |

What the candidates show (extracted unless said):

* **Core levers trade energy for time one to one.** Tail 12 → 8 µm: −17 / −19 fJ (tt / ff/85),
  +11 / +12 ps (tt / ss/−40). Latch NMOS l 0.2 → 0.13: −6 / −10 fJ, +5 / +10 ps, v_meta worse.
  Input pair l 0.2 → 0.13: −12 / −15 fJ, +10 / +37 ps. No dip/din reset: −39 / −35 fJ, −11 ps,
  but memory 1.25 mV.
* **The output stage is where time is to be had.** Direct pull-ups (`pp1`, 1 µm): q rises as
  soon as outn falls, bypassing the buffer and keeper chain: t_dec −38 / −44 / −30 ps,
  v_meta 0.075 µV at tt (schematic: 0.05 µV at ss/−40, where the committed sizing misses). With
  the pull-ups the SR stage can shrink (`SR small`: −18 / −22 fJ for +4 ps), and the tail
  can go to 8 µm: `pp1, tail 8, SR small` gives t_dec 299 ps and energy 251 fJ at tt.
* **…but the pull-ups bring decision memory.** The gate of M21 sits on outn and its drain on q:
  its channel charge depends on the held decision (VDS = 0 or −VDD), so outp/outn see
  different capacitances after a 0 and after a 1: hysteresis 0.34 (tt) / 0.65 mV (ff/85)
  extracted, 0.72 / 1.08 mV on the schematic with 1 µm; 0.5 µm pull-ups bring it to
  0.11 / 0.37 mV extracted but keep only 6 ps of the speed. A stronger keeper NMOS (0.6 µm) does
  not reduce it (0.66 mV at ff/85): it is the gate capacitance, not q moving.
* **The equaliser** (`eq1`) cuts the energy like no dip/din reset (schematic −13 fJ tt,
  extracted −19 / −12 fJ) and keeps the schematic memory at 0.04 mV, but its layout here (dip
  and din on two separate full-width lanes, so not mirror images) gives offset_sys −2.0 mV (tt)
  and −2.6 mV (ff/85) and hysteresis 0.84 mV after extraction: it needs a mirror-symmetric
  drawing (interleaved dip/din lanes) before it can be judged.
* **ss/−40 does not close with any candidate.** Even with the pull-ups, the small overdrives at
  ss/−40 extracted resolve after 500 ps (t(0.5 mV) 506–526 ps): the core's own regeneration with
  11 fF of wiring on outp/outn is too slow there (t(10 mV) − t(0.5 mV) ≈ 145 ps with `pp1`), while
  the schematic's pull-up variant reaches v_meta 0.05 µV at ss/−40. The wiring on outp/outn is
  the block; a shorter outp/outn route or a larger latch (more gm per fF of wiring, and more
  energy) are the remaining levers.


## Best trade-off found: `pp1, tail 8, SR small`, full check

Sizing against sizing.yaml: tail 12 → 8 µm (2 fingers), bufp 2 → 1 µm, pdn 2 µm/2 fingers → 1 µm/1,
keepp 1 → 0.5 µm, new `pushp: {type: p, w: 1.0, l: 0.13, ng: 1}` (M21/M22, needs the patch
below). Not committed (sizing.yaml, template).

`python -m shuntpeak.blocks.comparator.study --check-cand "pp1, tail 8, SR small" --check-args
"--source extracted --corners tt,ss/typ/typ/-40,ff/typ/typ/85 --seeds 4 --quick --workers 2"`:
layout to PEX 30 s (DRC clean 23.8 s, LVS MATCH 5.6 s; 50 devices, 507 R, 223 C), benches
236 + 238 + 521 s on 2 processes (17 min 8 s wall). The reduction stopped at the end in
`probit_fit` (singular Fisher matrix: the ss/−40 S-curve decided every level alike); fixed in
measure.py (the fit's σ still judges the row, its std errors are NaN), then the same decks
re-reduced without simulating (`--check-args "... --replay"`, 23 s):

| row | tt | ss/−40 | ff/85 | limit |
|---|---|---|---|---|
| offset σ (4 seeds) | 5.67 | 5.37 | 6.48 | ≤ 8 mV |
| offset_sys | 0.042 | 0.547 | −0.068 | ±1 mV |
| offset mean (4 seeds) | −2.01 | 1.11 | −2.87 | ±4 mV |
| kick_diff / kick_cm | 1.05 / 26.0 | 1.06 / 24.4 | 1.14 / 28.2 | ≤ 5 / ≤ 100 mV |
| t_dec | **299.3** | 378.1 ✗ | 251.4 | ≤ 300 ps |
| v_meta | 0.74 µV | 978 µV ✗ | 4.6e−6 µV | ≤ 10 µV |
| noise σ | 0.197 | 117.5 ✗ (weighting decks unresolved) | 0.202 | ≤ 1 mV |
| noise_agree | 1.05 | 0.0019 ✗ | 1.56 ✗ | 0.75–1.25 |
| hysteresis | 0.256 | 1.80 ✗ | 0.594 ✗ | ≤ 0.5 mV |
| energy (clock part) | 250.6 (48.2) ✗ by 0.6 | 232.1 (46.4) | 274.6 (50.2) ✗ | ≤ 250 fJ |

Against the committed sizing's extracted record (tt / ss/−40 / ff/85): t_dec 322 → 299 / 405 → 378 ps,
energy 287 → 251 / 266 → 232 / 316 → 275 fJ, v_meta 14.8 → 0.74 µV at tt; ss/−40 offset_sys
passes (1.58 → 0.55 mV); hysteresis at ff/85 now misses (0.09 → 0.59 mV, the pull-ups' memory,
which also inflates the S-curve there: history term 0.63 mV, noise_agree 1.56).


Schematic of the same sizing at tt (`--check-cand "pp1, tail 8, SR small" --check-args "--corners tt
--quick --workers 2"`, 10 seeds, benches 171 s, 2 min 53 s wall): offset σ 4.52 mV, offset_sys
0.0000 mV, offset mean 0.99 mV, kick 1.16 / 26.5 mV, t_dec 194.2 ps, v_meta 2e−9 µV, noise σ
0.207 mV, energy 181.0 fJ (clock 36.9) pass; **hysteresis 0.668 mV and noise_agree 1.705 miss**
(thresholds −0.676 / +0.676 mV from the two held decisions; S-curve history term 0.77 mV).
The schematic no longer passes at tt: the direct pull-ups' decision memory (the gate of M21 on
outn, its channel state set by the held q) is larger without the wiring capacitance that
dilutes it. This candidate is a trade-off, not a closure.

**What blocks closure, in numbers.** (1) t_dec at tt needs the output stage shortened: every
core lever costs time (tail 8 µm +11 ps) and only the direct pull-up takes q off the keeper
chain (−38 ps at tt); at 1 µm it costs 0.67 mV of memory on the schematic (limit 0.5), at
0.5 µm it keeps 6 ps of the speed. (2) energy at ff/85 must fall 25 fJ more from this
candidate; the dip/din equaliser gave −12 fJ there and needs a mirror-symmetric drawing
(its first layout: offset_sys −2.6 mV); the clock is 50 fJ of it with the tail at 8 µm.
(3) ss/−40: t(0.5 mV) 526 ps and τ ≈ 40 ps after extraction; v_meta ≤ 10 µV asks for
t(10 mV) ≲ 500 − 6.9·40 ≈ 225 ps there (measured 378 ps), and the hysteresis/offset/noise rows
there need t(~0.2 mV) < 450 ps. The 11 fF of wiring on each of outp/outn sets that τ.


## The template/layout patch for `pushp` and `eqint` (not committed)

Inert for the committed sizing (both are guarded by their sizing key; the committed sizing renders the same netlist and layout). Sizing of the best trade-off: tail `w: 8.0`, bufp `w: 1.0`, pdn `w: 1.0, ng: 1`, keepp `w: 0.5`, and `pushp: {type: p, w: 1.0, l: 0.13, ng: 1}`. With `pushp` DRC is clean and LVS matches (`pp1`: DRC 97 s, LVS 11 s; `eq1, pp1`: DRC 82 s, LVS MATCH).

```diff
diff --git a/shuntpeak/blocks/comparator/comparator.spice.j2 b/shuntpeak/blocks/comparator/comparator.spice.j2
index 3bb501f..dde4180 100644
--- a/shuntpeak/blocks/comparator/comparator.spice.j2
+++ b/shuntpeak/blocks/comparator/comparator.spice.j2
@@ -31,6 +31,11 @@ X{{ name }} {{ d }} {{ rail }} {{ rail }} {{ rail }} sg13_lv_{{ 'nmos' if p.type
 {% else %}
 * (no reset on dip/din: they precharge through M3/M4 to VDD - VTN while outp/outn are reset)
 {% endif %}
+{% if 'eqint' in sz.devices %}
+* dip/din equaliser during reset (no charge from VDD: both settle at VDD - VTN, equal)
+{{ dev('M23', 'dip', 'clk', 'din', 'vdd', 'eqint') }}
+{{ dev('M24', 'din', 'clk', 'dip', 'vdd', 'eqint') }}
+{% endif %}
 * identical inverter buffers: each StrongARM output sees the same load whatever the latch state
 {{ dev('M11', 'sn', 'outn', 'vss', 'vss', 'bufn') }}
 {{ dev('M12', 'sn', 'outn', 'vdd', 'vdd', 'bufp') }}
@@ -43,6 +48,12 @@ X{{ name }} {{ d }} {{ rail }} {{ rail }} {{ rail }} sg13_lv_{{ 'nmos' if p.type
 {{ dev('M18', 'q', 'qb', 'vdd', 'vdd', 'keepp') }}
 {{ dev('M19', 'qb', 'q', 'vss', 'vss', 'keepn') }}
 {{ dev('M20', 'qb', 'q', 'vdd', 'vdd', 'keepp') }}
+{% if 'pushp' in sz.devices %}
+* direct pull-ups: outn falling pulls q up at once (outp: qb), in parallel with the keepers;
+* the buffers and pull-downs still drive the opposite output low
+{{ dev('M21', 'q', 'outn', 'vdd', 'vdd', 'pushp') }}
+{{ dev('M22', 'qb', 'outp', 'vdd', 'vdd', 'pushp') }}
+{% endif %}
 * layout dummies (shuntpeak/blocks/comparator/layout.py): one finger at each end of every
 * matched array, gate and outer diffusion on the rail, inner diffusion shared with the array's
 * end column; finger width and length of the array they end. Listed last so that the
diff --git a/shuntpeak/blocks/comparator/layout.py b/shuntpeak/blocks/comparator/layout.py
index f686af8..7dd7f27 100644
--- a/shuntpeak/blocks/comparator/layout.py
+++ b/shuntpeak/blocks/comparator/layout.py
@@ -88,9 +88,9 @@ FLIP = {"logicp"}          # rows drawn upside down (gate lanes below the Activ)
 def trunks_for(devs: dict) -> list:
     """TRUNKS for this netlist: without the dip/din reset (M9/M10) the dip/din trunks end at
     the latch NMOS row."""
-    if "M9" in devs:
-        return TRUNKS
-    return [(n, s, [r for r in rows if not (n == "dip" and r == "rst")], e) for n, s, rows, e in TRUNKS]
+    tr = TRUNKS if "M9" in devs or "M23" in devs else \
+        [(n, s, [r for r in rows if not (n == "dip" and r == "rst")], e) for n, s, rows, e in TRUNKS]
+    return tr
 
 
 def reference():
@@ -157,14 +157,26 @@ def row_specs(devs: dict) -> dict:
         # (keepers next to the axis: the q/qb cross-connections stay short and local); the
         # keepers' q and qb gate lanes are one empty lane apart: q and qb switch in opposite
         # directions at the end of every decision, so their coupling counts twice (Miller)
-        "logicp": ("L", "p", [["M12"] * devs["M12"].ng, ["M20"] * devs["M20"].ng],
-                   [["qb", "q"], ["sn", "sp"], ["vdd"]], [["outn", "outp"], ["q"], [], ["qb"]]),
+        "logicp": _logicp(devs),
         "logicn": ("L", "n", _logicn_islands(devs),
                    [["sn", "sp"], ["qb", "q"], ["vss"]],
                    [["outn", "outp"], ["sn", "sp"], ["qb"], [], ["q"]]),
     }
 
 
+def _logicp(devs: dict):
+    """Output-stage PMOS row, left half outside-in. With the direct pull-ups M21/M22 (gate
+    outn/outp, drain q/qb) M21 sits between the buffer M12 and the keeper M20: its gate shares
+    the buffer's outn lane, and q and qb, drains in both halves, get one full-width lane each."""
+    isl = [["M12"] * devs["M12"].ng]
+    sd = [["qb", "q"], ["sn", "sp"], ["vdd"]]
+    if "M21" in devs:
+        isl.append(["M21"] * devs["M21"].ng)
+        sd = [["qb"], ["q"], ["sn", "sp"], ["vdd"]]
+    isl.append(["M20"] * devs["M20"].ng)
+    return ("L", "p", isl, sd, [["outn", "outp"], ["q"], [], ["qb"]])
+
+
 def _rst_row(devs: dict):
     """The reset row. M9 with an even finger count shares one island with M7 (`D M9.. M7.. |
     M8.. M10.. D`: every end column on vdd, its dummies all-vdd). With an odd count M9 would
@@ -173,6 +185,11 @@ def _rst_row(devs: dict):
     islands, a dummy at both ends of each half (all-vdd)."""
     D = A.DUMMY
     sd = [["dip", "din"], ["outn", "outp"], ["vdd"]]
+    if "M23" in devs and "M9" not in devs:
+        # dip/din equaliser M23 (dip -> din) and its mirror M24 (din -> dip) at the row ends;
+        # dip and din are S/D nets of both halves: a full-width lane each
+        return ("B", "p", [["M23"] * devs["M23"].ng, [D] + ["M7"] * devs["M7"].ng + [D]],
+                [["dip"], ["din"], ["outn", "outp"], ["vdd"]], [["clk"]])
     if "M9" not in devs:
         return ("B", "p", [D] + ["M7"] * devs["M7"].ng, [["outn", "outp"], ["vdd"]], [["clk"]])
     if devs["M9"].ng % 2 == 0:
```
