# test placement of two msb_cell edge to edge (make pair): drc and lvs only
kind = "analog"
kit = "sky130"

[library]
cells = ["msb_cell_pair"]
layout = "build/layout/{cell}.gds"
schematic = ["tests/cases/{cell}.sp", "spice/msb_cell.sp", "spice/cell_latch.sp", "spice/switch_driver.sp"]
parasitics = "c"
