drc off
cellname create msb_cell
load msb_cell

source layout/paint.tcl

# unit sources in the group under the column, all eight on the cascode's source
source layout/bottom.tcl
set units {}
foreach row {1 2} { foreach col {1 2 3 4} { lappend units [list $row $col] } }
source layout/unit_group.tcl

# cascode source, lines under the units joined on the axis and up to the cascode on metal3
foreach row {1 2} {
    set y [= {$row * $py}]
    hw metal2 [= {$y - 1.2}] [= {-1.5*$px + 0.9}] [= {1.5*$px - 0.9}] 1.0
    via2 0 [= {$y - 1.2}]
}
set cas_w 8
set group_below 1
source layout/column.tcl
vw metal3 0 [= {$py - 1.45}] [= {$y_cas - 0.32}] 0.4

# ports, on the tracks at the left edge and on d at the top
foreach {name layer y} [list AVDD metal4 $y_band VBP metal2 [= {1.5 * $py}] VBC metal2 $y_vbc \
        OUTP metal3 $y_outp OUTN metal3 $y_outn VOFF metal2 $y_voff VLOW metal2 $y_vlow \
        VSS metal1 $y_vss CKB metal4 $y_ckb CK metal4 $y_ck DVDD metal1 $y_dvdd] {
    pin $name $layer [= {-$edge + 0.2}] $y
}
pin D metal2 $xd [= {$top - 0.05}]

file mkdir build/layout
gds write build/layout/msb_cell.gds
quit -noprompt
