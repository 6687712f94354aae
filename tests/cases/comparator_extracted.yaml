# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record build/comparator/extracted/nominal_tt+extremes_quick_20seeds` on 2026-12-17 04:39 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 20` run (benches 1244 s on 3 processes). Rows with pass: false are measured misses.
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
        value: 3.82
        margin: 4.18
        pass: true
        seedless: false
      offset_sys:
        value: 0.09766
        margin: 0.902
        pass: true
        seedless: true
      offset_mean:
        value: -0.314
        margin: 3.69
        pass: true
        seedless: false
      kick_diff:
        value: 1.063
        margin: 3.94
        pass: true
        seedless: true
      kick_cm:
        value: 26.13
        margin: 73.9
        pass: true
        seedless: true
      t_dec:
        value: 322.1
        margin: -22.1
        pass: false
        seedless: true
      v_meta:
        value: 0.01481
        margin: -0.00481
        pass: false
        seedless: true
      noise_sigma:
        value: 0.2199
        margin: 0.78
        pass: true
        seedless: true
      noise_agree:
        value: 1.046
        margin: 0.204
        pass: true
        seedless: false
      hysteresis:
        value: 0.02783
        margin: 0.472
        pass: true
        seedless: true
      energy:
        value: 286.9
        margin: -36.9
        pass: false
        seedless: true
  ff/typ/typ/85:
    rows:
      offset_sigma:
        value: 3.985
        margin: 4.01
        pass: true
        seedless: false
      offset_sys:
        value: -0.03906
        margin: 0.961
        pass: true
        seedless: true
      offset_mean:
        value: -0.5562
        margin: 3.44
        pass: true
        seedless: false
      kick_cm:
        value: 28.3
        margin: 71.7
        pass: true
        seedless: true
      energy:
        value: 315.9
        margin: -65.9
        pass: false
        seedless: true
  ss/typ/typ/-40:
    rows:
      offset_sys:
        value: 1.575
        margin: -0.575
        pass: false
        seedless: true
      t_dec:
        value: 404.9
        margin: -105.0
        pass: false
        seedless: true
      v_meta:
        value: 2.131
        margin: -2.12
        pass: false
        seedless: true
      hysteresis:
        value: 2.215
        margin: -1.71
        pass: false
        seedless: true
  sf/typ/typ/-40:
    rows:
      offset_mean:
        value: -0.2144
        margin: 3.79
        pass: true
        seedless: false
      kick_diff:
        value: 1.3
        margin: 3.7
        pass: true
        seedless: true
  sf/typ/typ/85:
    rows:
      noise_sigma:
        value: 0.2528
        margin: 0.747
        pass: true
        seedless: true
  ff/typ/typ/-40:
    rows:
      noise_agree:
        value: 0.9823
        margin: 0.232
        pass: true
        seedless: false
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 1.053
        margin: 0.197
        pass: true
        seedless: false
