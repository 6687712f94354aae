# Extracted comparator at tt (tests/test_comparator_layout.py::test_extracted_check_at_tt).
# Measured, not typed: written from build/comparator/extracted/nominal_tt_quick_s4/comparator_results.json of
#   taskset -c 0,1 python -m shuntpeak check comparator --source extracted --corners tt --quick \
#       --seeds 4 --workers 2 --out build/comparator/extracted/nominal_tt_quick_s4
# run on 2026-12-16 09:33 UTC (layout -> DRC clean -> LVS match -> Magic PEX -> every bench;
# 461 s of simulation, 7 min 41 s wall on 2 cores of a shared machine at load ~12), sizing.yaml
# of commit b371989. Seedless rows must reproduce within 2 %; the rows with pass: false are
# the recorded misses after extraction (t_dec, v_meta, energy: the wiring capacitance of the
# output stage and latch nodes, see docs/comparator_layout.md).
corner: tt/typ/typ/27
seeds:
- 1
- 2
- 3
- 4
rows:
  offset_sigma:
    value: 6.956
    unit: mV
    margin: 1.04
    pass: true
    seedless: false
  offset_sys:
    value: 0.06104
    unit: mV
    margin: 0.939
    pass: true
    seedless: true
  offset_mean:
    value: 2.112
    unit: mV
    margin: 1.89
    pass: true
    seedless: false
  kick_diff:
    value: 2.968
    unit: mV
    margin: 2.03
    pass: true
    seedless: true
  kick_cm:
    value: 73.7
    unit: mV
    margin: 26.3
    pass: true
    seedless: true
  t_dec:
    value: 305.1
    unit: ps
    margin: -5.11
    pass: false
    seedless: true
  v_meta:
    value: 0.01786
    unit: mV
    margin: -0.00786
    pass: false
    seedless: true
  noise_sigma:
    value: 0.1993
    unit: mV
    margin: 0.801
    pass: true
    seedless: true
  noise_agree:
    value: 0.9881
    unit: ''
    margin: 0.238
    pass: true
    seedless: false
  hysteresis:
    value: 0.01831
    unit: mV
    margin: 0.482
    pass: true
    seedless: true
  energy:
    value: 273.4
    unit: fJ
    margin: -23.4
    pass: false
    seedless: true
