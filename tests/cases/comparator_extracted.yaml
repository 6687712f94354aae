# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record build/comparator/extracted/nominal_tt+extremes_quick_20seeds` on 2026-12-17 14:59 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 20` run (benches 1643 s on 3 processes). Rows with pass: false are measured misses.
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
        value: 3.836
        margin: 4.16
        pass: true
        seedless: false
      offset_sys:
        value: -1.079
        margin: -0.0791
        pass: false
        seedless: true
      offset_mean:
        value: -1.547
        margin: 2.45
        pass: true
        seedless: false
      kick_diff:
        value: 1.024
        margin: 3.98
        pass: true
        seedless: true
      kick_cm:
        value: 25.3
        margin: 74.7
        pass: true
        seedless: true
      t_dec:
        value: 302.2
        margin: -2.2
        pass: false
        seedless: true
      v_meta:
        value: 0.007887
        margin: 0.00211
        pass: true
        seedless: true
      noise_sigma:
        value: 0.2366
        margin: 0.763
        pass: true
        seedless: true
      noise_agree:
        value: 1.027
        margin: 0.223
        pass: true
        seedless: false
      hysteresis:
        value: 0.004885
        margin: 0.495
        pass: true
        seedless: true
      energy:
        value: 255.1
        margin: -5.13
        pass: false
        seedless: true
  ff/typ/typ/85:
    rows:
      offset_sigma:
        value: 4.059
        margin: 3.94
        pass: true
        seedless: false
      offset_sys:
        value: -1.509
        margin: -0.509
        pass: false
        seedless: true
      offset_mean:
        value: -2.046
        margin: 1.95
        pass: true
        seedless: false
      kick_cm:
        value: 26.82
        margin: 73.2
        pass: true
        seedless: true
      energy:
        value: 270.6
        margin: -20.6
        pass: false
        seedless: true
  ss/typ/typ/-40:
    rows:
      offset_sys:
        value: 1.05
        margin: -0.0498
        pass: false
        seedless: true
      t_dec:
        value: 413.3
        margin: -113.0
        pass: false
        seedless: true
      v_meta:
        value: 3.237
        margin: -3.23
        pass: false
        seedless: true
      hysteresis:
        value: 2.602
        margin: -2.1
        pass: false
        seedless: true
  sf/typ/typ/-40:
    rows:
      offset_mean:
        value: -1.209
        margin: 2.79
        pass: true
        seedless: false
      kick_diff:
        value: 1.222
        margin: 3.78
        pass: true
        seedless: true
  sf/typ/typ/85:
    rows:
      noise_sigma:
        value: 0.2737
        margin: 0.726
        pass: true
        seedless: true
  ff/typ/typ/-40:
    rows:
      noise_agree:
        value: 0.9683
        margin: 0.218
        pass: true
        seedless: false
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 1.02
        margin: 0.23
        pass: true
        seedless: false
run_rows:
  tt/typ/typ/27:
    offset_sys: -1.079
    offset_sigma: 3.836
    offset_mean: -1.547
    kick_diff: 1.024
    kick_cm: 25.3
    energy: 255.1
    hysteresis: 0.004885
    t_dec: 302.2
    v_meta: 0.007887
    noise_sigma: 0.2366
    noise_agree: 1.027
  ff/typ/typ/85:
    offset_sys: -1.509
    offset_sigma: 4.059
    offset_mean: -2.046
    kick_diff: 0.9562
    kick_cm: 26.82
    energy: 270.6
    hysteresis: 0.0835
    t_dec: 231.1
    v_meta: 0.0004766
    noise_sigma: 0.2782
    noise_agree: 1.093
  ss/typ/typ/-40:
    offset_sys: 1.05
    offset_sigma: 3.705
    offset_mean: 3.411
    kick_diff: 1.018
    kick_cm: 24.09
    energy: 245.3
    hysteresis: 2.602
    t_dec: 413.3
    v_meta: 3.237
    noise_sigma: 0.1778
    noise_agree: 1.075
  sf/typ/typ/-40:
    offset_sys: -0.7959
    offset_sigma: 3.684
    offset_mean: -1.209
    kick_diff: 1.222
    kick_cm: 24.72
    energy: 245.6
    hysteresis: 0.03857
    t_dec: 308.7
    v_meta: 0.0149
    noise_sigma: 0.1931
    noise_agree: 0.9951
  sf/typ/typ/85:
    offset_sys: -1.177
    offset_sigma: 3.829
    offset_mean: -1.647
    kick_diff: 1.156
    kick_cm: 24.83
    energy: 263.4
    hysteresis: 0.01855
    t_dec: 308.3
    v_meta: 0.01029
    noise_sigma: 0.2737
    noise_agree: 1.021
  ff/typ/typ/-40:
    offset_sys: -1.052
    offset_sigma: 3.748
    offset_mean: -1.534
    kick_diff: 0.916
    kick_cm: 26.63
    energy: 250.3
    hysteresis: 0.003415
    t_dec: 223.2
    v_meta: 0.0003561
    noise_sigma: 0.2045
    noise_agree: 0.9683
  sf/typ/typ/27:
    offset_sys: -0.9888
    offset_sigma: 3.741
    offset_mean: -1.433
    kick_diff: 1.166
    kick_cm: 24.79
    energy: 253.5
    hysteresis: 0.01001
    t_dec: 306.3
    v_meta: 0.007971
    noise_sigma: 0.2363
    noise_agree: 1.02
