# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record build/comparator/extracted/nominal_tt+extremes_quick_20seeds` on 2026-12-17 09:00 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 20` run (benches 1877 s on 4 processes). Rows with pass: false are measured misses.
# run_rows: every row of the run at every corner (not re-measured in CI; read by
# `python -m shuntpeak unmet`).
seeds:
- 1
- 2
- 3
- 4
- 5
- 6
- 7
- 8
- 9
- 10
- 11
- 12
- 13
- 14
- 15
- 16
- 17
- 18
- 19
- 20
corners:
  tt/typ/typ/27:
    rows:
      offset_sigma:
        value: 3.841
        margin: 4.16
        pass: true
        seedless: false
      offset_sys:
        value: -0.8569
        margin: 0.143
        pass: true
        seedless: true
      offset_mean:
        value: -1.248
        margin: 2.75
        pass: true
        seedless: false
      kick_diff:
        value: 1.195
        margin: 3.81
        pass: true
        seedless: true
      kick_cm:
        value: 28.97
        margin: 71.0
        pass: true
        seedless: true
      t_dec:
        value: 335.3
        margin: -35.3
        pass: false
        seedless: true
      v_meta:
        value: 0.0221
        margin: -0.0121
        pass: false
        seedless: true
      noise_sigma:
        value: 0.2297
        margin: 0.77
        pass: true
        seedless: true
      noise_agree:
        value: 1.009
        margin: 0.241
        pass: true
        seedless: false
      hysteresis:
        value: 0.05176
        margin: 0.448
        pass: true
        seedless: true
      energy:
        value: 288.9
        margin: -38.9
        pass: false
        seedless: true
  ff/typ/typ/85:
    rows:
      offset_sigma:
        value: 4.047
        margin: 3.95
        pass: true
        seedless: false
      offset_sys:
        value: -1.343
        margin: -0.343
        pass: false
        seedless: true
      offset_mean:
        value: -1.854
        margin: 2.15
        pass: true
        seedless: false
      kick_cm:
        value: 31.15
        margin: 68.9
        pass: true
        seedless: true
      energy:
        value: 319.2
        margin: -69.2
        pass: false
        seedless: true
  ss/typ/typ/-40:
    rows:
      offset_sys:
        value: 1.458
        margin: -0.458
        pass: false
        seedless: true
      t_dec:
        value: 419.3
        margin: -119.0
        pass: false
        seedless: true
      v_meta:
        value: 8.776
        margin: -8.77
        pass: false
        seedless: true
      hysteresis:
        value: 2.896
        margin: -2.4
        pass: false
        seedless: true
  sf/typ/typ/-40:
    rows:
      offset_mean:
        value: -0.762
        margin: 3.24
        pass: true
        seedless: false
      kick_diff:
        value: 1.438
        margin: 3.56
        pass: true
        seedless: true
  sf/typ/typ/85:
    rows:
      noise_sigma:
        value: 0.2639
        margin: 0.736
        pass: true
        seedless: true
  ff/typ/typ/-40:
    rows:
      noise_agree:
        value: 0.963
        margin: 0.213
        pass: true
        seedless: false
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 1.01
        margin: 0.24
        pass: true
        seedless: false
run_rows:
  tt/typ/typ/27:
    offset_sys: -0.8569
    offset_sigma: 3.841
    offset_mean: -1.248
    kick_diff: 1.195
    kick_cm: 28.97
    energy: 288.9
    hysteresis: 0.05176
    t_dec: 335.3
    v_meta: 0.0221
    noise_sigma: 0.2297
    noise_agree: 1.009
  ff/typ/typ/85:
    offset_sys: -1.343
    offset_sigma: 4.047
    offset_mean: -1.854
    kick_diff: 1.253
    kick_cm: 31.15
    energy: 319.2
    hysteresis: 0.08227
    t_dec: 275.2
    v_meta: 0.005493
    noise_sigma: 0.2611
    noise_agree: 1.044
  ss/typ/typ/-40:
    offset_sys: 1.458
    offset_sigma: 3.701
    offset_mean: 4.384
    kick_diff: 1.206
    kick_cm: 27.39
    energy: 267.1
    hysteresis: 2.896
    t_dec: 419.3
    v_meta: 8.776
    noise_sigma: 0.1828
    noise_agree: 1.071
  sf/typ/typ/-40:
    offset_sys: -0.5347
    offset_sigma: 3.674
    offset_mean: -0.762
    kick_diff: 1.438
    kick_cm: 28.25
    energy: 278.3
    hysteresis: 0.2146
    t_dec: 342.6
    v_meta: 0.0392
    noise_sigma: 0.1864
    noise_agree: 1.02
  sf/typ/typ/85:
    offset_sys: -0.8984
    offset_sigma: 3.841
    offset_mean: -1.281
    kick_diff: 1.344
    kick_cm: 28.38
    energy: 298.0
    hysteresis: 0.04541
    t_dec: 341.7
    v_meta: 0.02301
    noise_sigma: 0.2639
    noise_agree: 1.043
  ff/typ/typ/-40:
    offset_sys: -0.9399
    offset_sigma: 3.751
    offset_mean: -1.397
    kick_diff: 1.251
    kick_cm: 30.92
    energy: 295.9
    hysteresis: 0.000244
    t_dec: 267.6
    v_meta: 0.004822
    noise_sigma: 0.1911
    noise_agree: 0.963
  sf/typ/typ/27:
    offset_sys: -0.7739
    offset_sigma: 3.747
    offset_mean: -1.133
    kick_diff: 1.363
    kick_cm: 28.33
    energy: 287.0
    hysteresis: 0.07666
    t_dec: 339.9
    v_meta: 0.02335
    noise_sigma: 0.2288
    noise_agree: 1.01
