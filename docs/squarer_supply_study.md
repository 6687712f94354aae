# Squarer at ±5 % supply: study of the out_range_mv misses at 1.14 V

> **Applied** (8a9cfe9, 2026-12-16 21:2x UTC): cN is the committed sizing. Through the
> repository's own commands: `check squarer --corners pvt --quick --workers 4` 135/135 (2025
> verdicts, 1637 s), `--corners vdd` (tt and cN's own ten extremes at 1.14/1.26 V, 22 corners)
> 330/330 (524 s), `--corners tt,extremes` 11/11 (285 s); bias cell re-checked on the new MB
> replica (9028116). The text below is the study as it was run before that.

Study only (2026-12-16, 19:09-20:00 UTC). Nothing under `shuntpeak/` was changed: every
candidate was built from a sizing dict (and, for the structural ones, a copy of the template
under /tmp rendered exactly as `netlist.build` renders the real one) and run through the block's
own benches, `shuntpeak.blocks.squarer.measure.measure(...)` with `Options(quick=True, workers=3)`
(the CI bench forms of `check squarer --quick`), judged with `spec.evaluate` against the
unchanged `spec.yaml`. Reference current: the bias cell's transistor-level `isq` in every deck
(the cell was not changed).

**Result.** One candidate (`cN` below) passes every row at the 8 bounding corners (120/120
verdicts) and at the wider set tt + the ten recorded extremes at 1.2, 1.14 and 1.26 V
(33 corners, 495/495 verdicts). Least margins over those 33 corners: out_range_mv 38.70 mV at
ff/bcs/typ/85/1.14 (+0.70, a corner outside the 8), noise_win_uv 95.53 µV at
ss/wcs/bcs/85/1.26 (+1.97), vcm_out 0.1665 V at ss/bcs/bcs/85/1.14 (+0.0165), idd_ma 3.467 mA
at ff/bcs/typ/85/1.26 (+0.033). The change: all three tails at half the current density
(MB 8/4, MT1 288/72, MTS 64/16: same ratios), the balun gate bias vb1 from a diode-referenced
string instead of the vdd divider (one new kit device MR), MS 33 → 30.8 µm, Rcm 1350 → 1300 Ω.
It had not been run over the 135-corner matrix then (see the section added at 20:25); the exact diff is at the end.

## Where the 1.14 V misses come from

Operating points (op deck with the bias cell, printed PSP values) of the committed sizing:

| corner | iref µA | d1 (V) | t1 (V) | V_dsat MT1 | I_T1 mA | outn (V) |
|---|---|---|---|---|---|---|
| ss/wcs/wcs/-40/1.14 | 37.0 | 0.830 | 0.119 | 0.137 | 1.02 | 0.250 |
| ss/wcs/wcs/-40 | 37.3 | 0.867 | 0.152 | 0.138 | 1.10 | 0.283 |
| ss/bcs/wcs/-40/1.14 | 53.4 | 0.797 | 0.094 | 0.151 | 1.36 | 0.204 |
| ff/wcs/bcs/85/1.14 | 48.5 | 0.656 | 0.218 | 0.188 | 1.57 | 0.253 |
| ff/bcs/typ/85/1.26 | 70.8 | 0.661 | 0.246 | 0.202 | 2.35 | 0.241 |
| ss/wcs/bcs/85/1.14 | 46.9 | 0.742 | 0.144 | 0.175 | 1.29 | 0.231 |
| ss/bcs/bcs/85/1.14 | 68.4 | 0.701 | 0.112 | 0.190 | 1.72 | 0.176 |

1. **The vertical stack at 1.14 V.** From vdd down: the balun load drop I_M1·RL1, M1's V_DS
   (≥ V_ov1 plus the signal swing), the tail headroom t1 = vb1 − V_GS(M1) (≥ V_dsat of MT1);
   and, on the core side, d1 − V_GS(MS) = outn (≥ 0.15 V, vcm_out). With a vdd divider
   (vb1 = 0.708·vdd) the cold ss corners, where V_GS(M1) is highest (0.69-0.71 V), leave MT1 in
   triode (t1 0.119 < 0.137 V at ss/wcs/wcs/-40/1.14; at ss/bcs/wcs/-40 already at 1.2 V), so the
   balun current and gain fall (I_T1 −7 %, k at 3.1 GHz −6 % from 1.2 to 1.14 V there).
2. **Why a higher vb1 alone fails.** At ss/bcs/bcs/85/1.14 MT1 is also in triode (t1 0.112 V,
   I_T1 = 1.72 mA, 70 % of 36·iref) and that starving is what keeps vcm_out at 0.176 V: with the
   full ratio the drop would be ≈ 0.58 V (RL1 ≈ 509 Ω there) and outn would fall below 0.15 V.
   The `Rtop 22 kΩ` trial of the spec notes shows exactly that (vcm_out 0.142 V there).
   At the hot ff corners the stack is short at the top instead: the balun pair goes into triode at
   the signal peaks (the gate rises by A while the drain falls by G·A/2), so a higher vb1 costs
   range there.
3. **What limits the range.** Split of the square-law deviation at 200 mV, 3.1 GHz, into the
   balun (rms of v(d1a,d1b) against its small-signal gain) and the core (output against
   K_core·⟨v_d²⟩), committed sizing: ss/wcs/wcs/-40/1.14 balun −0.74 dB, core −0.64 dB;
   ff/wcs/bcs/85/1.14 balun −0.77, core −0.38. Both parts matter at the cold corner; the balun
   (headroom) dominates at the hot ff corners. So out_range is not simply ∝ V_ov(MS) here:
   raising the core current alone (MTS 9×) *lowered* the cold corner (K falls faster than the
   range grows) and raised the hot one.
4. **Consequences.** (a) Every tail at half the density (lower V_dsat) keeps MT1 saturated at the
   cold corners without raising vb1 much. (b) vb1 should follow V_GS(M1) over process (ss vs ff)
   and a little over temperature, and less of vdd: lower at hot/ff (softer tail, more M1 headroom,
   less current at the idd corner), a bit higher at cold/ss. A diode (MR, weak/moderate inversion)
   plus resistor under the top resistor gives vb1 ≈ (1−k)·V_GS(MR) + k·vdd with k ≈ 0.55
   (cN, op): ff − ss at 85 °C/1.14 V −37 mV (divider: 0), ss −40 → 85 °C −25 mV (divider: 0),
   d(vb1)/d(vdd) ≈ 0.6 at ss/wcs/wcs/-40 (0.838 → 0.874 V from 1.14 to 1.2 V; divider 0.708).
   The supply slope is only a little smaller; the gain is the process and temperature tracking. (c) The remaining cold deficit is the core: a narrower MS (more V_ov) helps both the
   cold and the hot corner; its price is output noise, bought back with a slightly smaller Rcm
   (the CM-sense resistors' thermal noise reaches outp through the reference pair; by the hand
   formula of hand.py, with an estimated Rcm of ≈ 1.45 kΩ at wcs/85 °C, about half the noise_win power; a capacitor on `cm` to filter it is *not* an
   option, see cD).

## Candidates

Columns: what was measured, the worst row/corner/margin of what was measured. "8c" = the
8 bounding corners ss/wcs/wcs/-40/1.14, ss/bcs/wcs/-40/1.14, ff/wcs/bcs/85/1.14,
ff/bcs/typ/85/1.26, ss/wcs/bcs/85/1.14, ss/bcs/bcs/85/1.14, ss/wcs/wcs/-40, ff/bcs/typ/85.
"screen" = measure(rows=out_range_mv, k_eff, k_10g6, noise_win_uv, idd_ma, vcm_out) at 8c;
"or2" = out_range_mv at ss/wcs/wcs/-40/1.14 | ff/wcs/bcs/85/1.14 only; "noise" = noise_win_uv at
ss/wcs/bcs/85/1.14; "op" = operating point only (idd, outn). All margins against spec.yaml limits.

| id | change (from) | measured | result (worst, margin) |
|---|---|---|---|
| base | committed sizing (MS 33) | screen 8c, 131 s | out_range 35.33 at ss/wcs/wcs/-40/1.14 (−2.67) FAIL; ss/bcs/wcs/-40/1.14 36.58, ff/wcs/bcs/85/1.14 37.47; noise 95.57 (+1.93); vcm 0.1764 (+0.026); idd 3.477 (+0.023) |
| A (earlier, /tmp/sqc/A.log) | tails half density + RL1 480 | 8c full, 243 s (not my run) | out_range 34.53 at ss/wcs/wcs/-40/1.14 (−3.47), idd 3.637 at ff/bcs/typ/85/1.26 (−0.137) FAIL |
| B (earlier, /tmp/sqc/B.log) | Rtop 31 k | 8c full, 249 s (not my run) | out_range 34.62 at ss/wcs/wcs/-40/1.14 (−3.38) FAIL |
| mb8 | tails half density (MB 8/4, MT1 288/72, MTS 64/16) | op + balun/core split | ss/wcs/wcs/-40/1.14: MT1 saturated (t1 0.121 > 0.118), balun −0.61 dB at 200 mV (was −0.74); ff/wcs/bcs/85/1.14: balun −0.95 dB (was −0.77); idd 3.530 at ff/bcs/typ/85/1.26 (op, −0.030) FAIL |
| c1 | M1 22/11 | split at 3 corners | balun compression down, K(3.1 GHz) −9 % at ss/wcs/wcs/-40/1.14; estimated out_range lower; not pursued |
| c2 | M1 22/11, RL1 600 | split at 3 corners | K −3 %, balun −0.69 dB; not pursued |
| PMOS bleed | PMOS current sources beside RL1 (template written, not simulated) | — | rejected on estimate: ≥ 20 fF more on d1a/d1b moves the balun pole 6.6 → ≈ 5 GHz, k_10g6 ×≈0.65 (< 0.382) |
| **a1** | mb8 + diode-referenced vb1 (MR 1/0.5, Rtop 28 k, Rbot 22 k) | screen 8c, 133 s | out_range 38.00 at ss/wcs/wcs/-40/1.14 (+0.0006); ff/wcs/bcs/85/1.14 38.98; noise 95.46 (+2.04); vcm 0.1696 (+0.020); idd 3.440 (+0.060) — all pass, no margin |
| a2 | a1, tails L 0.26, W ×2 | op | idd 3.739 at ff/bcs/typ/85/1.26 FAIL; outn 0.123 at ss/bcs/bcs/85/1.14 FAIL |
| a3 | a1, tails L 0.26, same W | op | idd 3.625 FAIL; outn 0.137 FAIL (the mirror gives 7-12 % more at L 0.26) |
| a4 | a1, MT1 32× + M1 22 + RL1 640 + MTS 9× | op + split | idd 3.290 (+0.21) but K(3.1 GHz) −11 % at the cold corner; not pursued |
| v1 | a1, MS 30.8/14 | or2, 37 s | 38.23 \| 41.19 |
| v2 | a1, MTS 72/18 (9×) | or2 | 37.03 \| 40.27 (cold worse) |
| v3 | a1, M1 28/14 | or2 | 37.97 \| 38.64 |
| v4 | a1, RL1 600 | or2 | 38.92 \| 36.51 |
| v5 | a1, Rbot 24 k | or2 | 38.76 \| 38.15 |
| cA | a1, MS 30.8, Rbot 24 k, RL1 580 | or2 | 39.49 \| 37.98 |
| **cB** | a1, MS 30.8, Rbot 24 k | 8c full, 162 s | 0/120 fail: out_range 38.90 at ss/wcs/wcs/-40/1.14 (+0.90); noise 96.32 at ss/wcs/bcs/85/1.14 (+1.18); vcm 0.1588 at ss/bcs/bcs/85/1.14 (+0.0088); idd 3.457 (+0.043) |
| cC | a1, MS 28.6/13, Rbot 24 k, RL1 600 | or2 | 40.06 \| 37.63 |
| cD | cB + 2 pF cap_cmim cm–gnd | noise | 117.72 µV (−20.2) FAIL: the balun's own CM noise no longer cancels above the cm pole |
| cE / cF / cG | cB with Rbot 23 k / MS 31.5/15 / M1 28/14 | op | outn at ss/bcs/bcs/85/1.14 0.162 / 0.159 / 0.153; idd 3.446 / 3.458 / 3.474 |
| cH | cB, Rcm 1450 | or2 + noise | 39.28 \| 39.48; noise 98.14 (−0.64) FAIL |
| cI | cB, MTS 60/15 (7.5×) | or2 + noise | 39.40 \| 39.06; noise 97.02 (+0.48) |
| cL | cB, MR 6/0.4, Rtop 22 k, Rbot 28 k | or2 + noise + op | 39.22 \| 39.07; noise 96.32; outn 0.167 at ss/bcs/bcs/85/1.14; idd 3.467 |
| nA | cL, MTS L 0.26 (same W) | noise + op | not comparable: tail current ×2.4 against the L 0.13 mirror diode (presumably the higher V_th of the minimum-L device), idd 2.91 mA at ss/wcs/bcs/85/1.14 |
| nB | cL, Rcm drawn 1.0 µm wide | noise | 96.60 (width does not help) |
| nC | cL, all tails L 0.26 (MT1 260/65, MTS 57.6/16) | noise + op | 96.59 (tail flicker is not the noise); idd 3.370 at ff/bcs/typ/85/1.26 |
| **cN** | cL, Rcm 1300 | 8c full 170 s; 33 corners 691 s | **0/120 and 0/495 fail** (below) |

vb1 of the bias string (op; columns ss/wcs/wcs/-40/1.14, ss/bcs/wcs/-40/1.14, ff/wcs/bcs/85/1.14,
ff/bcs/typ/85/1.26, ss/wcs/bcs/85/1.14, ss/bcs/bcs/85/1.14): divider (committed) 0.807 0.807
0.808 0.892 0.808 0.807; MR 1/0.5 Rtop 28 k Rbot 24 k 0.832 0.840 0.771 0.849 0.818 0.828;
MR 6/0.4 Rtop 22 k Rbot 28 k (cN) 0.838 0.841 0.774 0.853 0.811 0.816. Two stacked diodes
(no resistor) spread far too much over process (ff − ss ≈ −200 mV) and a small strong-inversion
diode loses the temperature slope.

## cN results

8 bounding corners (`full`, 170 s, 3 workers): 0 of 120 verdicts fail.

| corner | iref µA | idd mA | vcm_out V | k_eff | range mV | out_range mV | noise_win µV |
|---|---|---|---|---|---|---|---|
| ss/wcs/wcs/-40/1.14 | 37.09 | 1.624 | 0.2422 | 1.204 | 180.0 | 39.00 | 80.55 |
| ss/bcs/wcs/-40/1.14 | 53.53 | 2.241 | 0.1824 | 1.322 | 177.4 | 41.61 | 73.28 |
| ff/wcs/bcs/85/1.14 | 48.59 | 2.361 | 0.2558 | 1.024 | 195.1 | 38.97 | 92.86 |
| ff/bcs/typ/85/1.26 | 70.88 | 3.467 | 0.2439 | 1.087 | 203.6 | 45.06 | 85.58 |
| ss/wcs/bcs/85/1.14 | 47.03 | 2.003 | 0.2296 | 0.9318 | 214.9 | 43.04 | 95.37 |
| ss/bcs/bcs/85/1.14 | 68.58 | 2.713 | 0.1665 | 0.9264 | 221.6 | 45.48 | 86.49 |
| ss/wcs/wcs/-40 | 37.41 | 1.715 | 0.2786 | 1.257 | 182.5 | 41.86 | 80.51 |
| ff/bcs/typ/85 | 70.52 | 3.313 | 0.2156 | 1.061 | 199.1 | 42.06 | 85.20 |

Wider set `tt,extremes,vdd` (tt and the ten recorded extremes at 1.2, 1.14 and 1.26 V,
33 corners, 691 s, 3 workers): 0 of 495 verdicts fail. Worst corner of each row:

| row | value | corner | margin |
|---|---|---|---|
| k_3g1 | 1.349 V/V² | ss/bcs/bcs/85/1.14 | +0.967 |
| k_7g | 0.8626 V/V² | ss/wcs/bcs/85/1.14 | +0.481 |
| k_10g6 | 0.5533 V/V² | ss/wcs/bcs/85/1.14 | +0.171 |
| k_eff | 0.9264 V/V² | ss/bcs/bcs/85/1.14 | +0.162 |
| range_mv | 177.4 mV | ss/bcs/wcs/-40/1.14 | +64.4 |
| out_range_mv | 38.70 mV | ff/bcs/typ/85/1.14 | +0.703 |
| noise_win_uv | 95.53 µV | ss/wcs/bcs/85/1.26 | +1.97 |
| front_noise_nv | 3.169 nV/√Hz | ss/wcs/bcs/85/1.14 | +12.0 |
| env_bw_ghz | 10.06 GHz | ss/wcs/typ/-40/1.14 | +6.67 |
| offset_sigma_mv | 3.83 mV | ss/wcs/bcs/85/1.26 | +2.50 |
| offset_sys_mv | −1.05e-05 mV | ff/bcs/typ/85/1.26 | +1.00 |
| offset_drift_mv | 0.6863 mV | ss/wcs/bcs/85/1.14 | +1.21 |
| vcm_out | 0.1665 V | ss/bcs/bcs/85/1.14 | +0.0165 |
| idd_ma | 3.467 mA | ff/bcs/typ/85/1.26 | +0.033 |
| lna_gain_db | 17.79 dB | ss/wcs/bcs/85/1.14 | +5.79 |

out_range_mv at the other 1.14 V corners of that set: ss/wcs/typ/-40 39.07, ff/wcs/typ/-40
41.32, ff/bcs/typ/-40 44.45, ss/bcs/typ/85 45.48, tt 45.81 mV; at 1.2 V the least is
ss/wcs/wcs/-40 41.86 mV (committed sizing: 39.13). offset_sigma_mv rises from 3.11 (committed,
worst) to 3.83 mV (narrower MS).

Margins are thin but positive everywhere measured: out_range +0.70 mV (1.8 %), noise +1.97 µV,
vcm_out +16.5 mV, idd +33 µA. The trades seen on the way (table above) bound what sizing alone
can still buy: Rcm and MS move out_range against noise_win (cH, cI, v1), RL1 and vb1 move the
cold corners against the hot ff ones (v4, v5, cA), any tail-current increase costs idd at
ff/bcs/typ/85/1.26.

## The change (cN), to apply in the next session

```diff
--- a/shuntpeak/blocks/squarer/sizing.yaml
+++ b/shuntpeak/blocks/squarer/sizing.yaml
@@ -2,18 +2,19 @@
 # Units: w, l in µm (w = total width over ng fingers); R in ohm at rppd width w (µm); C in F;
 # the reference current comes from the shared bias cell (its isq output; the benches simulate the cell).
 mos:
-  MB:  {type: n, w: 4.0,   l: 0.13, ng: 2}    # iref diode: mirror reference of the three tails
-  MT1: {type: n, w: 144.0, l: 0.13, ng: 36}   # balun tail (36 x iref)
+  MB:  {type: n, w: 8.0,   l: 0.13, ng: 4}    # iref diode: mirror reference of the three tails (half the current density of 4/2: lower V_dsat of every tail)
+  MT1: {type: n, w: 288.0, l: 0.13, ng: 72}   # balun tail (36 x iref)
   M1:  {type: n, w: 26.0,  l: 0.13, ng: 13}   # balun pair (each)
-  MS:  {type: n, w: 33.0,  l: 0.13, ng: 15}   # squaring and reference pair devices (each of 4); 33 (was 36): more overdrive for the square-law output range at wcs (out_range_mv 37.95 mV at ff/wcs/wcs/85 with 36)
-  MTS: {type: n, w: 32.0,  l: 0.13, ng: 8}    # squaring and reference tails (8 x iref each)
+  MS:  {type: n, w: 30.8,  l: 0.13, ng: 14}   # squaring and reference pair devices (each of 4); 30.8 (was 33): more core overdrive for out_range_mv at ±5 % supply
+  MTS: {type: n, w: 64.0,  l: 0.13, ng: 16}   # squaring and reference tails (8 x iref each)
+  MR:  {type: n, w: 6.0,   l: 0.4,  ng: 1}    # balun gate bias diode: vb1 = V_GS(MR) + I*Rbot tracks the balun's V_GS (process, temperature), less of vdd
 res:
-  Rtop: {R: 28000, w: 0.5}
-  Rbot: {R: 68000, w: 0.5}
+  Rtop: {R: 22000, w: 0.5}
+  Rbot: {R: 28000, w: 0.5}                    # now in series with the diode MR (vb1 - MR - xr - Rbot - gnd)
   Rg:   {R: 10000, w: 0.5}
   Rin:  {R: 50000, w: 0.5}
   RL1:  {R: 560,   w: 2.0}
-  Rcm:  {R: 1350,  w: 0.5}
+  Rcm:  {R: 1300,  w: 0.5}                    # 1300 (was 1350): output noise margin (the CM-sense resistors' noise reaches the reference pair)
 cap:
   Cin: 1.0e-12
   Cdec: 2.0e-12
--- a/shuntpeak/blocks/squarer/squarer.cir.j2
+++ b/shuntpeak/blocks/squarer/squarer.cir.j2
@@ -26,9 +26,11 @@
 * --- bias: iref into the diode MB; the three tails mirror it ---
 {{ mos('MB', 'iref', 'iref', 'gnd', 'gnd', 'MB') }}
 {{ cap('CB', 'iref', 'gnd', 'Cdec') }}
-* --- balun gate bias: divider from vdd, decoupled ---
+* --- balun gate bias: resistor from vdd into a diode + resistor, decoupled ---
 {{ res('RV1', 'vdd', 'vb1', 'Rtop') }}
-{{ res('RV2', 'vb1', 'gnd', 'Rbot') }}
+* (diode-referenced: vb1 = V_GS(MR) + I*Rbot, I = (vdd - vb1)/Rtop: tracks the balun's V_GS, less of vdd)
+{{ mos('MR', 'vb1', 'vb1', 'xr', 'gnd', 'MR') }}
+{{ res('RV2', 'xr', 'gnd', 'Rbot') }}
 {{ cap('CV1', 'vb1', 'gnd', 'Cdec') }}
 * --- active balun: single-ended in (RIN defines the input's DC level when a DC-blocked
 *     source such as the LNA drives it), g1b AC-grounded ---
```

Both hunks were checked with `patch -p1 --dry-run` against commit e922a01's files (unchanged at
ea3e23d). The candidate was rendered with the same jinja settings as `spice.render` and
`netlist.geometry` (MSA = MS), so `netlist.build()` on the patched files gives the netlist
measured here. Also needed with it: `hand.py` line 111 (`i_div = vdd/(Rtop+Rbot)`) no longer
describes the bias string (≈ (vdd − vb1)/Rtop, 13-19 µA); the device table and the bias text
of docs/squarer.md (`report squarer`); spec.yaml notes/extremes.

## cN over the 135-corner matrix at 1.2 V (added 20:25 UTC)

Run after the study, with the same harness (`lib.full('cN', 'pvt', 5, 'cN_pvt')`: the block's
CI-form benches through `measure.measure`, judged with `spec.evaluate`; 1714 s on 5 processes,
machine shared with a CI run): **0 of 2025 verdicts fail** (135/135 corners). Worst corner per row:

| row | worst | corner | margin |
|---|---|---|---|
| k_3g1 | 1.421 V/V² | ss/bcs/bcs/85 | +1.04 |
| k_7g | 0.8942 V/V² | ss/wcs/bcs/85 | +0.512 |
| k_10g6 | 0.5722 V/V² | ss/wcs/bcs/85 | +0.19 |
| k_eff | 0.9655 V/V² | ss/wcs/bcs/85 | +0.202 |
| range_mv | 180.2 mV | ss/bcs/wcs/-40 | +67.2 |
| out_range_mv | 41.86 mV | ss/wcs/wcs/-40 | +3.86 |
| noise_win_uv | 95.46 µV | ss/wcs/bcs/85 | +2.04 |
| front_noise_nv | 3.099 nV/√Hz | ss/wcs/bcs/85 | +12.1 |
| env_bw_ghz | 10.17 GHz | ss/wcs/bcs/-40 | +6.78 |
| offset_sigma_mv | 3.828 mV | ss/wcs/typ/85 | +2.5 |
| offset_sys_mv | -8.5e-06 mV | ff/bcs/typ/85 | +1 |
| offset_drift_mv | 0.6814 mV | ss/wcs/typ/-40 | +1.22 |
| vcm_out | 0.1899 V | ss/bcs/typ/85 | +0.0399 |
| idd_ma | 3.313 mA | ff/bcs/typ/85 | +0.187 |
| lna_gain_db | 18.49 dB | ss/wcs/bcs/85 | +6.49 |

(Committed sizing, same matrix: out_range 39.13 mV +1.13, noise 95.83 µV +1.67, idd 3.329 mA
+0.171.) The supply set must then be re-run at cN's own extremes (the 33-corner run above used
the committed sizing's recorded extremes).

## Open

- Applying cN also moves the bias cell's isq rows: the bias benches load isq with a replica of
  the squarer's MB from its sizing.yaml (4/0.13 µm, 2 fingers today, 8/0.13 µm, 4 fingers with
  cN): re-run `check bias --corners pvt` and its tests, then the chain (`check system`, the
  matrix ranking `system/worst.py`, the BER curves), which simulate this squarer.

- The 135-corner matrix at 1.2 V on cN (the MS, tail-density and vb1 changes move every
  corner; a new worst corner is possible — ff/bcs/typ/85/1.14 became the out_range worst of the
  33, outside the 8 bounding corners), then `check squarer --corners vdd` and the long forms.
- Margins are thin (out_range +0.70 mV, idd +33 µA). The structural direction not tried for
  lack of time: a balun tail current whose I·R_load spread is smaller than the constant-gm
  current's (the drop budget of ss/bcs/bcs/85/1.14 is what forces MT1 to starve there), or a
  common-mode loop on the balun outputs setting d1 directly.

## How it was run

Scripts under /tmp/sqc (not committed): a candidate is a sizing dict; structural candidates
render a template copy with `jinja2.Environment(trim_blocks=True, lstrip_blocks=True,
keep_trailing_newline=True, undefined=StrictUndefined)` and the `sp` filter = `spice.fmt`,
`m = netlist.geometry(s)["mos"]` with `m["MSA"] = m["MS"]`, into a `block.Netlist`
(subckt/ports from netlist.py). Then `measure.measure(nl, pdk.corner_set(C, spec.extremes()),
Options(quick=True, workers=3, out=build/squarer/sqc_<name>))` and `spec.evaluate` +
`spec.worst_corners`; screens pass `rows=[...]` to run only the benches those rows need. Op
deck: `bench.header` + the DUT + `print` of node voltages and `@n.x1.x<dev>.nsg13_lv_nmos[ids,
vth, vdss, gm]`. Balun/core split: the 3.1 GHz conversion deck with an added
`meas tran rms v(x1.d1a)-v(x1.d1b)` per amplitude. Never more than 3 ngspice processes.
Wall times: screen 8c 131-133 s; full 8c 162-170 s; or2 37-42 s; noise 3 corners ≈ 10 s;
op 8 corners ≈ 2 s; the 33-corner run 691 s (19:41-19:53 UTC).
After the diff is applied, the same sets through the repository's own command:
`.venv/bin/python -m shuntpeak check squarer --quick --workers 3 --corners
ss/wcs/wcs/-40/1.14,ss/bcs/wcs/-40/1.14,ff/wcs/bcs/85/1.14,ff/bcs/typ/85/1.26,ss/wcs/bcs/85/1.14,ss/bcs/bcs/85/1.14,ss/wcs/wcs/-40,ff/bcs/typ/85`
and `--corners tt,extremes,vdd`.
