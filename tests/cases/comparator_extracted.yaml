# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record build/comparator/extracted/nominal_tt+extremes_quick_20seeds` on 2026-12-17 09:57 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 20` run (benches 1794 s on 5 processes). Rows with pass: false are measured misses.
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
        value: 3.837
        margin: 4.16
        pass: true
        seedless: false
      offset_sys:
        value: -1.084
        margin: -0.084
        pass: false
        seedless: true
      offset_mean:
        value: -1.555
        margin: 2.45
        pass: true
        seedless: false
      kick_diff:
        value: 1.023
        margin: 3.98
        pass: true
        seedless: true
      kick_cm:
        value: 25.33
        margin: 74.7
        pass: true
        seedless: true
      t_dec:
        value: 302.1
        margin: -2.13
        pass: false
        seedless: true
      v_meta:
        value: 0.007404
        margin: 0.0026
        pass: true
        seedless: true
      noise_sigma:
        value: 0.2388
        margin: 0.761
        pass: true
        seedless: true
      noise_agree:
        value: 1.052
        margin: 0.198
        pass: true
        seedless: false
      hysteresis:
        value: 0.005125
        margin: 0.495
        pass: true
        seedless: true
      energy:
        value: 255.2
        margin: -5.22
        pass: false
        seedless: true
  ff/typ/typ/85:
    rows:
      offset_sigma:
        value: 4.06
        margin: 3.94
        pass: true
        seedless: false
      offset_sys:
        value: -1.514
        margin: -0.514
        pass: false
        seedless: true
      offset_mean:
        value: -2.052
        margin: 1.95
        pass: true
        seedless: false
      kick_cm:
        value: 26.84
        margin: 73.2
        pass: true
        seedless: true
      energy:
        value: 270.7
        margin: -20.7
        pass: false
        seedless: true
  ss/typ/typ/-40:
    rows:
      offset_sys:
        value: 1.04
        margin: -0.04
        pass: false
        seedless: true
      t_dec:
        value: 413.1
        margin: -113.0
        pass: false
        seedless: true
      v_meta:
        value: 3.195
        margin: -3.19
        pass: false
        seedless: true
      hysteresis:
        value: 2.593
        margin: -2.09
        pass: false
        seedless: true
  sf/typ/typ/-40:
    rows:
      offset_mean:
        value: -1.213
        margin: 2.79
        pass: true
        seedless: false
      kick_diff:
        value: 1.221
        margin: 3.78
        pass: true
        seedless: true
  sf/typ/typ/85:
    rows:
      noise_sigma:
        value: 0.2736
        margin: 0.726
        pass: true
        seedless: true
  ff/typ/typ/-40:
    rows:
      noise_agree:
        value: 0.972
        margin: 0.222
        pass: true
        seedless: false
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 1.015
        margin: 0.235
        pass: true
        seedless: false
run_rows:
  tt/typ/typ/27:
    offset_sys: -1.084
    offset_sigma: 3.837
    offset_mean: -1.555
    kick_diff: 1.023
    kick_cm: 25.33
    energy: 255.2
    hysteresis: 0.005125
    t_dec: 302.1
    v_meta: 0.007404
    noise_sigma: 0.2388
    noise_agree: 1.052
  ff/typ/typ/85:
    offset_sys: -1.514
    offset_sigma: 4.06
    offset_mean: -2.052
    kick_diff: 0.9554
    kick_cm: 26.84
    energy: 270.7
    hysteresis: 0.08374
    t_dec: 231.0
    v_meta: 0.0004658
    noise_sigma: 0.2784
    noise_agree: 1.093
  ss/typ/typ/-40:
    offset_sys: 1.04
    offset_sigma: 3.708
    offset_mean: 3.392
    kick_diff: 1.016
    kick_cm: 24.14
    energy: 245.4
    hysteresis: 2.593
    t_dec: 413.1
    v_meta: 3.195
    noise_sigma: 0.1779
    noise_agree: 1.075
  sf/typ/typ/-40:
    offset_sys: -0.8008
    offset_sigma: 3.686
    offset_mean: -1.213
    kick_diff: 1.221
    kick_cm: 24.74
    energy: 245.7
    hysteresis: 0.03809
    t_dec: 308.6
    v_meta: 0.01498
    noise_sigma: 0.1935
    noise_agree: 1.021
  sf/typ/typ/85:
    offset_sys: -1.187
    offset_sigma: 3.83
    offset_mean: -1.654
    kick_diff: 1.155
    kick_cm: 24.86
    energy: 263.4
    hysteresis: 0.01905
    t_dec: 308.2
    v_meta: 0.01068
    noise_sigma: 0.2736
    noise_agree: 1.019
  ff/typ/typ/-40:
    offset_sys: -1.055
    offset_sigma: 3.749
    offset_mean: -1.538
    kick_diff: 0.9165
    kick_cm: 26.65
    energy: 250.3
    hysteresis: 0.00342
    t_dec: 223.1
    v_meta: 0.0003347
    noise_sigma: 0.2044
    noise_agree: 0.972
  sf/typ/typ/27:
    offset_sys: -0.9937
    offset_sigma: 3.743
    offset_mean: -1.439
    kick_diff: 1.165
    kick_cm: 24.81
    energy: 253.6
    hysteresis: 0.01001
    t_dec: 306.2
    v_meta: 0.007785
    noise_sigma: 0.2361
    noise_agree: 1.015
