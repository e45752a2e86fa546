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
# gate is top, bottom or both, the side of its poly contacts
proc dev {name model w l x y gate} {
    global D made
    switch $gate {
        top {set opts {topc 1 botc 0}}
        bottom {set opts {topc 0 botc 1}}
        both {set opts {topc 1 botc 1}}
    }
    set key "$model $w $l $gate"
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
}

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
proc jumper {a b y} { hw metal1 $y [si $a inner] [si $b outer] 0.23 }
proc link {xm xs y} { via1 $xs $y; via2 $xm $y; hw metal2 $y $xs $xm 0.32 }

# levels under the driver, gate tracks and vss above it
set y_gp [= {$y_s + 4.2}]
set y_voff [= {$y_gp + 0.6}]
set y_vlow [= {$y_voff + 0.6}]
set y_cb [= {$y_vlow + 0.6}]
set y_pulse [= {$y_cb + 3.9}]
set y_q2 [= {$y_pulse + 0.6}]
set y_qb2 [= {$y_q2 + 0.6}]
set y_vss [= {$y_qb2 + 0.9}]
foreach y [list $y_voff $y_vlow] port {VOFF VLOW} {
    hw metal2 $y [= {-$edge}] $edge
    pin $port metal2 [= {-$edge + 0.2}] $y
}

# driver nfets, rings on vss; outer to inner pull-up, pull-down, assist stack
foreach side {-1 1} tag {p n} q {Q QB} {
    set y_q [expr {$q eq "Q" ? $y_q2 : $y_qb2}]
    set y_qb [expr {$q eq "Q" ? $y_qb2 : $y_q2}]
    foreach {base w pos y_gate} [list pullupn 2 3.5 $y_qb pulldown 1.5 2.5 $y_q assistb 2 1.5 $y_q assista 2 0.5 $y_pulse] {
        set x [= {$side * $pos * 2.5}]
        set name $base$tag
        dev $name nfet_01v8_lvt $w 0.15 $x [= {$y_cb + $w/2.0 + 0.63}] top
        foreach dx {-0.79 0.79} {
            mcon [= {$x + $dx}] $D($name,rt)
            vw metal1 [= {$x + $dx}] $D($name,rt) $y_vss 0.29
        }
        vw metal1 $x $D($name,gy) [= {$y_gate + 0.1}] 0.29
        via1 $x $y_gate
    }
    set y_j [= {$y_cb + 0.475 + 0.4}]
    jumper pullupn$tag pulldown$tag $y_j
    jumper pulldown$tag assistb$tag $y_j
    jumper assistb$tag assista$tag $y_j
    foreach {name io y} [list pullupn$tag outer $y_voff pulldown$tag outer $y_gp assistb$tag outer $y_vlow assista$tag inner $y_gp] {
        vw metal1 [si $name $io] $y [= {$D($name,b) + 0.1}] 0.23
        via1 [si $name $io] $y
    }

    # voff pull-up in its own well on voff
    set x [= {$side * 4.8}]
    set name pullupp$tag
    dev $name pfet_01v8 0.42 0.5 $x [= {$y_gp - 1.8}] bottom
    vw metal1 [si $name outer] [= {$D($name,t) - 0.1}] $y_voff 0.23
    vw metal1 [si $name inner] [= {$D($name,t) - 0.1}] $y_gp 0.23
    via1 [si $name outer] $y_voff
    via1 [si $name inner] $y_gp
    set xr [= {$x + $side * 0.965}]
    mcon $xr $D($name,rt)
    hw metal1 $D($name,rt) $xr [si $name outer] 0.29
    stack $x $D($name,gy)
    vw metal3 $x $D($name,gy) $y_q 0.3
    via2 $x $y_q

    # switch gate, the track and its drop mirror those of the other side
    set xs [= {$side * 0.89}]
    hw metal2 $y_gp [= {[si pulldown$tag outer] - $side * 0.16}] [= {$xs + $side * 0.16}] 0.3
    vw metal2 $xs $D(switch$tag,gy) $y_gp 0.32
    via1 $xs $D(switch$tag,gy)
}
hw metal2 $y_q2 -6.46 8.91
hw metal2 $y_qb2 -8.91 6.46

# latch and pulse inverters: pfets under dvdd, nfets over vss, channel of gate tracks between
set y_ckb [= {$y_vss + 3.0}]
set y_d [= {$y_ckb + 0.6}]
set y_datab [= {$y_d + 0.6}]
set y_qb [= {$y_datab + 0.6}]
set y_q [= {$y_qb + 0.6}]
set y_ck [= {$y_q + 0.6}]
set y_dvdd [= {$y_vss + 10.4}]
hw metal1 $y_vss [= {-$edge}] $edge 0.6
hw metal1 $y_dvdd [= {-$edge}] $edge 0.6
pin VSS metal1 [= {-$edge + 0.2}] $y_vss
pin DVDD metal1 [= {-$edge + 0.2}] $y_dvdd
r nwell -10.3 [= {$y_dvdd - 5.1}] 10.3 [= {$y_dvdd + 0.3}]

# columns outer to inner: pulse inverter, keeper, pass gates, data inverter
foreach side {-1 1} {
    if {$side < 0} {
        set cols {pulsep keepq passq data}
        set inputs [list $y_q $y_qb {} $y_datab]
        set wp {1 0.42 3 3.5}
        set wn {0.42 0.42 0.6 1.3}
    } else {
        set cols {pulsen keepqb passqb datab}
        set inputs [list $y_qb $y_q {} $y_d]
        set wp {1 0.42 3 3}
        set wn {0.42 0.42 0.6 1}
    }
    foreach col $cols pos {3.5 2.5 1.5 0.5} w_p $wp w_n $wn y_in $inputs {
        set x [= {$side * $pos * 2.6}]
        set l_n [expr {$pos == 3.5 ? 0.5 : 0.15}]
        dev ${col}p pfet_01v8 $w_p 0.15 $x [= {$y_dvdd - $w_p/2.0 - 0.655}] bottom
        dev ${col}n nfet_01v8 $w_n $l_n $x [= {$y_vss + $w_n/2.0 + 0.63}] top
        foreach dev_name [list ${col}p ${col}n] y_rail [list $y_dvdd $y_vss] {
            foreach dx [list [= {-$D($dev_name,rw)}] $D($dev_name,rw)] { mcon [= {$x + $dx}] $y_rail }
        }
        if {$y_in eq ""} {
            vw metal1 $x $D(${col}n,gy) [= {$y_ckb + 0.1}] 0.29
            vw metal1 $x [= {$y_ck - 0.1}] $D(${col}p,gy) 0.29
            via1 $x $y_ckb
            via1 $x $y_ck
        } else {
            vw metal1 $x $D(${col}n,gy) $D(${col}p,gy) 0.29
            via1 $x $y_in
        }
    }
}

# sources to the rails, drains joined by metal3, pass gates joined to their neighbours
foreach side {-1 1} tag {q qb} q {Q QB} {
    set y_out [expr {$q eq "Q" ? $y_q : $y_qb}]
    set y_out2 [expr {$q eq "Q" ? $y_q2 : $y_qb2}]
    set pulse [expr {$side < 0 ? "pulsep" : "pulsen"}]
    set data [expr {$side < 0 ? "data" : "datab"}]
    foreach col [list $pulse keep$tag $data] drain {outer inner outer} {
        set source [expr {$drain eq "outer" ? "inner" : "outer"}]
        vw metal1 [si ${col}p $source] [= {$D(${col}p,t) - 0.1}] $y_dvdd 0.23
        vw metal1 [si ${col}n $source] $y_vss [= {$D(${col}n,b) + 0.1}] 0.23
        set xm [si ${col}p $drain]
        set y_top [= {$D(${col}p,t) - 0.16}]
        set y_bottom [= {$D(${col}n,b) + 0.16}]
        link $xm [si ${col}p $drain] $y_top
        link $xm [si ${col}n $drain] $y_bottom
        if {$col eq $pulse} {
            set y_bottom $y_pulse
            via2 $xm $y_pulse
            hw metal2 $y_pulse $xm [= {$side * 1.41}]
        } elseif {$col eq "keep$tag"} {
            set y_bottom $y_out2
            via2 $xm $y_out
            via2 $xm $y_out2
        } elseif {$col eq "datab"} {
            via2 $xm $y_datab
        }
        vw metal3 $xm $y_bottom $y_top 0.3
    }
    set y_t [= {$y_dvdd - 0.475}]
    set y_b [= {$y_vss + 0.475}]
    jumper keep${tag}p pass${tag}p [= {$y_t - 0.21}]
    jumper pass${tag}p ${data}p [= {$y_t - 1.5}]
    jumper keep${tag}n pass${tag}n [= {$y_b + 0.21}]
    jumper pass${tag}n ${data}n [= {$y_b + 0.21}]
}

# gate tracks of the latch
hw metal2 $y_ck [= {-$edge}] 4.06
hw metal2 $y_ckb [= {-$edge}] 4.06
hw metal2 $y_d 1.14 $edge
hw metal2 $y_datab -1.46 1.705
hw metal2 $y_qb -6.66 9.26
hw metal2 $y_q -9.26 6.66
pin CK metal2 [= {-$edge + 0.2}] $y_ck
pin CKB metal2 [= {-$edge + 0.2}] $y_ckb
pin D metal2 [= {$edge - 0.2}] $y_d

file mkdir build/layout
gds write build/layout/msb_cell.gds
quit -noprompt
