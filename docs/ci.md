# CI: what each short form must catch, and what it costs

`make test` (= `.ci/run`) runs tests/ in two processes (pytest-xdist, one test file per process
at a time, longest file first by its recorded cost in `tests/costs.yaml`). The long forms stay
in `make test-long`. This page says, for each bench CI runs, what it must catch and how it is
sized for that; the time table every run prints gives its cost.

## Shared runs

- **One extraction flow per design per run** (`tests/shared_flows.py`). Layout, DRC (full deck
  with antenna rules), LVS against the simulated netlist, geomcheck and PEX of a netlist run
  once per test run, in a folder shared by both processes, under a key that hashes the block,
  the netlist text and the package's sources; a process asking for a flow another is running
  waits on a file lock and reads its result; a failed flow fails every test that asks for it.
  The nominal cells' DRC and LVS reports are the flow's own, so no test runs them again.
  Designs: the comparator, the LNA, the bias cell and the composite, each nominal; the planted
  faults that change a netlist (`comparator/latch`, `lna/m1_half_width`, `bias/sq_fingers`) run
  their own extracted check in a copy of the tree (below). Before: the comparator's and the LNA's
  nominal cells were each extracted three times (twice in their layout test file, once in
  test_extraction) and their DRC and LVS run twice, the bias cell's DRC and LVS twice, the
  composite extracted five times over three files.
- **Many small cells in one DRC run** (`drc.run_drc_batch`). A KLayout run of the kit's deck
  costs 15–20 s before it looks at a cell; the device sweep (13 cells, 3 via stacks, 2 faults)
  and the spiral sizes (with the TM2.bR pair) are drawn side by side, 40 µm apart (more than any
  spacing rule of the deck reaches), flattened into one top cell and checked in one run; each
  marker goes to the cell whose frame holds it, and a marker no frame holds, or held by two,
  stops the run. The planted faults `devices/mos_space` and `devices/res_space` (patches run
  in copies of the tree, `tests/test_layout_devices.py`) are each checked alone in their copy;
  their faulty GDS joins the checkout's batch and must have there the markers its own run gave
  it.

## Short forms sized by what they must catch

| bench (test) | must catch | CI form | basis |
|---|---|---|---|
| comparator offset σ, mean (test_comparator) | σ over 8 mV at tt or at a recorded worst corner; a one-sided shift of a few mV | 17 seeds | the fewest seeds whose σ estimate keeps the worst recorded schematic σ (5.632 mV, ff/85) below 8 mV at 95 % (`spec.seeds_to_separate`, chi-square bound on the sample variance), and at least the 10 of offset_mean's stated basis |
| comparator S-curve (noise_agree) | a noise prediction off by more than the row's ±25 % | 7 levels × 50 cycles (quick form) | standard error of the fitted σ ~9 %: its one-sided 95 % interval stays inside ±25 % wherever the 150-cycle runs recorded the row (least margin 0.168 at 0.918, ff/-40; 31 cycles would hold it). The 50-cycle draw reads 1.147–1.165 after extraction at tt, ff/-40 and sf/27 (150 cycles: 0.968–1.027): every level's noise seed is shared by all corners, so one draw, 1.5–2 standard errors high, sets all three; the record holds those values |
| comparator weighting function | the noise prediction's shape | 13 instants, each a 12-step bisection | an instant whose full-span pulse cannot cancel the input (outside the window) reports the span after one transient; the same zero weight as the bisection's (test_window_deck_skips_only_instants_outside_the_window) |
| comparator after extraction (test_comparator_layout) | any row moving 2 % from its record, a verdict flipping, at tt and each recorded worst corner | the quick form with 10 seeds | σ: 7 seeds separate the worst extracted σ (4.06 mV) from 8 mV at 95 %, 10 for offset_mean; the record is a run of this very form, so every row is held within 2 % |
| bias cell, schematic (test_bias) | a row's verdict at tt or at its recorded worst corner | every row at tt, at each worst corner the rows recorded there (`measure(rows=...)`), 6 seeds | the σ rows' worst recorded values (1.36–1.44 % against 3–5 %) need 6 seeds at 95 % |
| bias cell, extracted (test_bias_layout) | a row moving 2 % from its record, a verdict flipping | as above, 13 seeds | σ(ilna) 1.952 % against 3 % (worst of the extracted matrix) needs 13; the record's `corners` are a run of this form (`records ci`) |
| bias faults | the row each must fail | `check bias --rows` of those rows in a copy of the tree with the patch | |
| system faults (test_system) | a receiver whose squarer is off, or that decides too early | `check system --corners tt --quick --rows errors_strong` in a copy of the tree with the patch: the faulty chain's own AGC and calibration, then the 10-bit strong stream (no all-zero stream) | the strong-stream row's own check; with the squarer off the AGC finds no detector output, so no stream runs and the row fails |
| device cells, spirals | a DRC marker or an LVS mismatch in any cell; the planted faults | one batched DRC run, LVS per cell | see above |

## Planted faults

Every planted fault is a patch, `tests/faults/<design>/<fault>.patch`, applied to a copy of the
tree by its test (`tests/planted.py`: the tracked files copied, `git apply --check` then `git
apply`, the command run with the copy as working directory and first on `PYTHONPATH`, the copy's
own build folder). What each must fail and why: `tests/faults/faults.yaml`; what it failed: the
outcome its test writes to `build/faults/`, printed at the end of every run and read by
`shuntpeak unmet`. Each runs the cheapest real command that proves it: DRC or LVS alone for a
layout fault, the check with `--rows` (only those rows' benches) for a mis-sized device, one
extraction for the faults that must also fail after extraction. The nominal control of each is
the run other tests already make in the checkout (the shared flows' DRC and LVS, the device
sweep, the nominal checks at tt), never run again in a copy.

The fault run of CI on 95a52b5 (fresh clone, empty HOME, 2 pinned cores; seconds of the command
in its copy, beside the rest of the suite):

| design / fault | check (in the copy) | failed | must fail | s |
|---|---|---|---|---|
| devices/mos_space | `drc nmos_w4_l1_ng4` | M1.b | M1.b | 24.1 |
| devices/mos_size | `lvs nmos_w4_l1_ng4` | mismatch | mismatch | 8.1 |
| devices/mos_open | `lvs nmos_w4_l1_ng4` | mismatch | mismatch | 5.8 |
| devices/res_short | `lvs rppd_w1_l5_s3` | mismatch | mismatch | 8.3 |
| devices/res_open | `lvs rppd_w1_l5_s3` | mismatch | mismatch | 6.8 |
| devices/res_space | `drc rppd_w1_l5_s3` | M1.b | M1.b | 25.1 |
| spiral/turn | `geomcheck spiral_n3_w4_s2.1_d60`, `…_w8_s2.1_d80`; `lvs spiral_n3_w4_s2.1_d60` | fail; mismatch | fail; mismatch | 1.6 + 6.1 |
| lna/m1_half_width | `check lna --corners tt --quick` | S21, S11, NF | S21, S11 | 28.6 |
| lna/m1_half_width | `check lna --source extracted --corners tt --quick --rows` (every row but IIP3) | S21, S11, NF, S21 flatness | S21, S11 | 179.5 |
| lna/m5_double_length | `check lna --corners tt --quick` | nothing | S22, S21 | 16.7 (fails less: listed) |
| lna/m5_quarter_width | `check lna --corners tt --quick` (test_cli) | IIP3, S21, S22 | S22, S21 | 16.2 |
| lna/turn | `geomcheck lna`; `lvs lna` | fail; mismatch | fail; mismatch | 28.5 + 22.8 |
| lna/rf1short | `lvs lna` | mismatch | mismatch | 40.3 |
| lna/fbopen | `lvs lna` | mismatch | mismatch | 45.0 |
| lna/m1space | `drc lna` | M1.b | M1.b | 96.9 |
| comparator/latch | `check comparator --corners tt --quick --rows offset_sys,offset_sigma,offset_mean --seeds 17` | offset_sys | offset_sys | 71.0 |
| comparator/latch | `check comparator --source extracted --corners tt --quick --rows offset_sys` | offset_sys | offset_sys | 89.6 |
| comparator/wide | `lvs comparator` | mismatch | mismatch | 17.7 |
| comparator/clk_open | `lvs comparator` | mismatch | mismatch | 10.9 |
| comparator/space | `drc comparator` | M1.b | M1.b | 50.8 |
| bias/mirror_w | `check bias --corners tt,ss/wcs/typ/-40,ff/bcs/typ/27 --quick --rows gm_r_lna,ilna_ua --seeds 2` | gm_r_lna, ilna_ua | gm_r_lna | 5.3 |
| bias/sq_fingers | `check bias --corners tt --quick --rows isq_ua,iint_ua --seeds 2` | isq_ua | isq_ua | 2.6 |
| bias/sq_fingers | `check bias --source extracted --corners tt --quick --rows isq_ua,ilna_ua --seeds 2` | isq_ua | isq_ua | 60.0 |
| bias/wide | `lvs bias` | mismatch | mismatch | 22.9 |
| bias/space | `drc bias` | M1.b | M1.b | 52.3 |
| squarer/msa_double_width | `check squarer --corners tt --quick --rows offset_sys_mv` | offset_sys_mv | offset_sys_mv | 1.5 |
| squarer/rcm_quadruple | `check squarer --corners tt --quick --rows noise_win_uv` | noise_win_uv | noise_win_uv | 1.5 |
| integrator/cint_half | `check integrator --corners tt,ss/wcs/wcs/85,ff/bcs/bcs/-40 --quick --rows window_gain` | window_gain | window_gain | 14.0 |
| integrator/mi1_double_width | `check integrator --corners tt --quick --rows offset_sys_mv` | offset_sys_mv | offset_sys_mv | 6.2 |
| system/sq_unbiased | `check system --corners tt --quick --rows errors_strong` | errors_strong | errors_strong | 190.4 |
| system/clk_ahead | `check system --corners tt --quick --rows errors_strong` | errors_strong | errors_strong | 565.2 |

The five faults the specification names are among them: `lna/m1_half_width`, `lna/rf1short`,
`comparator/latch`, `lna/m5_double_length` (fails nothing today: its test holds that the list of unmet figures
prints it, with the rows it must fail and the figures measured) and `spiral/turn` with `lna/turn`.

Cost (the same command on 9588e17, issue 36's last CI run, and on 95a52b5): tests 30.2 → 35.4
min wall (3611 → 4238 process-seconds), all of `.ci/run` 31.0 → 36.1 min, within the 40 min.
Most of the 627 s: the system's two faults run the whole check of their chain (AGC, calibration,
latency, strong stream; 756 s of copy commands where the old test ran 4 bits of the healthy
chain's stream, 75 s), test_system.py 749 → 943 s; the comparator's files 1638 → 1878 s (their
copies add 4 layout checks and 2 benches, and run beside the system's copies); the LNA's layout
file 315 → 397 s (each command in a copy draws the LNA again, about 10 s).

## Time

The time table (per test file, process and design against its share of 2 × 40 min) is printed
at the end of every run and written to `build/test_times.json`; `python tests/costs.py update`
copies its seconds into `tests/costs.yaml`, which orders the next run.

Before and after issue 36, each a fresh clone with an empty HOME, `HOME=$(mktemp -d) CI=true
taskset -c 0,1 bash .ci/run` (2 pinned cores; the rest of the machine running other jobs part
of the time). Seconds per test file (setup, call and teardown; one file runs in one process,
beside the other process):

| test file | before (9efa4c0) | after (ab4444c) |
|---|---|---|
| test_comparator_layout.py | 1471 | 1009 |
| test_comparator.py | 743 | 629 |
| test_system.py | 569 | 749 |
| test_bias_layout.py | 514 | 266 |
| test_layout_devices.py | 389 | 72 |
| test_lna_layout.py | 362 | 315 |
| test_squarer.py | 244 | 188 |
| test_bias.py | 161 | 29 |
| test_lna.py | 146 | 157 |
| test_integrator.py | 108 | 86 |
| test_cli.py | 95 | 56 |
| test_rc_corners.py, test_extraction.py, test_pex.py, test_allowance.py | 179 | 65 |
| test_spiral.py, test_spiral_layout.py | 137 | 58 |
| the other files | 42 | 27 |
| **total (process-seconds)** | **5157** | **3705** |
| **wall, tests** | **47.4 min** (pytest 2845 s) | **31.0 min** (pytest 1858 s; busy 1852.5 / 1852.9 s a process) |

The "before" column is pytest-xdist's per-test durations of the same command on 9efa4c0
(`--junitxml`), run on the 2 pinned cores of this machine while its other cores ran this
issue's record runs; the issue that asked for this measured 87 min on the same commit with the
rest of the machine busy. test_system.py grew because it now runs beside the comparator's
extracted benches instead of after them (its own work fell: the two faults' streams are 4 bits,
75 s against 163 s). The same command on 9588e17 (the costs of the ab4444c run ordering it):
30.2 min of tests (3611 process-seconds, busy 1803.9 / 1806.8 s a process), 31.0 min for all of
`.ci/run`. Budgets per design and the room kept for the designs to come: `tests/costs.yaml`.
