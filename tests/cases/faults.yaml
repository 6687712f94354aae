# What each planted fault of the brief (shuntpeak/brief.yaml `faults`) failed when last run:
# the rows or checks it failed (`failed`), a few figures, and the test that holds this record
# against a real run in CI (so the record cannot go stale). shuntpeak/unmet.py lists a fault
# whose `failed` does not hold every row the brief names.
lna_m1_half_width:
  command: python -m shuntpeak check lna --corners tt --quick --fault m1_half_width
  date: 2026-12-17
  corner: tt/typ/typ/27
  source: schematic
  failed: [s21_min_db, nf_max_db, s11_max_db]
  values: {s21_min_db: 8.995, nf_max_db: 7.453, s11_max_db: -5.239, s22_max_db: -16.12, idd_ma: 5.325}
  test: tests/test_lna.py::test_brief_faults_reproduce_their_record
lna_m5_double_length:
  command: python -m shuntpeak check lna --corners tt --quick --fault m5_double_length
  date: 2026-12-17
  corner: tt/typ/typ/27
  source: schematic
  failed: []
  values: {s21_min_db: 14.70, s22_max_db: -11.95, idd_ma: 7.458}
  test: tests/test_lna.py::test_brief_faults_reproduce_their_record
comparator_latch:
  command: python -m shuntpeak check comparator --corners tt --quick --fault latch
  corner: tt/typ/typ/27
  source: schematic
  failed: [offset_sys]
  test: tests/test_comparator.py::test_planted_latch_fault_fails_the_offset_limit
layout_short:
  source: layout (rppd with a Metal1 strap across it)
  failed: [lvs]
  test: tests/test_layout_devices.py::test_fault_short_across_resistor_fails_lvs
layout_open:
  source: layout (a wire cut in a MOS and in a resistor)
  failed: [lvs]
  test: tests/test_layout_devices.py::test_fault_open_wire_fails_lvs
layout_space:
  source: layout (a spacing cut below the rule)
  failed: [drc]
  test: tests/test_layout_devices.py::test_fault_spacing_reported_by_rule
layout_size:
  source: layout (a MOS drawn at another width than its CDL)
  failed: [lvs]
  test: tests/test_layout_devices.py::test_fault_missized_mos_fails_lvs
layout_turn:
  source: layout (the LNA's spiral one turn short)
  failed: [geomcheck, lvs]
  test: tests/test_lna_layout.py::test_fault_turn_caught_by_geomcheck_and_lvs
