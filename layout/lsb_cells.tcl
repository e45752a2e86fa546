drc off
cellname create lsb_cells
load lsb_cells

source layout/paint.tcl

# seven columns on msb_cell's 21.8 um pitch, column k the top of lsb cell k on its own d line,
# each over the full-width tracks of its place
set pitch_x 21.8
set cells 7
proc column_x {k} { global pitch_x cells; expr {($k - ($cells - 1) / 2.0) * $pitch_x} }

# the unit group under the middle column, lsb cell k's unit in place k of the order below: the
# units of cells 0 to k-1 have their centroid on the group's centre for even k and within half
# a pitch of it for odd k; pairs 0-1 and 4-5 lie near the centre, 2-3 and 6 with the dummy far
set order {{1 2} {2 3} {2 1} {1 4} {2 2} {1 3} {1 1}}
set X0 0
source layout/bottom.tcl
set units $order
source layout/unit_group.tcl

# each unit's drain: a metal2 stub at its foot, a metal3 line up to a metal4 level of its own
# over the top row, along to its column, and up on metal3 to the cascode's source. The lines
# of row 2 rise from the drain strips and those of row 1 0.8 um further out, past row 2's
# strips. Cell 3's column is the middle one, and its level the highest, so that its line up
# the axis starts above the others' tops.
set levels {17.3 18.0 18.7 21.5 19.4 20.1 20.8}
for {set k 0} {$k < $cells} {incr k} {
    lassign [lindex $order $k] row col
    set x [= {($col - 2.5) * $px}]
    set strip [= {$unit_l / 2.0 + 0.145}]
    set outer [expr {$x < 0 ? -$strip : $strip}]
    set xd [= {$x - $outer}]
    set xv [expr {$row == 2 ? $xd : $xd + ($x < 0 ? -0.8 : 0.8)}]
    set yd [= {$row * $py - 1.2}]
    set level [lindex $levels $k]
    hw metal2 $yd [= {min($xd, $xv) - 0.16}] [= {max($xd, $xv) + 0.16}] 1.0
    via2 $xv $yd
    vw metal3 $xv $yd $level 0.4
    via3s $xv $level
    set xc [column_x $k]
    hw metal4 $level [= {min($xv, $xc) - 0.19}] [= {max($xv, $xc) + 0.19}] 0.3
    via3s $xc $level
}

# columns; the cascode's source line runs from its level up to the stack under the cascode
set cas_w 1
for {set k 0} {$k < $cells} {incr k} {
    set X0 [column_x $k]
    set PFX c${k}_
    set M {}
    if {$k != 3} { source layout/bottom.tcl }
    set group_below [expr {$k == 3}]
    source layout/column.tcl
    vw metal3 0 [lindex $levels $k] [= {$y_cas - 0.32}] 0.4

    # hold capacitor left of the cascode, turned so that its bottom plate's strip (vss) lies
    # outward and its top plate (the common source) faces the axis; the top plate to the
    # common-source line on metal4, the strip up to the vss rail on metal4
    set xh -5.33
    set yh [= {$y_cas + 1.5}]
    set n [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
    getcell $n 180 child 0 0 parent [g [= {$X0 + $xh}]]um [g $yh]um
    identify ${PFX}hold
    stack 0 $yh
    via3s 0 $yh
    hw metal4 $yh [= {$xh + 2.4}] 0.19 0.4
    set xs [= {$xh - 2.67}]
    vw metal4 $xs [= {$yh + 1.6}] [= {$y_vss - 0.205}] 0.48
    via1s $xs [= {$y_vss - 0.205}]
    via2s $xs [= {$y_vss - 0.205}]
    via3s $xs [= {$y_vss - 0.205}]
    sq metal3 $xs [= {$y_vss - 0.205}] 0.5
    set xd_col $xd
}

# ports, on the tracks at the block's left edge and on each d line at the top
set X0 [column_x 0]
foreach {name layer y} [list AVDD metal4 $y_band VBP metal2 [= {1.5 * $py}] VBC metal2 $y_vbc \
        OUTP metal3 $y_outp OUTN metal3 $y_outn VOFF metal2 $y_voff VLOW metal2 $y_vlow \
        VSS metal1 $y_vss CKB metal4 $y_ckb CK metal4 $y_ck DVDD metal1 $y_dvdd] {
    pin $name $layer [= {-$edge + 0.2}] $y
}
for {set k 0} {$k < $cells} {incr k} {
    set X0 [column_x $k]
    pin D$k metal2 $xd_col [= {$top - 0.05}]
}

file mkdir build/layout
gds write build/layout/lsb_cells.gds
quit -noprompt
