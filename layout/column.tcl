# the top of a cell, one column wide: cascode, switch pair, driver and latch, with the
# full-width tracks that cross it. Sourced with X0 and PFX set, cas_w the cascode's width
# (8 for an msb cell, 1 for an lsb cell) and group_below true where the unit group lies
# under the column. Every line that crosses the column is a track from edge to edge at its
# own height, so that columns placed side by side join like to like.

# cascode, turned so that its width runs along the array, in its own ring on avdd
set y_cas [= {$ring_t + 1.0 + 0.89}]
set n [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $cas_w l 0.35 nf 1 guard 1 topc 1 botc 0]
getcell $n 90 child 0 0 parent [g $X0]um [g $y_cas]um
identify ${PFX}cascode
# ring and gate contact of the turned device, from the generator's geometry
set cas_ring [= {$cas_w / 2.0 + 0.655}]
set cas_gate [= {$cas_w / 2.0 + 0.14}]
foreach x [list [= {-$cas_ring}] $cas_ring] {
    mcon $x [= {$y_cas - 0.89}]
    if {$group_below} {
        mcon $x $ring_t
        vw metal1 $x $ring_t [= {$y_cas - 0.89}] 0.29
    } else {
        via1 $x $y_avdd_top
        vw metal1 $x $y_avdd_top [= {$y_cas - 0.89}] 0.29
    }
}
if {$group_below} { r nwell [= {-$cas_ring - 0.265}] $ring_t [= {$cas_ring + 0.265}] $y_cas }
stack 0 [= {$y_cas - 0.32}]

# vbc, a track above the cascode, down to its gate contact beside the ring
set y_vbc [= {$y_cas + 0.55}]
set x_vbc [= {$cas_ring + 0.8}]
hw metal1 $y_cas [= {$cas_gate - 0.1}] [= {$x_vbc + 0.16}] 0.23
via1 $x_vbc $y_cas
vw metal2 $x_vbc $y_cas $y_vbc 0.32
hw metal2 $y_vbc [= {-$edge}] $edge 0.3

# switch pair, mirror images sharing the ring side on the axis, well on the common source
set y_s [= {$y_cas + 1.155 + 1.27 + 3.92 + 0.05}]
dev switchp pfet_01v8_lvt 6 0.35 -0.89 $y_s top
dev switchn pfet_01v8_lvt 6 0.35 0.89 $y_s top
r metal1 [= {[sx switchp r] - 0.115}] $D(switchp,b) [= {[sx switchn l] + 0.115}] $D(switchp,t)
vw metal1 0 [= {$y_cas + 0.3}] [= {$D(switchp,b) + 0.2}] 0.5

# switch well tie on the common source
for {set y [= {$y_s - 2.5}]} {$y <= $y_s + 2.5} {set y [= {$y + 1.0}]} { mcon 0 $y }

# outputs: each drain strip on metal2 reaches its own track 1 um from the pair's centre, outp
# below and outn above, so that the two paths are equal and each track crosses both strips
set y_outp [= {$y_s - 1.0}]
set y_outn [= {$y_s + 1.0}]
foreach name {switchp switchn} strip {l r} y_out [list $y_outp $y_outn] {
    set x [sx $name $strip]
    vw metal2 $x [= {$D($name,b) + 0.2}] [= {$D($name,t) - 0.2}] 0.32
    foreach dy {-2.6 -1.3 0 1.3 2.4} { via1 $x [= {$y_s + $dy}] }
    via2 $x $y_out
    hw metal3 $y_out [= {-$edge}] $edge 0.6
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
}

# data_b across the channel to the data inverter on metal4, off the metals of the output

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

# rails, the pfets' well, clock lines across the column
hw metal1 $y_vss [= {-$edge}] $edge 0.36
hw metal1 $y_dvdd [= {-$edge}] $edge 0.6
foreach c {0.5 1.5 2.5 3.5} {
    foreach s {-1 1} { mcon [= {$s * $c * $pitch}] $y_vss }
}
mcon [= {-2.5 * $pitch}] $y_dvdd
r nwell [= {-3.5 * $pitch - 1.055}] [= {$y_pb - 0.265}] [= {3.5 * $pitch + 1.055}] $top

# the voff pull-ups' wells out to the edges, where a neighbour's join them
foreach s {-1 1} tag {p n} {
    r nwell [= {$s * 9.1}] [= {$D(pullupp$tag,rb) - 0.265}] [= {$s * $edge}] [= {$D(pullupp$tag,rt) + 0.265}]
}
set y_ck $D(passqp,gy)
set y_ckb $D(passqn,gy)
hw metal4 $y_ck [= {-$edge}] $edge 0.3
hw metal4 $y_ckb [= {-$edge}] $edge 0.3
