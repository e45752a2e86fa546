# painting procedures of the drawn cells, in um on the 5 nm grid; X0 is the x of the column
# being drawn, added to every shape, pin and device, and PFX goes before its devices' names
set X0 0
set PFX ""
set M {}
proc = {e} { uplevel 1 [list expr $e] }

# painting in um, on the 5 nm grid
proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    global X0
    set x1 [expr {$x1 + $X0}]
    set x2 [expr {$x2 + $X0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} { r $layer $x1 [= {$y - $w/2.0}] $x2 [= {$y + $w/2.0}] }
proc vw {layer x y1 y2 {w 0.3}} { r $layer [= {$x - $w/2.0}] $y1 [= {$x + $w/2.0}] $y2 }
proc sq {layer x y s} { r $layer [= {$x - $s/2.0}] [= {$y - $s/2.0}] [= {$x + $s/2.0}] [= {$y + $s/2.0}] }
proc mcon {x y} { sq locali $x $y 0.29; sq metal1 $x $y 0.29; sq mcon $x $y 0.17 }
proc via1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq metal2 $x $y 0.37; sq metal3 $x $y 0.5; sq via2 $x $y 0.28 }
proc stack {x y} { via1 $x $y; via2 $x $y }
proc pin {name layer x y} {
    global X0
    set x [expr {$x + $X0}]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# one device from the kit's generator, its origin on the centre of its guard ring;
# gate is top, bottom or both, the side of its poly contacts; a shared ring side towards
# the axis gets its contacts from the neighbour only, as two rows of them would collide;
# metal is the strips that keep the generator's metal1 (none, inner, outer or both), the
# others are on local interconnect only
proc dev {name model w l x y gate {shared 0} {metal both}} {
    global D made X0 PFX
    switch $gate {
        top {set opts {topc 1 botc 0}}
        bottom {set opts {topc 0 botc 1}}
        both {set opts {topc 1 botc 1}}
    }
    if {$shared} { lappend opts {*}[expr {$x < 0 ? "grc 0" : "glc 0"}] }
    # the generator's source is the right strip
    set right [expr {$metal eq "both" || ($metal eq "inner") == ($x < 0) && $metal ne "none"}]
    set left [expr {$metal eq "both" || ($metal eq "inner") == ($x > 0) && $metal ne "none"}]
    lappend opts viasrc [expr {$right ? 100 : 0}] viadrn [expr {$left ? 100 : 0}]
    set key "$model $w $l $opts"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 1 {*}$opts]
    }
    getcell $made($key) child 0 0 parent [g [= {$x + $X0}]]um [g $y]um
    identify $PFX$name
    set p [string match p* $model]
    set gap [expr {$p ? 0.205 : 0.16}]
    switch $gate {
        top {set hh [= {$w/2.0 + ($p ? 0.655 : 0.63)}]; set b [= {$y - $hh + 0.475}]; set t [= {$b + $w}]
             set gy [= {$t + $gap + 0.115}]}
        bottom {set hh [= {$w/2.0 + ($p ? 0.655 : 0.63)}]; set t [= {$y + $hh - 0.475}]; set b [= {$t - $w}]
                set gy [= {$b - $gap - 0.115}]}
        both {set hh [= {$w/2.0 + ($p ? 0.83 : 0.785)}]; set b [= {$y - $w/2.0}]; set t [= {$y + $w/2.0}]
              set gy [= {$t + $gap + 0.115}]}
    }
    set s [= {$l/2.0 + 0.145}]
    array set D [list $name,x $x $name,l [= {$x - $s}] $name,r [= {$x + $s}] $name,b $b $name,t $t \
        $name,gy $gy $name,rw [= {$l/2.0 + 0.715}] $name,rt [= {$y + $hh}] $name,rb [= {$y - $hh}]]
    global M
    if {[string match *viasrc* $opts]} {
        if {[dict get $opts viasrc]} { lappend M [list [= {$x + $s}] $b $t] }
        if {[dict get $opts viadrn]} { lappend M [list [= {$x - $s}] $b $t] }
    }
}

# strip of a device by side, l or r
proc sx {name side} { global D; return $D($name,$side) }

# strip of a device on its inner side (towards the axis) or outer side
proc si {name io} {
    global D
    set left [expr {$D($name,x) < 0}]
    if {($io eq "inner") == $left} { return $D($name,r) }
    return $D($name,l)
}

# vias of the latch and driver with smaller pads: via1 low enough to fit between a gate
# contact and a rail, via2 and via3 for stacks that sit on longer lines
proc via1s {x y} {
    r metal1 [= {$x - 0.16}] [= {$y - 0.13}] [= {$x + 0.16}] [= {$y + 0.13}]
    r metal2 [= {$x - 0.16}] [= {$y - 0.13}] [= {$x + 0.16}] [= {$y + 0.13}]
    sq via1 $x $y 0.26
}
proc via2s {x y} { sq metal2 $x $y 0.37; sq metal3 $x $y 0.36; sq via2 $x $y 0.28 }
proc via3s {x y} { sq metal3 $x $y 0.38; sq metal4 $x $y 0.38; sq via3 $x $y 0.32 }
proc stacks {x y} { via1s $x $y; via2s $x $y }

# metal1 bar between two strips, with a contact on each strip that has no metal1 of its
# own; touch joins such a strip to a wire that ends elsewhere
proc touch {x y} {
    global M
    foreach m $M {
        lassign $m xm b t
        if {abs($xm - $x) < 0.01 && $y > $b && $y < $t} { return }
    }
    sq mcon $x $y 0.17
}
proc link {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    hw metal1 $y [= {$x1 - 0.145}] [= {$x2 + 0.145}] 0.23
    touch $x1 $y
    touch $x2 $y
}

# a device by the foot or the head of its ring, gate contacts on one side
proc reach {model w} { expr {$w / 2.0 + ([string match p* $model] ? 0.655 : 0.63)} }
proc foot {name model w l x y gate shared metal} {
    dev $name $model $w $l $x [= {$y + [reach $model $w]}] $gate $shared $metal
}
proc head {name model w l x y gate shared metal} {
    dev $name $model $w $l $x [= {$y - [reach $model $w]}] $gate $shared $metal
}

# a source strip to its rail from its nearer end, tied to every ring side it crosses
proc up {name io y_rail} {
    global D
    set x [si $name $io]
    touch $x [= {$D($name,t) - 0.1}]
    vw metal1 $x [= {$D($name,t) - 0.215}] $y_rail 0.29
    if {$D($name,rt) < $y_rail - 0.2} { mcon $x $D($name,rt) }
}
proc down {name io y_rail} {
    global D
    set x [si $name $io]
    touch $x [= {$D($name,b) + 0.1}]
    vw metal1 $x $y_rail [= {$D($name,b) + 0.215}] 0.29
    if {$D($name,rb) > $y_rail + 0.2} { mcon $x $D($name,rb) }
}
