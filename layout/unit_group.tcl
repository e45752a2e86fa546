# the unit group: 4 rows of 6 devices of w 5 um and l 2 um on the ring pitch, where the
# rings of neighbours coincide; the places in rows 1-2 and columns 1-4 named in units are
# unit sources, every other place a dummy with gate, source and drain on avdd. Sourced after
# bottom.tcl, with units a list of {row col} places and unit_l the units' length (2 um; the
# dummies keep 2 um). Each unit's drain is its strip nearer the axis, with two vias to metal2
# at its foot; the caller wires the drains.
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [= {($col - 2.5) * $px}]
        set y [= {$row * $py}]
        set unit [expr {[lsearch -exact $units [list $row $col]] >= 0}]
        set name [expr {$unit ? "unit$row$col" : "dummy$row$col"}]
        dev $name pfet_01v8 5 [expr {$unit ? $unit_l : 2}] $x $y both
        if {!$unit} {
            foreach dx {-1 1} {
                foreach dy {-1 1} {
                    r metal1 [= {$x + $dx*1.26}] [= {$y + $dy*2.4}] [= {$x + $dx*0.9}] [= {$y + $dy*2.935}]
                }
            }
        }
        # sources on the outer strips to the avdd row line, drains on the inner strips
        set strip [expr {($unit ? $unit_l : 2) / 2.0 + 0.145}]
        set outer [expr {$x < 0 ? -$strip : $strip}]
        via1 [= {$x + $outer}] [= {$y + 0.95}]
        via1 [= {$x + $outer}] [= {$y + 1.45}]
        if {$unit} {
            via1 [= {$x - $outer}] [= {$y - 0.95}]
            via1 [= {$x - $outer}] [= {$y - 1.45}]
        }
    }
}

# the ring sides of the group to the avdd metal1, and the group's n-well out to the edges,
# where a neighbour's joins it
foreach x [list [= {-$ring_x}] $ring_x] {
    for {set y [= {$ring_b + 0.8}]} {$y < $ring_t} {set y [= {$y + 1.665}]} { mcon $x $y }
}
r nwell [= {-$edge}] [= {$ring_b - 0.265}] $edge [= {$ring_t + 0.265}]

# vbp, the gate bar between the two unit rows, over the gate contacts of the units only: a
# column with a dummy in row 2 keeps the bar's lower half, under row 1's contacts, so that the
# dummy's contact stays on avdd; a via to the track on every column that has both units
set y_bar1 [= {$py + 2.705}]
set y_bar2 [= {2*$py - 2.705}]
set y_half [= {$py + 3.14}]
for {set col 1} {$col <= 4} {incr col} {
    set xl [expr {$col == 1 ? -1.5*$px - 0.98 : ($col - 3) * $px}]
    set xr [expr {$col == 4 ? 1.5*$px + 0.98 : ($col - 2) * $px}]
    set low [expr {[lsearch -exact $units [list 1 $col]] >= 0}]
    set high [expr {[lsearch -exact $units [list 2 $col]] >= 0}]
    if {$low && $high} {
        r metal1 $xl $y_bar1 $xr $y_bar2
        via1 [= {($col - 2.5) * $px}] [= {1.5*$py}]
    } elseif {$low} {
        r metal1 $xl $y_bar1 $xr $y_half
    } elseif {$high} {
        r metal1 $xl [= {$y_bar2 - ($y_half - $y_bar1)}] $xr $y_bar2
    }
}
