# The model's layout allowance (issue 20, part 1)

Every extracted `sg13_lv_nmos/pmos` keeps the kit default `pre_layout=1`. Does that count the
gate's layout capacitance twice (with what Magic extracts), or does `pre_layout=0` lose the
contact-to-gate capacitance Magic does not extract? This study measures the three sides and
picks the rule. It is evidence only: nothing in the flow changes here.

    .venv/bin/python studies/allowance/study.py            # all parts, ~13 min on 8 cores
    .venv/bin/python studies/allowance/study.py --part model   # or magic: seconds each

Output: `build/allowance/results.json` and the tables below (`study.py` prints them). The
numbers below are from one run (deterministic: no random draws; ngspice one thread a run).

Fingers (drawn by our generator `shuntpeak.layout.mos.mos`; the comparator's `array.py`
uses the same contact-to-gate spacing Cnt.f = 0.11 µm and 0.26 µm Metal1 strips):

| name | device | drawn cross-section (µm) |
|---|---|---|
| plain_l0.2 | nmos 3/0.2, rfmode 0 (the comparator's input finger) | contact 0.16, 0.11 from the gate; M1 strip 0.26, 0.06 from the gate; contacts at a 0.34 pitch along the finger (8 rows) |
| plain_l0.13 | nmos 3/0.13, rfmode 0 | same |
| rf | nmos 4.19/0.13, rfmode 1, `gate_both`, `strap=0.5` (LNA M1's finger) | same contacts (12 rows); Via1 + Metal2 strap over half of each S/D strip; the middle finger of three |

## 1. What `pre_layout=1` adds (ngspice `.op`)

A copy of the kit's moslv models gives each place where `pre_layout` acts its own switch
(`dlq`, `lov`, `cfrw` in sg13g2_moslv_parm.lib) and a factor on the whole `cfrw` (to read the
model's outer fringe CFR). All switches at 1 (0) reproduce the unmodified kit at
`pre_layout=1` (0) exactly (checked every run: difference 0). One finger, `ng=1` (as
extracted), tt, 27 °C; sat = VGS 0.65 V, VDS 0.6 V; off = VGS 0, VDS 0.6 V. Cgs = cgs + cgsol,
Cgd = cgd + cgdol (fF per finger). The parts add up exactly to the total.

| finger | bias | Cgg at 0 | dlq: ΔCgs / ΔCgd | lov: ΔCgs / ΔCgd | cfrw: ΔCgs / ΔCgd | all: ΔCgg | ΔCgg per µm (aF/µm) | model's CFR, both sides, at 0 / 1 |
|---|---|---|---|---|---|---|---|---|
| nmos 3/0.2, rf 0 | sat | 5.529 | 0.441 / 0.008 | 0.398 / 0.375 | 0 / 0 | 1.253 | 418 | 1.196 / 1.196 |
| nmos 3/0.2, rf 0 | off | 3.347 | 0 / 0 (Cgb +0.101) | 0.372 / 0.336 | 0 / 0 | 0.810 | 270 | 1.196 / 1.196 |
| nmos 3/0.13, rf 0 | sat | 3.747 | 0.387 / 0.005 | 0.398 / 0.375 | 0 / 0 | 1.199 | 400 | 1.196 / 1.196 |
| nmos 3/0.13, rf 0 | off | 2.985 | 0 / 0 (Cgb +0.097) | 0.372 / 0.336 | 0 / 0 | 0.806 | 269 | 1.196 / 1.196 |
| nmos 4.19/0.13, rf 1 | sat | 3.279 | 0.067 / 0.000 | 0.620 / 0.583 | 0.180 / 0.180 | 1.736 | 414 | 0.009 / 0.368 |
| nmos 4.19/0.13, rf 1 | off | 2.969 | 0 / 0 (Cgb +0.148) | 0.579 / 0.522 | 0.180 / 0.180 | 1.609 | 384 | 0.009 / 0.368 |
| pmos 3/0.13, rf 0 | sat | 2.730 | 0.602 / −0.015 | 0.440 / 0.407 | 0 / 0 | 1.518 | 506 | 0.603 / 0.603 |
| pmos 3/0.13, rf 0 | off | 2.158 | 0.005 / −0.007 | 0.403 / 0.349 | 0 / 0 | 0.947 | 316 | 0.603 / 0.603 |
| pmos 4.19/0.13, rf 1 | sat | 3.820 | 0.097 / −0.010 | 0.686 / 0.634 | 0.580 / 0.580 | 2.810 | 671 | 0.946 / 2.105 |
| pmos 4.19/0.13, rf 1 | off | 3.509 | 0.008 / −0.011 | 0.628 / 0.544 | 0.580 / 0.580 | 2.634 | 629 | 0.946 / 2.105 |

Per µm and per side: `lov` adds 118–129 aF/µm (nmos rf 0), 131–144 (nmos rf 1, its `dwq`
widens the CV width by 0.47 µm); `cfrw` adds 43 (nmos rf 1 only); `dlq` adds 147 aF/µm to Cgs
in saturation (nmos 3/0.2) and nothing off (there it goes to Cgb) — an intrinsic,
bias-dependent charge, unlike any layout capacitance. The model's own outer fringe CFR at
`pre_layout=0` is 199 aF/µm per side for nmos rfmode 0 (cfrw 2e-16), 100 for pmos rfmode 0,
113 for pmos rfmode 1, and **1 aF/µm for nmos rfmode 1** (cfrw 1e-18 F): the kit's RF NMOS at
0 has no outer fringe at all.

## 2. Field solve of the finger (shuntpeak.fd2d, the ITF stack)

Heights from the kit's ITF (`fd2d.layer_z`): silicon (Activ) 0.4–0.8 µm, GatPoly 0.8–0.96,
contact plugs from the silicon to Metal1 (0.8–1.48), Metal1 1.48–1.90, Via1 1.90–2.40, Metal2
2.40–2.89; dielectrics the ITF's planar layers (trench 8.85, field oxide 3.95, a 40 nm
nitride 6.5 on the silicon, oxide 4.1 above). The substrate plane z = 0 is the reference.

**Channel and diffusion.** The silicon under the gate is its own conductor (the channel, at
S/D potential in the sense of a Maxwell matrix entry); the gate's bottom face sees it across
one grid step (the 2.45 nm gate oxide cannot be resolved): that coupling is the model's
intrinsic capacitance and is read apart and excluded. The diffusions beside the gate are
conductors too (the S/D nets); the gate's coupling to their surface is the outer fringe (the
model's CFR), reported apart. Plugs, Metal1, Via1 and Metal2 of each side are separate
conductors, so the gate's charge on each is its own part.

Three views: **2.5-D** — every distinct cross-section along the channel (contact rows, the
gaps between them, strap ends) solved once in 2-D and weighted by its length; **3-D** — the
periodic contacted cell (one contact pitch, plug as drawn), CG on a uniform grid; **per
finger** = 2.5-D + (3-D − the 2-D average of the same cell) over the contacted length.
The 2-D cut misses the plug's faces along the finger: in 3-D a plug takes 1.8× what the 2.5-D
average gives it, and it shields Metal1 (M1 falls from 8.5 to 1.7 aF/µm).

Per µm and per side (aF/µm), ITF, h = 0.01 µm:

| finger | plug 3-D | M1 3-D | plug + M1 3-D | plug 2.5-D | M1 2.5-D | Via1 + M2 | outer fringe (gap 2.5 nm) |
|---|---|---|---|---|---|---|---|
| plain_l0.2 | 63.0 | 1.7 | 64.7 | 34.5 | 8.5 | 0.25 | 139 |
| plain_l0.13 | 59.3 | 0.9 | 60.2 | 32.6 | 7.0 | 0.21 | 138 |
| rf | 59.2 | 0.9 | 60.1 | 32.6 | 5.9 | 0.09 | 136 |

Per finger (aF, both sides together, over the channel width; per µm of W in the 7th
column), with the dielectric variants — `oxide`: the ITF's nitride as oxide; `nitride`: a
conformal 50 nm nitride shell around the gate (the process spec's ILD0 nitride, Fig. 1.1.2):

| finger | variant | plug | Metal1 | Via1 + M2 | plug + M1 + M2 | per µm of W (aF/µm) | outer fringe |
|---|---|---|---|---|---|---|---|
| plain_l0.2 | itf | 342.5 | 10.8 | 1.5 | **354.8** | 118.3 | 832 |
| plain_l0.2 | oxide | 343.8 | 10.9 | 1.5 | 356.2 | 118.7 | 548 |
| plain_l0.2 | nitride | 413.0 | 12.4 | 1.6 | 427.1 | 142.4 | 865 |
| plain_l0.13 | itf | 322.6 | 6.1 | 1.2 | **329.9** | 110.0 | 831 |
| plain_l0.13 | oxide | 323.9 | 6.2 | 1.3 | 331.4 | 110.5 | 547 |
| plain_l0.13 | nitride | 393.0 | 7.2 | 1.4 | 401.6 | 133.9 | 865 |
| rf | itf | 482.8 | 5.8 | 0.7 | **489.4** | 116.8 | 1143 |
| rf | oxide | 484.7 | 5.8 | 0.8 | 491.3 | 117.2 | 748 |
| rf | nitride | 587.9 | 7.0 | 0.8 | 595.8 | 142.2 | 1188 |

The plug part is robust (oxide 0 %, nitride shell +21 %); the outer fringe is not (±30 %:
it lives in the corner between gate and silicon, whose dielectric and spacer the ITF does not
describe). Per contact and side the plug is 63.0 × 0.34 = 21.4 aF (L 0.2) / 20.2 aF (L 0.13).

**Grid convergence** (halving h):

| finger | quantity | h = 0.01 | h/2 | h/4 | change h → h/2 |
|---|---|---|---|---|---|
| plain_l0.2 | 2.5-D plug (aF per finger) | 187.91 | 186.50 | | −0.75 % |
| plain_l0.2 | 2.5-D Metal1 (aF per finger) | 47.52 | 47.46 | | −0.12 % |
| plain_l0.2 | 3-D plug (aF/µm per side, reduced domain) | 62.34 | 62.13 | | −0.33 % |
| plain_l0.2 | 3-D Metal1 (same) | 1.72 | 1.72 | | +0.01 % |
| plain_l0.2 | 2-D contact row plug (aF/µm) | 73.41 | 72.85 | 72.62 | −0.75 % |
| plain_l0.2 | 2-D contact row outer fringe (aF/µm) | 80.8 | 105.8 | 131.0 | +31 % |
| plain_l0.13 | 2.5-D plug / 3-D plug | 177.35 / 58.66 | 175.88 / 58.45 | | −0.82 / −0.36 % |
| rf | 2.5-D plug / 3-D plug | 265.95 / 58.62 | 263.76 / 58.40 | | −0.82 / −0.38 % |

Plug and Metal1 converge to better than 1 %. The outer fringe grows by the same 25.2 aF/µm
per halving — exactly (2·ε_nitride/π)·ln 2 = 25.4 aF/µm, the logarithm of a corner whose gap
is one grid step — so it is read at h/4 = 2.5 nm, the gate oxide (TGOXNW 2.45 nm), and
carried to 3-D as that increment. The reduced domain (only the two S/D columns, silicon top
to 2.0 µm) differs from the full one by 1 %.

## 3. What Magic extracts (pex.extract, its capacitance-only run)

Per inner finger = half the difference between n+2 and n fingers; per µm = the slope between
two finger widths (3 and 4.5 µm; rf 4.19 and 8.38 µm) — the in-channel part, without the
finger's ends (gate extension, strap, bus ends).

| finger | which | C gate–drain | C gate–source | C gate–substrate | C drain–source |
|---|---|---|---|---|---|
| plain_l0.2 | inner finger (fF) | 0.0658 | 0.0569 | 0.1505 | 0.3160 |
| plain_l0.2 | one-finger cell (fF) | 0.0476 | 0.0453 | 0.1963 | 0.3319 |
| plain_l0.2 | per µm of W, inner (aF/µm) | 13.7 | 12.5 | 17.4 | 127.6 |
| plain_l0.13 | inner finger (fF) | 0.0483 | 0.0406 | 0.1100 | 0.4167 |
| plain_l0.13 | one-finger cell (fF) | 0.0415 | 0.0353 | 0.1763 | 0.4323 |
| plain_l0.13 | per µm of W, inner (aF/µm) | 9.7 | 9.1 | 11.3 | 169.9 |
| rf | inner finger (fF) | 0.0969 | 0.0969 | 0.2141 | 0.6881 |
| rf | per µm of W, inner (aF/µm) | 6.4 | 6.4 | 12.5 | 163.9 |

Magic has no contact-to-gate rule; its gate–S/D inside the device is the Metal1 strips'
sideoverlap onto the gate poly: 13.1 / 9.4 / 6.4 aF/µm per side, 7–10× the 3-D Metal1 part
(it ignores the plugs' shielding). Its gate-to-substrate slope is 87.43 aF/µm² × L (17.4 for
L 0.2, 11.3 for 0.13; rf adds the gate side bars): Magic writes the **gate-over-channel area
as poly-over-field capacitance to the substrate** (`defaultareacap allpoly active 87.433`,
allpoly includes the fets), which the model's intrinsic charge already holds: 52 aF per
3/0.2 finger (0.9–1.6 % of its Cgg), 48 aF per LNA M1 finger (1.24 fF on its 26 fingers).
(The issue's "about 0.35 fF per finger" is not the bare device: here 0.12 fF per plain and
0.19 fF per RF inner finger, gate–drain plus gate–source.)

## 4. Comparison and the rule

What the `pre_layout=0` model lacks of the finger's gate–S/D capacitance (*needed*, from the
field solve, ITF; oxide..nitride in brackets): plug + Metal1 + Via1/Metal2 to the gate;
plus, where the kit's `pre_layout=0` model has no outer fringe of its own (only nmos
rfmode 1: CFR 1 aF/µm), the solved outer fringe less that CFR. What each rule counts of it
(per µm and per side, aF/µm; counted/needed − 1):

| model | bias | needed | A: `pre_layout=0` | B: A + plug | C: `pre_layout=1` (kit default) | D: C less Magic's in-device | E: A + (needed − Magic) |
|---|---|---|---|---|---|---|---|
| nmos 3/0.2, rf 0 | sat | 59 (59..71) | 13 (−78 %) | 70 (+19 %) | 217 (+267 %) | 204 (+245 %) | 59 (0) |
| nmos 3/0.2, rf 0 | off | 59 | 13 (−78 %) | 70 (+19 %) | 131 (+122 %) | 118 (+100 %) | 59 (0) |
| nmos 3/0.13, rf 0 | sat | 55 (55..67) | 9 (−83 %) | 63 (+15 %) | 204 (+270 %) | 194 (+253 %) | 55 (0) |
| nmos 3/0.13, rf 0 | off | 55 | 9 (−83 %) | 63 (+15 %) | 127 (+132 %) | 118 (+115 %) | 55 (0) |
| pmos 3/0.13, rf 0 | sat | 55 (55..67) | 9 (−83 %) | 63 (+15 %) | 248 (+352 %) | 239 (+335 %) | 55 (0) |
| pmos 3/0.13, rf 0 | off | 55 | 9 (−83 %) | 63 (+15 %) | 134 (+144 %) | 125 (+127 %) | 55 (0) |
| **nmos 4.19/0.13, rf 1** | sat | 194 (147..212) | 6 (−97 %) | 64 (−67 %) | **201 (+4 %)** | 194 (0) | 194 (0) |
| **nmos 4.19/0.13, rf 1** | off | 194 (147..212) | 6 (−97 %) | 64 (−67 %) | **181 (−7 %)** | 174 (−10 %) | 194 (0) |

(pmos rfmode 1 is not drawn — the LNA refuses an RF PMOS; its `pre_layout=0` model keeps a CFR
of 113 aF/µm, so it falls under the rfmode-0 rule: C would count +387..+435 %.)

What decides it:

* **rfmode 0**: the kit's allowance is 2–4.5× the whole layout capacitance of the finger
  (118–129 aF/µm per side of overlap, and in saturation 147 aF/µm of intrinsic Cgs from
  `dlq`, against 59 aF/µm of plug + Metal1 + Metal2), so `pre_layout=1` over-counts by
  0.4–0.9 fF per 3 µm finger even before Magic's part. `pre_layout=0` alone loses the plug
  (−78 %). The model at 0 keeps its own outer fringe (CFR 199 nmos, 100 pmos aF/µm per side).
* **rfmode 1 (nmos)**: the kit's RF model at 0 drops the outer fringe as well (CFR 199 → 1),
  so the allowance stands for outer fringe + plug: the kit adds 174 (off) – 194 (sat) aF/µm
  per side, the field solve needs 194 (147..212 by dielectric). Keeping 1 counts it within
  −7..+4 % (Magic's 6.4 aF/µm included); `pre_layout=0` + plug would lose 67 %.
  Rule E would match by construction, but it needs the outer fringe (±30 % by dielectric and
  gate-oxide gap) as a bias-independent stated capacitance in place of the kit's fitted one.

### Recommended rule (one place, every extracted MOS)

1. `sg13_lv_nmos … rfmode=1`: **`pre_layout=1`** (the kit default; write it explicitly), no
   added element.
2. Every other MOS (rfmode 0, nmos and pmos): **`pre_layout=0`**, and per finger two stated
   capacitors between the instance's own terminal nodes:
   **C(g, d) = C(g, s) = 46 aF/µm × w** (w the instance's finger width in µm;
   0.046 fF/µm). 46 aF/µm = field-solved plug + Metal1 + Via1/Metal2 to the gate
   (59.1 aF/µm per side at L 0.2, 55.0 at L 0.13; ITF) less what Magic already writes between
   gate and drain/source inside the device (13.1 / 9.4 aF/µm): 46.0 / 45.6 aF/µm; the same for
   pmos (same drawn geometry). A 3/0.2 finger gets 0.138 fF on each side (0.276 fF; with
   Magic's 0.079 fF the 0.355 fF the field solve finds), instead of 1.25 fF (sat) /
   0.81 fF (off) from `pre_layout=1`.
   With the nitride-shell dielectric the value would be 58 aF/µm; the ITF (46) is the kit's
   own stack. Below ~1 µm of finger width (one or two contacts) the per-µm form is
   approximate: a contact takes ~20–21 aF per side (less Magic's ~3 aF per 0.3 µm).
   The simpler B (add the plug only, 57 / 54 aF/µm, keep Magic's Metal1) over-counts the
   layout part by 15–19 % (8–11 aF/µm per side, 0.066 fF per 3/0.2 finger).
3. Optional, same place: subtract W·L·87.433 aF/µm² per finger from the gate net's
   capacitance to the substrate (Magic's gate-over-channel area, §3); 0.9–1.6 % of Cgg.

A test of the rule: every MOS line of every extracted netlist has `pre_layout=1` if it is
`sg13_lv_nmos` with `rfmode=1`, else `pre_layout=0` and exactly two capacitors of
0.046 fF/µm × w on its (g, d) and (g, s) nodes.

What this rule moves (from §1, not re-simulated): the comparator's input finger loses
1.25 − 0.28 = 0.97 fF of Cgg in saturation (−0.53 fF off); the LNA's RF devices do not move.

## Limits

* The plug geometry is the drawn one (square plugs, vertical walls at the drawn spacing,
  ITF heights); silicide, plug taper and the gate's spacer are not in the stack. The conformal
  nitride variant bounds the dielectric (+21 % on the plug).
* The outer fringe is only needed for the rfmode-1 choice, which rests on its agreement with
  the kit's own allowance (147..212 against 174..194 aF/µm per side), not on its exact value.
* Drain–source capacitance (Magic 128–174 aF/µm across the gate) is not studied here.
* Biases: one saturation and one off point; the overlap part varies by ~10 % between them.
