# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).
# Written by `python -m shuntpeak.blocks.comparator.record build/comparator/extracted/nominal_tt+extremes_quick_20seeds` on 2026-12-16 16:36 UTC
# from the measured.json of that `check comparator --source extracted --corners tt,extremes
# --quick --seeds 20` run (benches 3638 s on 2 processes). Rows with pass: false are measured misses.
# Rows kick_cm, kick_diff re-measured by `python -m shuntpeak.blocks.comparator.record --remeasure kick_cm,kick_diff` on 2026-12-16 18:03 UTC
# (extraction flow and those benches at the corners above, 76 s).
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
        value: 0.01482
        margin: -0.00482
        pass: false
        seedless: true
      noise_sigma:
        value: 0.2255
        margin: 0.774
        pass: true
        seedless: true
      noise_agree:
        value: 0.9873
        margin: 0.237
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
      noise_agree:
        value: 0.000724
        margin: -0.749
        pass: false
        seedless: false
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
  ss/typ/typ/85:
    rows:
      noise_sigma:
        value: 0.9269
        margin: 0.0731
        pass: true
        seedless: true
  sf/typ/typ/27:
    rows:
      noise_agree:
        value: 0.9967
        margin: 0.247
        pass: true
        seedless: false
