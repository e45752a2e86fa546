drc off
cellname create msb_cell
load msb_cell

proc = {e} { uplevel 1 [list expr $e] }

# painting in um, on the 5 nm grid
proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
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
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# one device from the kit's generator, its origin on the centre of its guard ring;
# gate is top, bottom or both, the side of its poly contacts; a shared ring side towards
# the axis gets its contacts from the neighbour only, as two rows of them would collide;
# metal is the strips that keep the generator's metal1 (none, inner, outer or both), the
# others are on local interconnect only
proc dev {name model w l x y gate {shared 0} {metal both}} {
    global D made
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
    getcell $made($key) child 0 0 parent [g $x]um [g $y]um
    identify $name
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
set M {}

# strip of a device by side, l or r
proc sx {name side} { global D; return $D($name,$side) }

# unit sources and dummies, 4 rows of 6 on the ring pitch, units in rows 1-2 and columns 1-4
set px 3.43
set py 6.66
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [= {($col - 2.5) * $px}]
        set y [= {$row * $py}]
        set unit [expr {$row >= 1 && $row <= 2 && $col >= 1 && $col <= 4}]
        set name [expr {$unit ? "unit$row$col" : "dummy$row$col"}]
        dev $name pfet_01v8 5 2 $x $y both
        if {!$unit} {
            # dummy, gate, source and drain on avdd
            foreach dx {-1 1} {
                foreach dy {-1 1} {
                    r metal1 [= {$x + $dx*1.26}] [= {$y + $dy*2.4}] [= {$x + $dx*0.9}] [= {$y + $dy*2.935}]
                }
            }
        }
        # sources on the outer strips to the avdd row line, drains on the inner strips
        set outer [expr {$x < 0 ? -1.145 : 1.145}]
        via1 [= {$x + $outer}] [= {$y + 0.95}]
        via1 [= {$x + $outer}] [= {$y + 1.45}]
        if {$unit} {
            via1 [= {$x - $outer}] [= {$y - 0.95}]
            via1 [= {$x - $outer}] [= {$y - 1.45}]
        }
    }
}
set ring_l [= {-3 * $px}]
set ring_r [= {3 * $px}]
set ring_b [= {-$py / 2.0}]
set ring_t [= {3.5 * $py}]
set edge 10.9

# avdd lines of each row, joined on the outer ring sides
for {set row 0} {$row < 4} {incr row} {
    set y [= {$row * $py}]
    hw metal2 [= {$y + 1.2}] [= {$ring_l - 0.2}] [= {$ring_r + 0.2}] 1.0
    foreach x [list $ring_l $ring_r] {
        via1 $x [= {$y + 0.95}]
        via1 $x [= {$y + 1.45}]
    }
}
foreach x [list $ring_l $ring_r] {
    vw metal1 $x [= {$ring_b - 0.145}] [= {$ring_t + 0.145}] 0.4
    for {set y [= {$ring_b + 0.8}]} {$y < $ring_t} {set y [= {$y + 1.665}]} { mcon $x $y }
}
hw metal1 3.0 [= {-$edge}] $ring_l 0.4
pin AVDD metal1 [= {-$edge + 0.2}] 3.0

# vbp, the gate bar between the two unit rows
r metal1 [= {-1.5*$px - 0.98}] [= {$py + 2.705}] [= {1.5*$px + 0.98}] [= {2*$py - 2.705}]
hw metal2 [= {1.5*$py}] [= {-$edge}] [= {1.5*$px + 0.5}] 0.4
foreach x [list [= {-1.5*$px}] [= {-0.5*$px}] [= {0.5*$px}] [= {1.5*$px}]] { via1 $x [= {1.5*$py}] }
pin VBP metal2 [= {-$edge + 0.2}] [= {1.5*$py}]

# cascode source, lines under the units joined on the axis
foreach row {1 2} {
    set y [= {$row * $py}]
    hw metal2 [= {$y - 1.2}] [= {-1.5*$px + 0.9}] [= {1.5*$px - 0.9}] 1.0
    via2 0 [= {$y - 1.2}]
}

# cascode, turned so that its width runs along the array, in its own ring on avdd
set y_cas [= {$ring_t + 1.0 + 0.89}]
set n [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 0.35 nf 1 guard 1 topc 1 botc 0]
getcell $n 90 child 0 0 parent 0um [g $y_cas]um
identify cascode
r nwell -4.92 [= {$ring_t}] 4.92 [= {$y_cas}]
foreach x {-4.655 4.655} {
    mcon $x [= {$y_cas - 0.89}]
    mcon $x $ring_t
    vw metal1 $x $ring_t [= {$y_cas - 0.89}] 0.29
}
vw metal3 0 [= {$py - 1.45}] [= {$y_cas - 0.32}] 0.4
stack 0 [= {$y_cas - 0.32}]
hw metal1 $y_cas 4.14 $edge 0.23
pin VBC metal1 [= {$edge - 0.2}] $y_cas

# switch pair, mirror images sharing the ring side on the axis, well on the common source
set y_s [= {$y_cas + 1.155 + 1.27 + 3.92 + 0.05}]
dev switchp pfet_01v8_lvt 6 0.35 -0.89 $y_s top
dev switchn pfet_01v8_lvt 6 0.35 0.89 $y_s top
r metal1 [= {[sx switchp r] - 0.115}] $D(switchp,b) [= {[sx switchn l] + 0.115}] $D(switchp,t)
vw metal1 0 [= {$y_cas + 0.3}] [= {$D(switchp,b) + 0.2}] 0.5

# switch well tie on the common source
for {set y [= {$y_s - 2.5}]} {$y <= $y_s + 2.5} {set y [= {$y + 1.0}]} { mcon 0 $y }

# outputs from the outer strips
set y_out [= {$y_s - 2.0}]
foreach side {-1 1} name {switchp switchn} strip {l r} port {OUTP OUTN} {
    set x [sx $name $strip]
    vw metal2 $x [= {$D($name,b) + 0.2}] [= {$D($name,t) - 0.2}] 0.32
    foreach dy {-2.6 -1.3 0 1.3 2.4} { via1 $x [= {$y_s + $dy}] }
    via2 $x $y_out
    hw metal3 $y_out $x [= {$side * $edge}] 0.5
    pin $port metal3 [= {$side * ($edge - 0.25)}] $y_out
}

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

# levels: tracks under the driver, vss between the driver and the latch's nfets, a channel
# of one track between the latch's nfets and pfets, dvdd on top
set y_gp [= {$y_s + 4.2}]
set y_voff [= {$y_gp + 0.6}]
set y_vlow [= {$y_voff + 0.6}]
set y_vss [= {$y_vlow + 0.6 + 3.26}]
set y_gate [= {$y_vss - 0.51}]
set y_nt [= {$y_vss + 2.56}]
set y_mid [= {$y_nt + 0.3}]
set y_pb [= {$y_nt + 0.6}]
set y_pj [= {$y_pb + 0.95}]
set y_dvdd [= {$y_pb + 4.81}]
set top [= {$y_dvdd + 0.3}]

# columns on the pitch where neighbouring rings coincide, the q half on the left and the
# qb half on the right, from the axis: keeper, pass gates, data inverter, pulse inverter;
# the keepers meet on the axis, so that q and qb cross each other only there. Under
# them the driver in the order of its shared strips; the voff pull-up beside the pulse
# inverter, whose gate it shares. Strips on q, qb, gp and gn are local interconnect
# only, which halves their capacitance for a few ohms; the others keep their metal1
set pitch 1.58
foreach s {-1 1} inv {data datab} pass {passq passqb} keep {keepq keepqb} tag {p n} \
        wp {3.5 3} wn {1.3 1} {
    set x1 [= {$s * 0.5 * $pitch}]
    set x2 [= {$s * 1.5 * $pitch}]
    set x3 [= {$s * 2.5 * $pitch}]
    set x4 [= {$s * 3.5 * $pitch}]
    set x4n [= {$s * (3.0 * $pitch + 0.965)}]
    set xp [= {$s * 9.1}]
    set first [expr {$s > 0}]
    foot ${keep}p pfet_01v8 0.42 0.15 $x1 $y_pb bottom $first none
    foot ${pass}p pfet_01v8 3 0.15 $x2 $y_pb top 1 outer
    foot ${inv}p pfet_01v8 $wp 0.15 $x3 $y_pb bottom 1 both
    foot pulsep$tag pfet_01v8 1 0.15 $x4 $y_pb bottom 1 both
    head ${keep}n nfet_01v8 0.42 0.15 $x1 $y_nt top $first none
    foot ${pass}n nfet_01v8 0.6 0.15 $x2 $y_vss bottom 1 outer
    foot ${inv}n nfet_01v8 $wn 0.15 $x3 $y_vss top 1 both
    head pulsen$tag nfet_01v8 0.42 0.5 $x4n $y_nt top 1 both
    head pullupp$tag pfet_01v8 0.42 0.5 $xp $y_nt top 0 none
    head pullupn$tag nfet_01v8_lvt 2 0.15 $x1 $y_vss top $first inner
    head pulldown$tag nfet_01v8_lvt 1.5 0.15 $x2 $y_vss top 1 outer
    head assistb$tag nfet_01v8_lvt 2 0.15 $x3 $y_vss top 1 both
    head assista$tag nfet_01v8_lvt 2 0.15 $x4 $y_vss top 1 inner

    # sources to the rails, drains joined at the foot of the pfets and the head of the nfets
    up ${keep}p inner $y_dvdd
    up ${inv}p outer $y_dvdd
    up pulsep$tag inner $y_dvdd
    down ${keep}n inner $y_vss
    down ${inv}n outer $y_vss
    down pulsen$tag inner $y_vss
    link [si ${keep}p outer] [si ${pass}p inner] $y_pj
    link [si ${pass}p outer] [si ${inv}p inner] $y_pj
    # the keeper's strip is high and the pass gate's low, so the jumper steps
    set xk [si ${keep}n outer]
    set xq [si ${pass}n inner]
    set xs [= {$s * 1.85}]
    set y_k [= {$y_vss + 1.6}]
    set y_q [= {$y_vss + 1.05}]
    hw metal1 $y_k [= {$xk - $s * 0.145}] $xs 0.23
    vw metal1 $xs $y_k $y_q 0.32
    hw metal1 $y_q $xs [= {$xq + $s * 0.145}] 0.23
    touch $xk $y_k
    touch $xq $y_q
    link [si ${pass}n outer] [si ${inv}n inner] [= {$y_vss + 1.1}]
    vw metal1 [= {$s * 2.0 * $pitch}] [= {$y_vss + 1.1}] $y_pj 0.23

    # gates across the channel
    vw metal1 $x1 $D(${keep}n,gy) $D(${keep}p,gy) 0.29
    vw metal1 $x3 $D(${inv}n,gy) $D(${inv}p,gy) 0.29
    vw metal1 $x4 $y_mid $D(pulsep$tag,gy) 0.29
    vw metal1 $x4n $D(pulsen$tag,gy) $y_mid 0.29
    hw metal1 $y_mid $x4 $x4n 0.29

    # the keeper's gate line goes on down to the nmos pull-up of the gate line under it,
    # as the output line beside it steps outward there; on the left on metal3 down to the
    # ckb line, so that the two keepers' lines face each other on different metals there,
    # and both cross the ckb line on metal2
    if {$s < 0} {
        set y_k2 [= {$y_vss + 1.0}]
        vw metal3 $x1 $y_k2 $D(${keep}n,gy) 0.3
        via2s $x1 $y_k2
        vw metal2 $x1 $y_gate $y_k2 0.3
        via1s $x1 $y_gate
    } else {
        via1s $x1 $D(${keep}n,gy)
        vw metal2 $x1 $y_gate $D(${keep}n,gy) 0.3
        via1s $x1 $y_gate
    }

    # pass gates to ck and ckb on metal4, which no other wire of the latch uses; ckb's
    # stacks stand off the output lines beside the pass gates
    foreach y [list $D(${pass}p,gy) $D(${pass}n,gy)] n {p n} {
        set xv $x2
        if {$n eq "n"} {
            set xv [= {$s * 2.0}]
            hw metal1 $y $x2 $xv 0.23
        }
        via1s $xv $y
        via2 $xv $y
        via3s $xv $y
    }

    # the output line of this half, from the pfets' jumper down to the driver's gates,
    # stepping outward below the nfets' jumper, off the other keeper's gate line
    set y_z [= {$y_vss + 1.3}]
    set x_low [= {$s * 2.9}]
    via1s $xs $y_pj
    via1s $xs $y_z
    vw metal2 $xs $y_z $y_pj 0.3
    hw metal2 $y_z $xs $x_low 0.3
    vw metal2 $x_low $y_gate $y_z 0.3
    hw metal2 $y_gate $x2 $x3 0.26
    via1s $x2 $y_gate
    via1s $x3 $y_gate

    # along the gate contacts of its own row, q at the pfets' on metal2 and qb at the
    # nfets' on metal3, to the pulse inverter and across to the other keeper, whose gate
    # line goes on down to the other half's nmos pull-up of the gate line
    if {$s < 0} {
        set y_line $D(${keep}p,gy)
        set x_end $x4
        hw metal2 $y_line $x_end [= {-$x1}] 0.3
        via1s $x_end $y_line
        via1s [= {-$x1}] $y_line
    } else {
        set y_line $D(${keep}n,gy)
        set x_end $x4n
        hw metal3 $y_line $x_end [= {-$x1}] 0.3
        via2s $xs $y_line
        stacks $x_end $y_line
        stacks [= {-$x1}] $y_line
    }

    # pulse to the assist device under the pulse inverter
    set xb [= {$s * 6.2}]
    set y_bn [= {$y_vss + 1.56}]
    foreach {strip y} [list [si pulsep$tag outer] $y_pj [si pulsen$tag outer] $y_bn] {
        hw metal1 $y [= {$strip - $s * 0.145}] $xb 0.23
        touch $strip $y
        via1s $xb $y
    }
    vw metal2 $xb $y_gate $y_pj 0.3
    via1s $xb $y_gate
    hw metal1 $y_gate $xb $x4 0.23

    # voff pull-up: gate from the pulse inverter's, drain down to the driver's gate line,
    # source and well down to voff
    set name pullupp$tag
    hw metal1 $D($name,gy) $x4n $xp 0.23
    set xg2 [si $name inner]
    set xv [si $name outer]
    set y_s2 [= {$D($name,b) + 0.2}]
    touch $xg2 $y_s2
    via1s $xg2 $y_s2
    vw metal2 $xg2 [= {$y_vss - 2.5}] $y_s2 0.3
    touch $xv $y_s2
    vw metal1 $xv $D($name,rb) [= {$y_s2 + 0.115}] 0.29
    mcon $xv $D($name,rb)
    set y_v2 [= {$D($name,rb) - 0.3}]
    vw metal1 $xv $y_v2 $D($name,rb) 0.29
    via1s $xv $y_v2
    set y_v3 [= {$y_vlow + 0.45}]
    vw metal2 $xv $y_v3 $y_v2 0.3
    via1s $xv $y_v3
    vw metal1 $xv $y_voff $y_v3 0.23
    via1s $xv $y_voff

    # driver strips: gate line, vlow, assist node, gate line again; the two gate line
    # pieces joined on metal2 under the driver's gates
    set y_b [= {$y_vss - 2.1}]
    set y_l [= {$y_vss - 2.5}]
    link [si pullupn$tag outer] [si pulldown$tag inner] $y_b
    link [si pulldown$tag outer] [si assistb$tag inner] $y_b
    link [si assistb$tag outer] [si assista$tag inner] [= {$y_vss - 1.5}]
    set xa [si assista$tag outer]
    set xo [= {$s * 6.65}]
    hw metal1 $y_l [= {$xa - $s * 0.145}] $xo 0.23
    touch $xa $y_l
    via1s $xo $y_l
    set xg [= {$s * $pitch}]
    hw metal2 $y_l $xg $xg2 0.3
    via1s $xg $y_l
    vw metal1 $xg $y_gp $y_b 0.23
    via1s $xg $y_gp
    set xl [= {$s * 2.0 * $pitch}]
    vw metal1 $xl $y_vlow $y_b 0.23
    via1s $xl $y_vlow

    # switch gate, the track and its drop mirror those of the other side
    set xw [= {$s * 0.89}]
    hw metal2 $y_gp $xg $xw 0.3
    vw metal2 $xw $D(switch$tag,gy) $y_gp 0.32
    via1 $xw $D(switch$tag,gy)
}

# voff to the nmos pull-ups' shared strips on the axis
link [si pullupnp inner] [si pullupnn inner] [= {$y_vss - 2.1}]
vw metal1 0 $y_voff [= {$y_vss - 2.1}] 0.23
via1s 0 $y_voff
foreach y [list $y_voff $y_vlow] port {VOFF VLOW} {
    hw metal2 $y [= {-$edge}] $edge
    pin $port metal2 [= {-$edge + 0.2}] $y
}

# data_b across the channel to the data inverter on metal4, off the metals of the output
# lines; d from the top edge to the data_b inverter's gate contact at the foot of the
# pfets
set xdb [= {2.0 * $pitch}]
foreach x [list $xdb [= {-2.5 * $pitch}]] {
    via1s $x $y_mid
    via2 $x $y_mid
    via3s $x $y_mid
}
hw metal4 $y_mid [= {-2.5 * $pitch}] $xdb 0.3
set xd [= {3.0 * $pitch}]
vw metal2 $xd $D(databp,gy) $top 0.3
hw metal2 $D(databp,gy) [= {2.5 * $pitch}] $xd 0.3
via1s [= {2.5 * $pitch}] $D(databp,gy)
pin D metal2 $xd [= {$top - 0.05}]

# rails, the pfets' well, clock lines across the cell
hw metal1 $y_vss [= {-$edge}] $edge 0.36
hw metal1 $y_dvdd [= {-$edge}] $edge 0.6
foreach c {0.5 1.5 2.5 3.5} {
    foreach s {-1 1} { mcon [= {$s * $c * $pitch}] $y_vss }
}
mcon [= {-2.5 * $pitch}] $y_dvdd
pin VSS metal1 [= {-$edge + 0.2}] $y_vss
pin DVDD metal1 [= {-$edge + 0.2}] $y_dvdd
r nwell [= {-3.5 * $pitch - 1.055}] [= {$y_pb - 0.265}] [= {3.5 * $pitch + 1.055}] $top
set y_ck $D(passqp,gy)
set y_ckb $D(passqn,gy)
hw metal4 $y_ck [= {-$edge}] $edge 0.3
hw metal4 $y_ckb [= {-$edge}] $edge 0.3
pin CK metal4 [= {-$edge + 0.2}] $y_ck
pin CKB metal4 [= {-$edge + 0.2}] $y_ckb

file mkdir build/layout
gds write build/layout/msb_cell.gds
quit -noprompt
