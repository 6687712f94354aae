# Comparator: clocked StrongARM latch (issue 4, schematic level)

Block files: `shuntpeak/blocks/comparator/` — `comparator.spice.j2` (netlist template),
`sizing.yaml`, `spec.yaml`, `bench.py` (deck builders), `measure.py` (runs and reduces all
benches), `check.py` (`python -m shuntpeak check comparator`), `report.py` (the plots here);
tests in `tests/test_comparator.py`.

Reproduce:

```
make venv
python -m shuntpeak check comparator                  # tt, slow, fast; 30 MC seeds (make comparator)
python -m shuntpeak check comparator --quick          # CI form: 10 seeds, shorter S-curve
SHUNTPEAK_LONG=1 python -m shuntpeak check comparator # long MC: 60 seeds, 500-cycle S-curve
python -m shuntpeak check comparator --fault latch    # planted fault: M3 (latch NMOS) 40 % wider
python -m shuntpeak report comparator                 # plots into docs/img from the last run
```

Every run writes `build/comparator/run_*/measured.json`, `comparator_results.json` and a
Markdown datasheet; `check` exits 1 on any miss and 2 on a missing PDK.

## Operating assumptions (also in spec.yaml)

* VDD = 1.2 V, clock 1 GHz, 50 % duty (20 ps edges): 0.5 ns reset (clk low), 0.5 ns
  evaluation (clk high). The detector integrates over one 1 ns period and dumps; the
  comparator decides once per period and q/qb hold the decision for the whole period.
* Input from the gm-C integrate-and-dump: common mode 0.70 V (its CMFB sets it; the NMOS
  input pair needs that much at ss/85 °C), differential range ±100 mV.
* Integrator output model (until the integrator exists): each output node is
  C_INT = 300 fF to ground, driven through R_OUT = 20 kΩ from the ideal integrator voltage.
* q and qb each loaded with 5 fF (next digital stage).

## Schematic

StrongARM (M0–M10): clocked tail M0, input pair M1/M2, cross-coupled NMOS M3/M4 (sources on
the pair's drains dip/din) and PMOS M5/M6, reset PMOS M7–M10 on outp/outn and on dip/din.
Output stage: identical inverters M11–M14 (sn = NOT outn, sp = NOT outp) so both StrongARM
outputs see the same load whatever the latch holds; SR latch = pull-downs M15 (sn → qb) and
M16 (sp → q) plus a cross-coupled inverter pair M17–M20 that holds q/qb through the reset phase.
inp > inn ⇒ outn falls ⇒ sn rises ⇒ qb pulled low ⇒ q = 1. Kit devices only
(sg13_lv_nmos / sg13_lv_pmos); the benches add ideal sources, R, C and E sources.

```
* StrongARM comparator: inverter buffers into an SR latch (pull-downs + cross-coupled inverters), shuntpeak issue 4
* Ports: inp inn clk q qb outp outn vdd vss
*   clk low  : reset, outp/outn and the input-pair drains dip/din precharged to vdd
*   clk high : evaluate; inp > inn pulls outn low -> sn high -> q = 1
*   sn/sp are inverter buffers (identical loads on outp/outn whatever the latch holds);
*   q/qb hold the decision from one evaluation to the next (full clock period).
.subckt sacomp inp inn clk q qb outp outn vdd vss
* tail switch and input pair
XM0 tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XM1 dip inp tail vss sg13_lv_nmos w=16u l=0.2u ng=8
XM2 din inn tail vss sg13_lv_nmos w=16u l=0.2u ng=8
* cross-coupled latch
XM3 outn outp dip vss sg13_lv_nmos w=6u l=0.2u ng=3
XM4 outp outn din vss sg13_lv_nmos w=6u l=0.2u ng=3
XM5 outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM6 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* reset devices
XM7 outn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM8 outp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM9 dip clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM10 din clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* identical inverter buffers: each StrongARM output sees the same load whatever the latch state
XM11 sn outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM12 sn outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM13 sp outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM14 sp outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* SR latch: sn pulls qb down, sp pulls q down; a cross-coupled inverter pair holds the state
XM15 qb sn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM16 q sp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM17 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM19 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM20 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sacomp

```

## Sizing and why

| device | W/L (µm), fingers | reason |
|---|---|---|
| M0 tail | 16/0.13, 8 | strong: drains dip/din fall in ~40 ps, so the decision is fast (t_dec 205 ps tt) |
| M1/M2 input pair | 16/0.20, 8 | Pelgrom 3.9 mV/√(3.2 µm²) = 2.2 mV per device, 3.1 mV for the pair; L > min for matching and 1/f; gm for noise (0.26 mV σ) |
| M3/M4 latch NMOS | 6/0.20, 3 | the integration window is short (weighting function below: ~90 % of the weight in 0–40 ps), so the pre-gain is low and the latch NMOS offset is little attenuated; with 4/0.13 σ was 7.6 mV (12 seeds), with 6/0.2 it is 3.35 mV |
| M5/M6 latch PMOS | 4/0.13, 2 | regeneration τ: with 2 µm τ = 39 ps at ss and the metastable band 19 µV; with 4 µm τ = 29 ps (ss), 27 ps (tt) |
| M7–M10 reset | 2/0.13, 2 | full reset in 0.5 ns. With 1 µm the outputs were not fully precharged and the next threshold moved with the previous decision by ±0.47 mV (tt), ±0.89 mV (ss); found because the noise S-curve disagreed with the .noise prediction by 40 %. With 2 µm: ±0.05 mV |
| M11–M14 buffers | N 1/0.13, P 2/0.13 | small load on outp/outn, enough drive for the pull-downs |
| M15/M16 SR pull-downs | 2/0.13, 2 | must overpower the keeper PMOS at every corner (0.5 µm did not) |
| M17–M20 keeper | N 0.5/0.13, P 1/0.13 | weak, holds q/qb through the reset phase |

Decision time was the hard row: a NOR SR latch (q rises only after qb falls, through two
series PMOS) cost ~120 ps and put ss at 366 ps; the pull-down + keeper latch costs ~60 ps.

## Spec and limits (brief's figure beside each limit)

| id | figure | brief | limit in force | conditions | reason |
|---|---|---|---|---|---|
| offset_sigma | Offset σ (Monte Carlo, mismatch) | ≤ 8 mV | ≤ 8 mV | mos_<corner>_mismatch, fixed seeds, bisection to 5 µV per seed |  |
| offset_sys | Systematic offset (nominal devices, mismatch off) | (none) | ≥ -1 and ≤ 1 mV | plain mos_<corner>, bisection | New row. A symmetric schematic has ~0 systematic offset; a one-sided sizing error shows here and not in σ. 1 mV = 1/8 of the σ limit, so it adds < 1 % to the 3σ threshold error.
 |
| offset_mean | Offset mean over the Monte Carlo seeds | (none) | ≥ -4 and ≤ 4 mV | same seeds as offset_sigma | New row (paired shift check). Bound = systematic budget 1 mV plus 3× the standard error of a 10-seed mean at σ ≈ 3.5 mV (1.1 mV), rounded up: a planted one-sided error of a few mV moves the mean of the same seeds past it.
 |
| kick_diff | Kickback, differential error at the integrator output (peak over one period) | ≤ 5 mV | ≤ 5 mV | inputs = C_INT 300 fF to ground through R_OUT 20 kΩ; peak |Δ v(inp,inn)| over the period after the clock edge, worst of vd = 1 and 10 mV (where the decision is in doubt); vd = 100 mV is reported beside it
 |  |
| kick_cm | Kickback, common-mode glitch at the integrator output (peak) | (none) | ≤ 100 mV | same bench as kick_diff | New row. The common-mode glitch does not move the decision (the pair rejects it) and has decayed by the next integration (R_OUT·C_INT = 6 ns and it is reset by the dump); the bound keeps the integrator's output inside its swing (0.70 V ± 0.1 V CM headroom).
 |
| t_dec | Decision time, clock edge (50 %) to q crossing VDD/2, 10 mV overdrive | ≤ 300 ps | ≤ 300 ps | overdrive about the systematic offset; q starts at the opposite decision; q, qb loaded 5 fF |  |
| v_meta | Metastability-limited minimum overdrive at 1 GHz (q must settle within 0.5 ns) | (none) | ≤ 0.01 mV | extrapolated from t_dec at the three smallest overdrives that resolve (t = t0 - τ·ln V) | New row. Below this overdrive the decision is not on q by the end of evaluation. It must be far below the input-referred noise σ (≈ 0.2 mV) so that metastable events are rarer than noise errors: 10 µV is < 1/20 σ_noise (P < 4 % of the noise-limited band).
 |
| noise_sigma | Input-referred noise σ (.noise PSD × measured weighting function) | (none) | ≤ 1 mV | .noise of the input stage in the amplification phase, drains at VDD - 0.2 V | New row. Noise must be well below the offset σ limit (1/8). |
| noise_agree | Noise check, S-curve σ / .noise prediction | (none) | ≥ 0.75 and ≤ 1.25 | trrandom source σ = sqrt(S/(2·NT)), NT = 20 ps; probit fit with a history term | New row. Tolerance ±25 %: the prediction uses the .noise white level (1-10 GHz) and a weighting function sampled at 20 ps; the S-curve fit has a ~5-10 % standard error.
 |
| hysteresis | Decision memory, threshold shift with the previous decision (±h) | (none) | ≤ 0.5 mV | threshold (bisection) of the decision after a first decision at -50 mV and at +50 mV; h = half their difference (the S-curve fit's history term is reported beside it)
 | New row. The held decision must not bias the next one (the brief's equal-loading rule); the bound is 1/16 of the offset σ limit.
 |
| energy | Energy per decision (inputs alternating ±10 mV, q toggling) | (none) | ≤ 250 fJ | VDD × supply charge over 8 periods / 8 | New row. Receiver budget 0.25 mW for the comparator at 1 GHz. |


No brief limit was revised. Rows without a brief figure are new rows this block adds.

## Results per corner (30 fixed seeds 1..30, `python -m shuntpeak check comparator`)

tt = tt/typ/typ/27 °C, slow = ss/wcs/wcs/85 °C, fast = ff/bcs/bcs/−40 °C. Margin = distance to
the nearest limit.

| row | limit | tt | slow | fast | worst margin |
|---|---|---|---|---|---|
| offset σ (MC, mos_*_mismatch) | ≤ 8 mV (brief 8) | 3.35 mV | 3.36 mV | 3.37 mV | +4.63 mV |
| systematic offset | ±1 mV | +0.051 mV | +0.056 mV | +0.061 mV | +0.94 mV |
| MC mean offset | ±4 mV | +0.55 mV | +0.50 mV | +0.67 mV | +3.33 mV |
| kickback, differential (peak, vd 1 & 10 mV) | ≤ 5 mV (brief 5) | 3.98 mV | 3.77 mV | 4.37 mV | +0.63 mV |
| kickback, common-mode glitch | ≤ 100 mV | 59.5 mV | 56.9 mV | 62.9 mV | +37 mV |
| decision time, 10 mV | ≤ 300 ps (brief 300) | 205 ps | 261 ps | 163 ps | +38.6 ps |
| metastability-limited min. overdrive | ≤ 10 µV | 0.09 nV | 1.9 µV | ~0 | +8.1 µV |
| input-referred noise σ | ≤ 1 mV | 0.255 mV | 0.301 mV | 0.196 mV | +0.70 mV |
| noise check S-curve / .noise | 0.75–1.25 | 1.011 | 1.007 | 1.023 | +0.23 |
| decision memory ±h | ≤ 0.5 mV | 0.049 mV | 0.050 mV | 0.060 mV | +0.44 mV |
| energy per decision | ≤ 250 fJ | 185 fJ | 180 fJ | 191 fJ | +59 fJ |

The offset σ hardly moves across corners: the same seeds draw the same mismatch parameters
in each corner's mismatch section, and the input-referred offset is dominated by ΔVT, whose σ
the kit does not make corner-dependent. MC range over the 30 seeds: −6.4…+6.8 mV (tt).

Decision time at 10 mV over every MOS corner × temperature (res/cap typ; the block has no
resistors or capacitors): tt 205.9/205.2/207.5, ss 264.6/261.4/261.6, ff 163.4/164.9/168.7,
sf 209.2/207.1/208.7, fs 204.4/205.6/208.9 ps at −40/27/85 °C; worst ss/−40 °C 264.6 ps,
margin +35.4 ps. The named slow corner (ss/wcs/wcs/85 °C) gives 261.4 ps.

Run time, this machine (8 cores): default check 581 s (phase 1, 129 decks, 161 s; weighting
function and decision sweeps 41 s; S-curves 378 s). Quick form at three corners ≈ 146 s on 6
cores. CI tests (`pytest tests/test_comparator.py`, tt only, nominal and planted fault) restricted to
2 cores (`taskset -c 0,1`): 4 min 15 s with the rest of the machine idle, 6 min 20 s while a
long check ran on the other 6 cores (budget 8 min).

Long form (`SHUNTPEAK_LONG=1 python -m shuntpeak check comparator`, 60 seeds, 500-cycle
S-curves; 448 s on 6 processes): all rows pass. Offset σ 3.49 mV (tt), 3.45 mV (slow),
3.54 mV (fast), margin ≥ +4.46 mV; MC mean +0.38/+0.38/+0.43 mV; range −9.3…+7.2 mV (fast);
noise check 1.010/1.005/1.000 (S-curve σ 0.258 ± 0.006, 0.302 ± 0.007, 0.196 ± 0.004 mV).
Other rows as above (they do not depend on the seed count).

Reproducibility: seeds 1..30 give bit-identical offsets in the default and the long run,
and seeds 1..10 the same again in the CI run (three separate invocations).

### Offset Monte Carlo (plots below are from the long run)

![MC histogram](img/comparator_mc_hist.png)

Each seed is one ngspice process with `.option seed=N` and `mos_<corner>_mismatch`; the
mismatch parameters are drawn once when the deck is read, then a 14-step bisection of the DC
differential input (±40 mV, resolution 4.9 µV), one clock cycle per trial and the decision read
from q, finds the threshold. Same seed → the same number on every run (tested). Seeds: 1..10
(CI), 1..30 (default), 1..60 (long).

### Decision time vs overdrive

![t_dec vs overdrive](img/comparator_tdec_vs_vod.png)

Clock edge (50 %) to q crossing VDD/2; q starts at the opposite decision; overdrive about the
systematic offset. Regeneration τ from the three smallest overdrives: 27.4 ps (tt), 29.1 ps (ss),
22.3 ps (ff). The metastability-limited overdrive is where the fitted t0 − τ·ln V reaches the
end of evaluation (500 ps).

## Kickback: definition and model

Each comparator input is the integrator's output node, modelled as C_INT = 300 fF to ground
driven through R_OUT = 20 kΩ from the ideal integrator voltage VCM ± vd/2. The reference is the
node voltage just before the clock edge (0.48 ns); over the following full period
(0.48–1.48 ns) the bench records the peak of |Δv(inp,inn)| (the differential error) and of
|Δ(v(inp)+v(inn))/2| (the common-mode glitch), and the differential error left at the end of
the period. The spec row takes the worst of vd = 1 mV and 10 mV (where the decision is in
doubt). At vd = 100 mV the differential peak is 11.7 mV (tt), 10.9 (ss), 12.8 (ff): it happens
after the decision, when one side's latch is off, and cannot change a 100 mV decision; it is
recorded in measured.json. The error left at the end of the period is ≤ 0.04 mV (vd ≤ 10 mV).

![kickback](img/comparator_kickback.png)

The common-mode glitch (~−55 mV during evaluation) is the input pair's gate charge pulled
from 300 fF; the pair rejects it and it is gone at the next integration.

## Noise

1. `.noise` of the input stage in its amplification phase (tail on, pair drains held at
   VDD − 0.2 V, the middle of their swing before the latch takes over, currents read by
   noiseless CCVS), input-referred differential PSD; white level (mean 1–10 GHz)
   S = 5.66e-18 V²/Hz (tt), 9.08e-18 (ss), 3.30e-18 (ff).
2. The comparator's weighting function w(t) is measured deterministically: DC input 2 mV above
   the threshold plus a 20 ps pulse at time t after the clock edge; bisection on the pulse
   amplitude that cancels it gives w(t)·Δ = 2 mV / a. ∫w = 0.997 (tt) checks linearity.
   Prediction σ² = (S/2)·Σ w²·Δ: 0.255 mV (tt), 0.301 mV (ss), 0.196 mV (fast).
3. Static S-curve: `trrandom(2 20p 0 σ 0)` in series with inp, σ = sqrt(S/(2·20 ps)), clock
   edges on the noise source's 20 ps grid, `.option seed`; 11 levels × 300 cycles
   (3289 decisions after the first cycle) around the systematic offset. Probit fit by maximum
   likelihood with a history term (threshold ±h with the previous decision):
   σ = 0.258 ± 0.007 mV (tt), 0.303 ± 0.009 (ss), 0.200 ± 0.006 (ff);
   ratio to prediction 1.011 / 1.007 / 1.023, tolerance ±25 %.

![S-curve and weighting function](img/comparator_scurve.png)

The weighting function also shows why the latch's offset matters: the decision is set within
~40 ps of the clock edge, after which the pair's drains are near ground and the inputs lose
their influence.

## Planted fault: one latch NMOS (M3) 40 % wider

`check comparator --fault latch` (M3 w 6 → 8.4 µm), quick form, three corners:

| corner | systematic offset (limit ±1 mV) | offset σ | MC mean (10 seeds) |
|---|---|---|---|
| tt | +1.88 mV **FAIL** | 3.25 mV (nominal 3.31) | +0.69 mV (nominal −1.09) |
| slow | +1.73 mV **FAIL** | 3.20 mV | +0.42 mV |
| fast | +2.58 mV **FAIL** | 3.34 mV | +1.62 mV |

Paired comparison at tt (same seeds 1..10, test `test_planted_latch_fault_fails_the_offset_limit`):
every seed moves the same way, by +1.5…+2.4 mV (mean +1.78 mV, the systematic shift
+1.83 mV), while σ moves by 0.06 mV.

Why the systematic offset row is the right test: a one-sided sizing error is a deterministic
shift of the mean, not a spread. σ does not see it; the MC mean does, but a 10-seed mean has a
standard error of σ/√10 ≈ 1.05 mV, so a 1.8 mV shift is inside its ±4 mV bound and would
need ~50 seeds to resolve at 3σ. The nominal-device bisection has no sampling error (resolution
4.9 µV), so a 1 mV budget can be tight and still never trip on a correct design. The paired
MC shift proves the shift survives with mismatch present; it is a test, not a spec row, because
it needs a reference run.

## Tests (`tests/test_comparator.py`)

* whole check at tt (quick): every row measured, finite and within its limit; brief rows present;
* the MC draws mismatch (all seeds differ, σ plausible, never stuck on the bisection rail);
* the same seed gives the identical offset in two separate processes, a different seed does not;
* decision time falls monotonically with overdrive;
* the S-curve σ agrees with the .noise prediction; ∫w ≈ 1; ≥ 1000 decisions;
* planted fault: the CLI exits non-zero, the systematic offset row fails, the paired MC shift
  equals the systematic shift and keeps its sign for every seed, σ unchanged;
* a missing PDK gives one clear message (exit 2);
* long form (SHUNTPEAK_LONG=1): the full check at tt, slow, fast with 60 seeds passes.

## Not done / open

* Layout and post-layout (later milestone). The kickback model is a stated stand-in for the
  integrator; re-run with its real output impedance when it exists.
* Decision time is measured with ideal inputs; the kickback bench uses the integrator model.
* The .noise is of the input stage alone (the latch devices' noise is not in the PSD);
  the S-curve checks the comparator's filtering of that PSD, as the brief asks.
