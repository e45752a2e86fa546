drc off
# the drawn blocks, with the kit's device cells that both hold under the same names
gds read build/layout/msb_cell.gds
gds read build/layout/lsb_cells.gds
cellname create cell_array
load cell_array

source layout/paint.tcl
proc via4 {x y} { sq metal4 $x $y 1.2; sq metal5 $x $y 1.6; sq via4 $x $y 1.18 }
proc via3 {x y} { sq metal3 $x $y 0.5; sq metal4 $x $y 0.5; sq via3 $x $y 0.32 }
proc up35 {x y} { via3 $x $y; via4 $x $y }

# two rows of 19 places on msb_cell's pitch, the lower row a mirrored so that the unit groups of
# both rows meet at y = 0 as one field, the latches and drivers outside. A cell's own y of 0 lies
# 3.595 um above its lower edge.
set pitch 21.8
set lift 3.595
set L [= {-9.5 * $pitch}]
set R [= {9.5 * $pitch}]
set top [= {$lift + 49.125}]
foreach line [split [string trim [exec grep -v {^#} layout/cell_array_places.txt]] "\n"] {
    lassign $line cell row slot
    set place($cell) [list $row $slot]
}
proc row_y {row y} { global lift; expr {$row eq "b" ? $lift + $y : -($lift + $y)} }
foreach cell [array names place] {
    lassign $place($cell) row slot
    set x [= {$slot * $pitch}]
    set name [expr {$cell eq "lsb_cells" ? "lsb_cells" : "msb_cell"}]
    if {$row eq "b"} {
        getcell $name child 0 0 parent [g $x]um [g $lift]um
    } else {
        getcell $name v child 0 0 parent [g $x]um [g [= {-$lift}]]um
    }
    identify x$cell
}

# the cells' heights of their tracks (layout/column.tcl, layout/bottom.tcl)
array set track {vbp 9.99 vbc 25.75 outp 30.595 outn 32.595 voff 36.395 vlow 36.995 vss 40.855
    ckb 41.365 ck 47.81 dvdd 48.825}

# avdd: the two rows' metal4 bands over their bottom unit rows joined into one band 13 um wide
# along the array's middle, out past both ends, where it is fed
set band [= {$lift + 2.9}]
set x_left [= {$L - 12.0}]
set x_right [= {$R + 40.0}]
r metal4 $x_left [= {-$band}] $x_right $band

# ck and ckb from one feed point at the left end, y = 0, on metal5 trunks outside the rows, with
# equal lengths to both rows' tracks; the trunks stand 5 and 9 um off the rows' ends
set x_ckb [= {$L - 5.0}]
set x_ck [= {$L - 9.0}]
foreach net {ckb ck} x [list $x_ckb $x_ck] {
    set y [row_y b $track($net)]
    r metal5 [= {$x - 0.8}] [= {-$y - 0.8}] [= {$x + 0.8}] [= {$y + 0.8}]
    foreach s {-1 1} {
        r metal5 [= {$x - 0.8}] [= {$s * $y - 0.8}] [= {$L + 1.5}] [= {$s * $y + 0.8}]
        via4 [= {$L + 0.7}] [= {$s * $y}]
    }
}

# outp and outn joined at the array's centre on metal5, mirror images about the axis, where the
# loads connect
foreach net {outp outn} x {-1.6 1.6} {
    set y [row_y b $track($net)]
    r metal5 [= {$x - 0.8}] [= {-$y - 0.8}] [= {$x + 0.8}] [= {$y + 0.8}]
    foreach s {-1 1} { up35 $x [= {$s * $y}] }
}

# bias lines and supplies joined between the rows at the right end: each row's track runs on to a
# metal3 line of its own; vss on the far side of the decoupling capacitors
set x_of(vbp) [= {$R + 2.0}]
set x_of(vbc) [= {$R + 4.0}]
set x_of(voff) [= {$R + 6.0}]
set x_of(vlow) [= {$R + 8.0}]
set x_of(dvdd) [= {$R + 10.0}]
set x_of(vss) [= {$R + 38.0}]
array set layer_of {vbp metal2 vbc metal2 voff metal2 vlow metal2 vss metal1 dvdd metal1}
array set wide {vbp 0.4 vbc 0.3 voff 0.3 vlow 0.3 vss 0.36 dvdd 0.6}
foreach net {vbp vbc voff vlow dvdd vss} {
    set y [row_y b $track($net)]
    set x $x_of($net)
    set reach [expr {$net eq "vbp" ? 14.2 : $y}]
    vw metal3 $x [= {-$reach - 0.25}] [= {$reach + 0.25}] 0.4
    foreach s {-1 1} {
        hw $layer_of($net) [= {$s * $y}] [= {$R - 0.1}] [= {$x + 0.25}] $wide($net)
        if {$layer_of($net) eq "metal1"} {
            via1 $x [= {$s * $y}]
        }
        via2 $x [= {$s * $y}]
    }
}

# decoupling: a 10 x 10 um mim capacitor on each bias line, top plate on the line, bottom plate on
# avdd (vbp, vbc) or vss (vlow, voff), beyond the lines' ends
set x_cap [= {$R + 22.0}]
foreach net {vbp vbc vlow voff} y_cap {14 28 -14 -28} {
    set n [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    getcell $n child 0 0 parent [g $x_cap]um [g $y_cap]um
    identify decouple_$net
    # top plate along metal4 to the line
    hw metal4 $y_cap $x_of($net) [= {$x_cap - 5.3}] 0.5
    via3 $x_of($net) $y_cap
    # bottom plate's strip on the right
    set x_strip [= {$x_cap + 5.67}]
    if {$net in {vbp vbc}} {
        set from [expr {$net eq "vbp" ? $band - 0.1 : 19.0}]
        vw metal4 $x_strip $from [= {$y_cap - 5.0}] 0.48
    } else {
        hw metal4 $y_cap $x_strip [= {$x_of(vss) + 0.25}] 0.5
        via3 $x_of(vss) $y_cap
    }
}

# ports: each d line at its cell's outer edge, on a piece of metal2 of the array's own over the
# line's end, the rest at the feed points
set d_x 4.74
set d_y [= {$top - 0.15}]
proc dpin {name x y} { sq metal2 $x $y 0.3; pin $name metal2 $x $y }
foreach cell [array names place] {
    lassign $place($cell) row slot
    if {$cell eq "lsb_cells"} {
        for {set k 0} {$k < 7} {incr k} {
            dpin LSB$k [= {($slot + $k - 3) * $pitch + $d_x}] $d_y
        }
    } else {
        set k [string range $cell 3 end]
        dpin MSB$k [= {$slot * $pitch + $d_x}] [expr {$row eq "b" ? $d_y : -$d_y}]
    }
}
pin CK metal5 $x_ck 0
pin CKB metal5 $x_ckb 0
pin OUTP metal5 -1.6 0
pin OUTN metal5 1.6 0
pin AVDD metal4 [= {$x_left + 0.5}] 0
pin AVDD metal4 [= {$x_right - 0.5}] 0
foreach net {vbp vbc voff vlow dvdd vss} {
    pin [string toupper $net] metal3 $x_of($net) 0
}

file mkdir build/layout
gds write build/layout/cell_array.gds
quit -noprompt
