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


## Second round: output stages driven by outp/outn directly (2026-12-16, 20:50–23:10 UTC)

Same tools and corners, 2 simulator processes (a candidate 62–123 s). The optional devices are
now in the template and layout.py (next section); candidates in `study.py` (`NAND(...)`,
`FEET(...)`, `EQSER`); every figure below is in `study_candidates.yaml` unless marked as a
scratch measurement.

**Bench fix first.** `bench.decision_deck` printed `tdec tdecb` in one `print`: when qb had not
crossed VDD/2 by the end of the run, ngspice dropped the whole line and q's decision time read
NaN although q had decided. With a direct drive qb moves a stage after q, so this hid valid
decisions (v_meta read n/a). They are now printed apart; the committed sizing's decks give the
same numbers (tests below). `pp1, tail 8, SR small` re-run: its ss/−40 v_meta stays n/a, its
0.1/0.2 mV decisions are really later than 550 ps (0.5 mV: 526 ps).

### The NAND stage

`nandp`/`nandn`: no buffers; q = NAND(outn, qb), qb = NAND(outp, q): the pull-up M12 (gate outn)
drives q, the keeper NMOS M17 (gate qb) stands on a foot M11 (gate outn) that outn falling opens,
so nothing fights the rise. q rises one stage after outn. Its cost is decision memory: M12 loads
outn with its saturated channel when q = 0 and its linear one when q = 1. **Balance devices**
M25/M26 (`nandd`: PMOS, gate outn, source = drain = qb; mirror on q) add channel on outn only
when q = 0; at a third of M12's width the two states load outn alike. Schematic (`--no-extracted`):

| candidate | corner | t_dec ps | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV (from q=0 / q=1) |
|---|---|---|---|---|---|---|
| nand p2 d0.65 | tt | 159 | 193 (48) | 3.04e-05 | 0.0583 | -0.00244 (-0.06 / 0.06) |
| nand p2 d0.65 | ss/-40 | 207 | 177 (45) | 1.97 | 0.0796 | -0.127 (-0.20 / -0.06) |
| nand p2 d0.65 | ff/85 | 133 | 213 (51) | n/a | 0.295 | 0 (0.30 / -0.30) |
| nand p3 d0.5 | tt | 150 | 197 (48) | 2.97e-22 | 0.338 | -0.00488 (-0.35 / 0.34) |
| nand p3 d0.5 | ss/-40 | 199 | 180 (45) | 0.000871 | 0.388 | -0.154 (-0.53 / 0.23) |
| nand p3 d0.5 | ff/85 | 122 | 218 (51) | 9.43e-69 | 0.112 | 5e-08 (0.11 / -0.11) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | tt | 152 | 166 (38) | 2.26e-28 | 0.17 | -0.0171 (-0.20 / 0.16) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | ss/-40 | 199 | 147 (36) | 0.0102 | 0.321 | -0.242 (-0.51 / 0.02) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | ff/85 | 124 | 189 (41) | 1.17e-117 | 0.524 | -0.00244 (0.41 / -0.41) |
| nand p2, no balance | tt | 151 | 190 (48) | 5.78e-25 | 0.831 | -0.00244 (-0.85 / 0.84) |
| nand p2, no balance | ss/-40 | 199 | 174 (45) | 1.47e-05 | 0.592 | -0.0928 (-0.69 / 0.50) |
| nand p2, no balance | ff/85 | 125 | 210 (51) | 2.76e-57 | 0.958 | 5e-08 (-0.97 / 0.97) |

Memory without balance 0.83 / 0.59 / 0.96 mV (tt / ss/−40 / ff/85), with M25/M26 at 0.65 µm
0.058 / 0.080 / 0.295 mV; t_dec 151 → 159 ps at tt. The schematic of `nand p2 d0.65` passes
v_meta at ss/−40 (1.97 µV; the current sizing's schematic: 37 µV).

Extracted (t_fall: the same deck mirrored, `study.fall_deck`: q starts at 1, −10 mV about
offset_sys, q falling through VDD/2):

| candidate | corner | t_dec ps (q falls) | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV (from q=0 / q=1) |
|---|---|---|---|---|---|---|
| current | tt | 322 (240) | 287 (60) | 14.8 | 0.0278 | 0.0977 (0.13 / 0.07) |
| current | ss/-40 | 405 (326) | 266 (57) | 2.13e+03 | 2.21 | 1.57 (3.99 / -0.84) |
| current | ff/85 | 265 (196) | 316 (62) | 3.69 | 0.092 | -0.0391 (-0.13 / 0.06) |
| pp1, tail 8, SR small | tt | 299 (273) | 251 (48) | 0.739 | 0.256 | 0.0415 (-0.21 / 0.29) |
| pp1, tail 8, SR small | ss/-40 | 378 (357) | 232 (46) | n/a | 1.8 | 0.547 (2.56 / -1.46) |
| pp1, tail 8, SR small | ff/85 | 251 (228) | 275 (50) | 4.65e-06 | 0.594 | -0.0684 (-0.67 / 0.53) |
| nand p2 d0.65 | tt | 240 | 262 (60) | n/a | 0.379 | -0.598 (-0.17 / -1.02) |
| nand p2 d0.65 | ss/-40 | 358 | 243 (57) | n/a | 2.3 | -5.6 (0.66 / -11.85) |
| nand p2 d0.65 | ff/85 | 199 | 284 (63) | 0.000189 | 0.0842 | -0.112 (-0.20 / -0.03) |
| nand p2 d0.65, tail 8 | tt | 252 | 244 (48) | n/a | 0.563 | -0.786 (-0.15 / -1.42) |
| nand p2 d0.65, tail 8 | ss/-40 | 397 | 228 (46) | n/a | 2.39 | -7.05 (0.88 / -14.97) |
| nand p2 d0.65, tail 8 | ff/85 | 209 | 266 (50) | 0.00382 | 0.0586 | -0.122 (-0.18 / -0.07) |
| nand p1 d0.33 | tt | 265 | 254 (60) | n/a | 0.925 | -1.09 (-0.07 / -2.11) |
| nand p1 d0.33 | ss/-40 | 522 | 236 (57) | n/a | 2.5 | -9.55 (1.10 / -20.21) |
| nand p1 d0.33 | ff/85 | 221 | 276 (63) | 1.53 | 0.0083 | -0.156 (-0.16 / -0.15) |
| nand p1 d0.33, latch P 4 | tt | 272 | 259 (60) | n/a | 1.06 | -1.22 (-0.06 / -2.38) |
| nand p1 d0.33, latch P 4 | ss/-40 | n/a | 240 (57) | n/a | 2.56 | -11.5 (1.21 / -24.14) |
| nand p1 d0.33, latch P 4 | ff/85 | 227 | 282 (63) | 2.21 | 0.00293 | -0.169 (-0.17 / -0.17) |
| nand2 p2 d0.65 | tt | 240 | 261 (60) | n/a | 0.335 | -0.557 (-0.18 / -0.93) |
| nand2 p2 d0.65 | ss/-40 | 354 | 243 (57) | n/a | 2.3 | -5.29 (0.66 / -11.25) |
| nand2 p2 d0.65 | ff/85 | 199 | 284 (63) | 0.000116 | 0.0957 | -0.11 (-0.21 / -0.01) |
| nand2 p2 d0.5 | tt | 238 | 260 (60) | n/a | 0.206 | -0.522 (-0.28 / -0.76) |
| nand2 p2 d0.5 | ss/-40 | 348 | 242 (57) | n/a | 2.25 | -5.05 (0.57 / -10.66) |
| nand2 p2 d0.5 | ff/85 | 197 | 283 (63) | 1.16e-07 | 0.255 | -0.11 (-0.37 / 0.15) |
| nand2 p2 d0.4 | tt | 236 | 260 (60) | n/a | 0.121 | -0.5 (-0.34 / -0.66) |
| nand2 p2 d0.4 | ss/-40 | 345 | 242 (57) | n/a | 2.23 | -4.91 (0.51 / -10.32) |
| nand2 p2 d0.4 | ff/85 | 196 | 282 (63) | 8.48e-10 | 0.364 | -0.107 (-0.48 / 0.26) |
| nand p3 d0.5 | tt | 227 (372) | 266 (60) | 0.281 | 0.011 | -0.515 (-0.51 / -0.52) |
| nand p3 d0.5 | ss/-40 | 337 (447) | 248 (57) | n/a | 2.11 | -5.07 (0.25 / -10.39) |
| nand p3 d0.5 | ff/85 | 185 (313) | 289 (63) | 1.68e-26 | 0.444 | -0.127 (-0.58 / 0.32) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | tt | 234 (381) | 222 (47) | n/a | 0.356 | -0.925 (-0.62 / -1.23) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | ss/-40 | 354 (452) | 200 (45) | n/a | 1.52 | -5.86 (0.36 / -12.07) |
| nand p3 d0.5, tail 8, latch P 2, eqser 2 | ff/85 | 190 (322) | 249 (50) | 2.75e-44 | 0.393 | -0.281 (-0.59 / 0.03) |
| feet pp2 d0.65, tail 8, latch P 2, eqser 2 | tt | 272 (298) | 238 (47) | 24.3 | 0.925 | 0.146 (0.16 / 0.13) |
| feet pp2 d0.65, tail 8, latch P 2, eqser 2 | ss/-40 | 349 (380) | 215 (45) | n/a | 0.0835 | -0.532 (1.92 / -2.98) |
| feet pp2 d0.65, tail 8, latch P 2, eqser 2 | ff/85 | 230 (245) | 272 (50) | 2.52 | 0.317 | 0.00488 (-0.19 / 0.20) |
| nand p3 d0.5 kn1 n1.5, tail 8, latch P 2, eqser 2 | tt | 243 | 228 (47) | 5.42 | 0.626 | -0.532 (-0.46 / -0.60) |
| nand p3 d0.5 kn1 n1.5, tail 8, latch P 2, eqser 2 | ss/-40 | 333 | 206 (45) | n/a | 1.55 | -2.86 (0.67 / -6.39) |
| nand p3 d0.5 kn1 n1.5, tail 8, latch P 2, eqser 2 | ff/85 | 201 | 256 (50) | 2.07e-18 | 0.3 | -0.195 (-0.42 / 0.03) |
| nand p3 d0.65 kn1 n1.5, tail 8, latch P 2, eqser 2 | tt | 245 | 228 (47) | n/a | 0.55 | -0.547 (-0.39 / -0.71) |
| nand p3 d0.65 kn1 n1.5, tail 8, latch P 2, eqser 2 | ss/-40 | 336 | 206 (45) | n/a | 1.58 | -2.94 (0.75 / -6.63) |
| nand p3 d0.65 kn1 n1.5, tail 8, latch P 2, eqser 2 | ff/85 | 202 | 257 (50) | 1.74e-15 | 0.177 | -0.193 (-0.31 / -0.08) |
| nand p3 d0.4 kn1 n1.5, tail 8, latch P 2, eqser 3 | tt | 245 | 233 (50) | 4.85 | 0.631 | -0.554 (-0.50 / -0.61) |
| nand p3 d0.4 kn1 n1.5, tail 8, latch P 2, eqser 3 | ss/-40 | 335 | 211 (48) | n/a | 1.48 | -2.91 (0.67 / -6.50) |
| nand p3 d0.4 kn1 n1.5, tail 8, latch P 2, eqser 3 | ff/85 | 202 | 263 (54) | 7.4e-19 | 0.344 | -0.2 (-0.48 / 0.08) |
| feet pp3 d1 bp2 bn0.5 pd2 | tt | 270 | 304 (60) | 6.22 | 0.0637 | 0.227 (0.10 / 0.35) |
| feet pp3 d1 bp2 bn0.5 pd2 | ss/-40 | 347 | 280 (57) | n/a | 1.88 | -0.0293 (1.91 / -1.97) |
| feet pp3 d1 bp2 bn0.5 pd2 | ff/85 | 226 | 337 (62) | 0.74 | 0.281 | 0.0195 (-0.28 / 0.32) |
| feet pp3 d1 bp2 bn0.5 pd2, latch P 2, eqser 2 | tt | 265 | 276 (58) | 12.7 | 2.05 | 0.554 (0.44 / 0.67) |
| feet pp3 d1 bp2 bn0.5 pd2, latch P 2, eqser 2 | ss/-40 | 341 | 247 (56) | n/a | 2.15 | 0.0732 (2.01 / -1.87) |
| feet pp3 d1 bp2 bn0.5 pd2, latch P 2, eqser 2 | ff/85 | 223 | 323 (62) | 0.61 | 0.598 | 0.139 (-0.21 / 0.49) |

* **Speed.** `nand p3 d0.5`: t_dec 227 / 337 / 185 ps against 322 / 405 / 265 for the committed
  sizing; the ss/−40 figure is taken about offset_sys = −5.07 mV (see below); about 0 it is 297 ps.
  At tt and ff/85 it passes every row the study measures but energy (266 / 289 fJ; offset σ,
  noise and kickback were not run on it).
* **The fall is a stage late.** q falls only after qb has risen (M17 on its foot): 372 / 447 /
  313 ps against the rise's 227 / 337 / 185 (committed sizing: rise 322, fall 240 at tt). The
  bisections read q 470 ps after the edge, so from q = 1 every negative overdrive whose fall is
  late counts as the held 1: at ss/−40 the two thresholds are +0.25 and −10.4 mV, offset_sys
  −5.1 mV, and t_dec/v_meta, centred on it, read 337 ps / n/a. At tt the same skew splits
  the thresholds when there is memory: `nand p3 d0.5, tail 8, latch P 2, eqser 2` has −0.62 /
  −1.23 mV, offset_sys −0.93 mV, and 0.1 mV about offset_sys is below the q = 0 threshold, so
  v_meta reads n/a although the decisions themselves are fast (q rises in 234 ps).
* **Balance after extraction depends on the corner.** `nand2 p2` with M25/M26 0.65 / 0.5 /
  0.4 µm: hysteresis 0.335 / 0.206 / 0.121 mV at tt but 0.096 / 0.255 / 0.364 mV at ff/85
  (opposite trends); no single width nulls both, 0.5 µm keeps both under 0.26 mV.
* **Energy.** The series equaliser `eqser` (M23 dip–eqm, M24 din–eqm, gate clk, 2 µm, instead
  of the dip/din reset) with tail 8 µm and latch PMOS 2 µm brings the NAND stage to 222 / 200 /
  249 fJ (clock 47 / 45 / 50): the first candidate at or under 250 fJ at ff/85. It equalises
  (reset waveform, scratch probe at tt: dip 0.654 V, din 0.658 V 0.1 ns before the edge; the
  floating eqm is lifted to 1.35 V by the clock edge during evaluation), but the tt memory of
  these candidates is 0.36–0.63 mV and their thresholds split as above.
* **Keeper feet on the buffered stage** (`feet`: direct pull-ups M21/M22, buffers and
  pull-downs kept, keeper NMOS on an outn/outp-gated foot M27/M28, balance M25/M26): rise and
  fall alike (272 / 298 ps at tt, offsets +0.16 / +0.13 mV), but slower than the NAND stage
  (buffers on outp/outn) and, with `eqser`, 0.93 mV of memory at tt; with 2 µm buffers and
  pull-downs 304 / 337 fJ.
* DRC (kit deck, antenna on) clean and LVS MATCH for `nand p2 d0.65`, `nand p3 d0.5`,
  `nand p3 d0.5, tail 8, latch P 2, eqser 2` and `feet pp2 d0.65, tail 8, latch P 2, eqser 2`
  (DRC 21–27 s, LVS 5 s each, on the candidates' own GDS/CDL).

### PMOS pull-downs (`nandq`): memory balanced at every corner, the first extracted pass at tt

`nandq` adds to the NAND stage a PMOS pull-down on each output (M30: source q, drain vss, gate
outp; M29 on qb, gate outn; a vss lane in the PMOS row, tapped by the vss straps). Both edges of
q now start one stage from outp/outn, and the device balances the pull-up's state-dependent load
(on outn M12 is saturated with q = 0 and linear with q = 1; M29, whose source is qb, adds a
saturated channel with q = 0 and none with q = 1: at half M12's width outn sees the same load
in both states), so the balance devices M25/M26 go. DRC clean (15 s), LVS MATCH.

| candidate | corner | t_dec ps (q falls) | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV (from q=0 / q=1) |
|---|---|---|---|---|---|---|
| nandq p3 q1.5 | tt | 235 (321) | 271 (60) | 0.946 | 0.022 | -0.271 (-0.25 / -0.29) |
| nandq p3 q1.5 | ss/-40 | 318 (398) | 251 (57) | n/a | 2.18 | -1.81 (0.54 / -4.16) |
| nandq p3 q1.5 | ff/85 | 193 (273) | 297 (62) | 4.41e-14 | 0.0217 | -0.115 (-0.10 / -0.13) |
| nandq p3 q1 | tt | 231 (325) | 269 (60) | 0.0159 | 0.111 | -0.281 (-0.39 / -0.17) |
| nandq p3 q1 | ss/-40 | 315 (402) | 250 (57) | n/a | 2.17 | -1.96 (0.38 / -4.31) |
| nandq p3 q1 | ff/85 | 189 (277) | 294 (62) | 1.31e-20 | 0.2 | -0.115 (-0.32 / 0.09) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 2 | tt | 242 (331) | 227 (47) | n/a | 0.473 | -0.554 (-0.39 / -0.72) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 2 | ss/-40 | 327 (405) | 204 (45) | n/a | 1.22 | -2.27 (0.69 / -5.24) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 2 | ff/85 | 197 (284) | 258 (50) | 1.31e-31 | 0.109 | -0.23 (-0.11 / -0.34) |
| nandq p3 q1.5, latch P 2, eqser 2 | tt | 230 (321) | 243 (59) | 0.05 | 0.681 | -0.493 (-0.40 / -0.59) |
| nandq p3 q1.5, latch P 2, eqser 2 | ss/-40 | 312 (394) | 219 (56) | n/a | 0.675 | -1.99 (0.49 / -4.46) |
| nandq p3 q1.5, latch P 2, eqser 2 | ff/85 | 186 (276) | 276 (62) | 1.55e-41 | 0.119 | -0.22 (-0.09 / -0.35) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 4 | tt | 248 (336) | 239 (54) | n/a | 0.451 | -0.598 (-0.37 / -0.82) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 4 | ss/-40 | 334 (409) | 215 (51) | n/a | 1.02 | -2.41 (0.81 / -5.63) |
| nandq p3 q1.5, tail 8, latch P 2, eqser 4 | ff/85 | 202 (288) | 272 (58) | 5.91e-27 | 0.136 | -0.242 (-0.14 / -0.34) |
| nandq p3 q1.5, tail 8, latch P 2 | tt | 241 (329) | 249 (48) | 4.2 | 0.122 | -0.481 (-0.34 / -0.62) |
| nandq p3 q1.5, tail 8, latch P 2 | ss/-40 | 327 (404) | 231 (46) | n/a | 2.3 | -2.16 (0.70 / -5.01) |
| nandq p3 q1.5, tail 8, latch P 2 | ff/85 | 197 (282) | 273 (50) | 4.35e-29 | 0.0952 | -0.181 (-0.09 / -0.28) |

* Memory 0.022 / 0.022 mV at tt / ff/85 with 1.5 µm (p3): balanced at both corners, where
  M25/M26 had opposite trends. The thresholds from q = 0 and q = 1 agree within 0.04 mV at tt.
* The fall is still 75–90 ps behind the rise (321 vs 235 ps at tt; 398 vs 318 at ss/−40): a PMOS
  pulls q down slowly near VDD/2 (its VSG is q − outp). At ss/−40 the thresholds are now
  +0.54 / −4.16 mV (NAND alone +0.25 / −10.4).
* `nandq p3 q1.5, tail 8, latch P 2` (dip/din reset kept) is the first candidate whose extracted
  netlist passes **every row at tt**: full check `--check-cand "nandq p3 q1.5, tail 8, latch P 2"
  --check-args "--source extracted --corners tt --quick --workers 2"` (10 seeds, 384 s): offset σ
  4.835 mV, offset_sys −0.481 mV, offset mean −2.214 mV, kick 0.829 / 25.98 mV, t_dec 241.3 ps,
  v_meta 4.2 µV, noise σ 0.236 mV, noise_agree 0.904, hysteresis 0.122 mV, **energy 249.0 fJ
  (margin +1.05 fJ)**. Its schematic at tt (`--corners tt --quick`, 192 s) passes too: offset σ
  4.511 mV, offset_sys −0.015 mV, t_dec 158.5 ps, v_meta 3e−17 mV, noise σ 0.320 mV,
  noise_agree 0.88, hysteresis 0.278 mV, energy 180.5 fJ. It misses energy at ff/85 (273 fJ)
  and at ss/−40 t_dec (327 ps about offset_sys −2.16 mV), v_meta, hysteresis and offset_sys.
* Full extracted check of `nand p3 d0.5` at the three corners (`--seeds 4 --quick`, benches
  11 min 50 s on 2 processes, then `--replay` 21 s after the fix below): tt passes every row
  but energy (266.1 fJ; noise_agree 1.237); ff/85 misses energy 289.4 fJ and noise_agree 1.373;
  ss/−40 misses offset_sys −5.07, t_dec 337.4 ps, v_meta 4.79 mV, noise σ 117 mV (weighting
  decks unresolved), noise_agree 0.003, hysteresis 2.11 mV; offset σ 6.56 / 5.90 / 7.33 mV and
  kickback pass everywhere.
* `measure.probit_fit` stopped that check on a nearly singular Fisher matrix whose inverse had a
  negative diagonal (math domain error); such a fit now reports NaN standard errors, like the
  singular case, and the fit's σ still judges the row.

### What the wiring costs at ss/−40

Every wiring capacitance of `nand p3 d0.5`'s extracted netlist scaled by s (`study._scaled`,
resistances kept; scratch run, decks of the study, overdrive about 0, ss/−40):

| s | t_dec 10 mV ps | q fall 10 mV ps | t at 0.1 / 0.2 / 0.5 mV ps | v_meta µV |
|---|---|---|---|---|
| 0 | 214 | 318 | 335 / 328 / 314 | 0.0004 |
| 0.25 | 234 | 356 | 372 / 365 / 347 | 0.032 |
| 0.5 | 255 | 395 | 410 / 401 / 381 | 0.79 |
| 0.75 | 276 | 434 | 449 / 438 / 415 | 9.2 |
| 1 | 297 | 472 | 487 / 475 / 449 | 62 |

v_meta ≤ 10 µV at ss/−40 needs this stage's wiring at ≤ ~75 % of the present layout's, and the
offset and hysteresis rows there also need the fall (434 ps at s = 0.75) well inside 470 ps.
Where this layout's wiring capacitance sits (Magic `.ext` of the committed layout, couplings
per net pair): outn to substrate 2.17, to vdd (NWell, PMOS rows) 3.22, to outp 2.33, to dip 1.57,
to sn 0.78, to qb 0.46 fF; the tail node to substrate 4.43, to clk 3.08, to dip 2.55 and din
2.54 fF (parallel trunks at 0.65 µm pitch); dip to tail 2.55, outn 1.57, din 1.11, inp 0.98 fF;
clk to tail 3.08 and vdd 2.78 fF. The parameter-level knobs move little (extraction alone,
~1 s each): trunk pitch 0.65 → 1.0 µm gives clk 8.43 → 6.87 and tail 9.05 → 6.96 fF but outn
11.02 → 12.24 fF (longer lanes); lane pitch 0.6 µm outn 10.78 fF; a 7 µm shorter block (tail in
4 fingers, input pair in 8) clk −12 %, outn unchanged. A ~25 % cut of outp/outn, dip/din and
tail capacitance needs a different floorplan (output stage beside the latch instead of above
section B, critical trunks not side by side), not a parameter.

### What limits closure (second round)

1. **ss/−40 small-overdrive speed after extraction.** Best extracted t(0.1 mV) at ss/−40 is
   487 ps about 0 (`nand p3 d0.5`; the committed sizing: 526 ps about offset_sys); v_meta needs ≲ 445 ps, the
   schematic gives 325 ps. It closes with ~25 % less wiring capacitance (table above); the
   layout knobs tried do not give it.
2. **A direct drive needs both edges one stage from outp/outn, and fast.** The NAND stage's
   fall waits for qb (+145 ps at tt, +110 ps at ss/−40); the PMOS pull-downs (`nandq`) start it
   at once but leave it 75–90 ps behind the rise; at ss/−40 the skew still splits the
   thresholds (+0.5 / −4 to −5.6 mV), which is the offset_sys and hysteresis miss there.
3. **Energy at ff/85.** The tt pass (`nandq p3 q1.5, tail 8, latch P 2`) draws 249 fJ at tt
   and 273 fJ at ff/85. Without the dip/din reset (eqser) ff/85 comes to 258 fJ (with nandq)
   or 249 fJ (NAND + M25/M26) but the tt memory rises to 0.36–0.68 mV; ~25 fJ more at ff/85
   would have to come from the wiring (the extraction adds ~60 fJ).

No candidate passes all rows at the three corners; sizing.yaml is unchanged. The candidate to
start from is `nandq p3 q1.5, tail 8, latch P 2` (passes every row at tt, extracted and
schematic; misses energy at ff/85 and the ss/−40 rows); it needs a floorplan with ~25 % less
wiring capacitance on outp/outn, dip/din and the tail (ss/−40 speed and ff/85 energy) and a
faster fall than a PMOS pull-down gives.

Checks on the committed sizing with these template/layout/bench changes (same netlist, same GDS
and CDL byte for byte): `pytest -q tests/test_comparator_layout.py tests/test_comparator.py`
(one process pinned to 2 cores, so 2 simulator processes): 24 passed, 2 skipped (the long
forms), 549 s; again after the `nandq`/`probit_fit` changes: 24 passed, 2 skipped, 677 s.

## The optional template devices (committed, inert for sizing.yaml)

Each is guarded by its sizing key; the committed sizing renders the same netlist, GDS and CDL.
`pushp` direct pull-ups M21/M22 (q ← gate outn); `eqint` parallel dip/din equaliser M23/M24 in
the reset row (its first drawing puts dip and din on two full-width lanes: offset −2 mV);
`eqser` series equaliser M23 (dip–eqm) / M24 (din–eqm) in a row `eq` of its own, one island
centred on the axis, dip/din on one mirrored lane; `nandp`/`nandn` the NAND stage (M11–M14,
keepers M17–M20 re-wired; rows `_logic_nand`, q and qb on full-width lanes balanced against
the rails); `nandd` balance devices M25/M26; `nandq` PMOS pull-downs M29/M30 of the NAND stage
(a vss lane in the PMOS row, tapped by the vss straps); `keepf` keeper feet M27/M28 (rows
`_logic_feet`).
