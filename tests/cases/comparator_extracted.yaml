# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record /tmp/rec/build/comparator/extracted/nominal_tt+extremes_quick_10seeds` on 2026-12-17 22:43 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 10` run (benches 595 s on 5 processes). Rows with pass: false are measured misses.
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
corners:
  tt/typ/typ/27:
    rows:
      offset_sigma:
        value: 3.991
        margin: 4.01
        pass: true
        seedless: false
      offset_sys:
        value: -1.079
        margin: -0.0791
        pass: false
        seedless: true
      offset_mean:
        value: -1.708
        margin: 2.29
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
        value: 0.007877
        margin: 0.00212
        pass: true
        seedless: true
      noise_sigma:
        value: 0.2366
        margin: 0.763
        pass: true
        seedless: true
      noise_agree:
        value: 1.147
        margin: 0.103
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
        value: 4.032
        margin: 3.97
        pass: true
        seedless: false
      offset_sys:
        value: -1.509
        margin: -0.509
        pass: false
        seedless: true
      offset_mean:
        value: -2.064
        margin: 1.94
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
        value: -1.47
        margin: 2.53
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
        value: 0.2728
        margin: 0.727
        pass: true
        seedless: true
  ff/typ/typ/-40:
    rows:
      noise_agree:
        value: 1.161
        margin: 0.0892
        pass: true
        seedless: false
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 1.165
        margin: 0.0847
        pass: true
        seedless: false
run_rows:
  tt/typ/typ/27:
    offset_sys: -1.079
    offset_sigma: 3.991
    offset_mean: -1.708
    kick_diff: 1.024
    kick_cm: 25.3
    energy: 255.1
    hysteresis: 0.004885
    t_dec: 302.2
    v_meta: 0.007877
    noise_sigma: 0.2366
    noise_agree: 1.147
  ff/typ/typ/85:
    offset_sys: -1.509
    offset_sigma: 4.032
    offset_mean: -2.064
    kick_diff: 0.9562
    kick_cm: 26.82
    energy: 270.6
    hysteresis: 0.0835
    t_dec: 231.1
    v_meta: 0.0004758
    noise_sigma: 0.2782
    noise_agree: 1.177
  ss/typ/typ/-40:
    offset_sys: 1.05
    offset_sigma: 3.675
    offset_mean: 3.039
    kick_diff: 1.018
    kick_cm: 24.09
    energy: 245.3
    hysteresis: 2.602
    t_dec: 413.3
    v_meta: 3.237
    noise_sigma: 0.1778
    noise_agree: 1.152
  sf/typ/typ/-40:
    offset_sys: -0.7959
    offset_sigma: 3.735
    offset_mean: -1.47
    kick_diff: 1.222
    kick_cm: 24.72
    energy: 245.6
    hysteresis: 0.03857
    t_dec: 308.7
    v_meta: 0.01489
    noise_sigma: 0.1931
    noise_agree: 1.076
  sf/typ/typ/85:
    offset_sys: -1.177
    offset_sigma: 3.917
    offset_mean: -1.779
    kick_diff: 1.156
    kick_cm: 24.83
    energy: 263.4
    hysteresis: 0.01855
    t_dec: 308.3
    v_meta: 0.01028
    noise_sigma: 0.2728
    noise_agree: 1.116
  ff/typ/typ/-40:
    offset_sys: -1.052
    offset_sigma: 3.87
    offset_mean: -1.666
    kick_diff: 0.916
    kick_cm: 26.63
    energy: 250.3
    hysteresis: 0.003415
    t_dec: 223.2
    v_meta: 0.0003552
    noise_sigma: 0.2045
    noise_agree: 1.161
  sf/typ/typ/27:
    offset_sys: -0.9888
    offset_sigma: 3.838
    offset_mean: -1.632
    kick_diff: 1.166
    kick_cm: 24.79
    energy: 253.5
    hysteresis: 0.01001
    t_dec: 306.3
    v_meta: 0.007961
    noise_sigma: 0.2363
    noise_agree: 1.165
