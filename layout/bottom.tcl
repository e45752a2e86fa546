# the full-width tracks of one place under the cell's top, drawn alike whether the unit group
# lies there or not: avdd on four metal2 lines, one on each row of the unit pitch, joined by
# metal1 at the group's ring sides and by a metal4 band over the bottom row; vbp on metal2
# between the two unit rows. Sourced with X0 set.
set px 3.43
set py 6.66
set ring_x [= {3 * $px}]
set ring_b [= {-$py / 2.0}]
set ring_t [= {3.5 * $py}]
set edge 10.9
set unit_l 2
set y_avdd_top [= {3 * $py + 1.2}]

for {set row 0} {$row < 4} {incr row} {
    set y [= {$row * $py}]
    hw metal2 [= {$y + 1.2}] [= {-$edge}] $edge 1.0
    foreach x [list [= {-$ring_x}] $ring_x] {
        via1 $x [= {$y + 0.95}]
        via1 $x [= {$y + 1.45}]
    }
}
foreach x [list [= {-$ring_x}] $ring_x] {
    vw metal1 $x [= {$ring_b - 0.145}] [= {$ring_t + 0.145}] 0.4
}

# avdd band, 6.1 um of metal4 over the bottom row, down to its metal2 line
set y_band [= {$ring_b + 3.18}]
hw metal4 $y_band [= {-$edge}] $edge 6.1
for {set col 0} {$col < 6} {incr col} {
    set x [= {($col - 2.5) * $px}]
    via2 $x 1.2
    via3s $x 1.2
}

# vbp
hw metal2 [= {1.5 * $py}] [= {-$edge}] $edge 0.4
