"""gdstk layout generators for SG13G2 devices (own drawings, kit layers and rules).

tech    layer map and rule values read from the kit's files
common  Cell wrapper (pins + CDL), vias and via stacks, pins, wires
mos     sg13_lv_nmos / sg13_lv_pmos with taps, guard ring, strapping
res     rppd, rsil (series segments)
cap     cap_cmim
cells   registry: CELL name -> generator call; writes build/layout/CELL.gds/.cdl
"""
