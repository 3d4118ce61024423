# ott_core layout, drawn from the kit's device generators

set devices {}

# Painting
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect $upper [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Metal1 up to Metal4 at one point
proc stack {x y} {
    via via1 metal1 metal2 $x $y
    via via2 metal2 metal3 $x $y
    via via3 metal3 metal4 $x $y
}

# Wires: Metal3 runs along x, Metal4 along y, Metal2 from a device pin to a Metal3 track
proc h3 {y x1 x2} {rect metal3 $x1 [expr {$y-0.19}] $x2 [expr {$y+0.19}]}

proc v4 {x y1 y2 args} {
    rect metal4 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    foreach y $args {via via3 metal3 metal4 $x $y}
}

proc drop {x y0 y} {
    rect metal2 [expr {$x-0.1}] $y0 [expr {$x+0.1}] $y
    via via2 metal2 metal3 $x $y
}

proc gate {x y0 y} {drop $x $y0 $y}

# Device cells, one per size, placed by the centre of their channel
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}
    set name [magic::gencell_makecell sg13g2::$type {*}$args]
    load $name
    select top cell
    select clear
    switch $type {
        sg13_lv_nmos {select area nmos}
        sg13_lv_pmos {select area pmos}
        default {select area}
    }
    lassign [select bbox] x1 y1 x2 y2
    load $::current
    set entry [list $name [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    dict set devices $key $entry
    return $entry
}

proc place {inst entry x y} {
    lassign $entry name cx cy
    box [expr {$x-$cx}] [expr {$y-$cy}] [expr {$x-$cx}] [expr {$y-$cy}]
    getcell $name child 0 0
    identify $inst
}

# A transistor: its source and drain contacts end in Metal2 at x -+ (l/2 + 0.19), the gate contact
# sits above the channel. Short or narrow gates get their contact drawn here, higher than the kit's,
# which comes within 0.16 um of the drain and source Metal1.
# A device of L = 0.5 um also needs it (own_gate), because the kit's gate contact comes within 0.15 um of its
# drain and source Metal2.
proc mos {inst type w l x y {nf 1} {own_gate 0}} {
    if {$nf == 1 && ($own_gate || $l < 0.5 || $w < 0.5)} {
        place $inst [device $type w $w l $l nf 1 topc 0 botc 0] $x $y
        set top [expr {$y+$w*0.5}]
        rect poly [expr {$x-$l*0.5}] [expr {$top-0.01}] [expr {$x+$l*0.5}] [expr {$top+0.32}]
        rect poly [expr {$x-0.16}] [expr {$top+0.3}] [expr {$x+0.16}] [expr {$top+0.64}]
        rect polycont [expr {$x-0.08}] [expr {$top+0.39}] [expr {$x+0.08}] [expr {$top+0.55}]
        via via1 metal1 metal2 $x [expr {$top+0.47}]
    } else {
        place $inst [device $type w $w l $l nf $nf topc 1 botc 0] $x $y
    }
    if {$w < 0.5} {
        foreach side {-1 1} {
            set xp [expr {$x+$side*($l*0.5+0.19)}]
            rect metal1 [expr {$xp-0.15}] [expr {$y-$w*0.5-0.2}] [expr {$xp+0.15}] $y
        }
    }
}

# A dummy transistor: gate, drain and source shorted to its rail under Metal1 and Metal2
proc dummy {inst type w l x y} {
    mos $inst $type $w $l $x $y
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x-$l*0.5-0.3}] [expr {$y-$w*0.5}] [expr {$x+$l*0.5+0.3}] [expr {$y+$w*0.5+0.3}]
    }
}

proc resistor {inst l x y} {
    place $inst [device rppd w 0.5 l $l nx 1 bar 0 guard 0] $x $y
}

# A MIM capacitor: the top plate leaves on TopMetal1 to Metal4 at x + w/2 + 1.9, the bottom plate
# is Metal5 and is reached by the caller
proc cap {inst w x y} {
    place $inst [device cap_cmim w $w l $w] $x $y
    set xt [expr {$x+$w*0.5+1.9}]
    rect metal6 $x [expr {$y-0.9}] [expr {$xt+0.9}] [expr {$y+0.9}]
    rect metal5 [expr {$xt-0.5}] [expr {$y-0.5}] [expr {$xt+0.5}] [expr {$y+0.5}]
    rect via5 [expr {$xt-0.31}] [expr {$y-0.31}] [expr {$xt+0.31}] [expr {$y+0.31}]
    via via4 metal4 metal5 $xt $y
}

# Substrate ties along x: an n-tap row inside the well, a p-tap row on the substrate
proc tap {kind x1 y x2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $diff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect ${diff}cont [expr {$x1+0.2}] [expr {$y-0.1}] [expr {$x2-0.2}] [expr {$y+0.1}]
    rect metal1 $x1 [expr {$y-0.18}] $x2 [expr {$y+0.18}]
}
# ott_reference: M3, M4 and M5 in two common-centroid rows between end dummies, M1 and M8 right under
# the mirror, C4 below, a guard ring round it all
proc reference {} {
    cellname create ott_reference
    load ott_reference
    set ::current ott_reference

    # Mirror rows: left contact to the unit's drain, right contact to vcore
    set drains {3 pbias 4 r1top 5 drain1}
    set tracks {pbias -1.6 r1top -2.2 drain1 -2.8}
    foreach y {0.0 -4.0} plan {{D 4 3 5 5 3 4 4 3 5 5 3 4 D} {D 5 3 4 4 3 5 5 3 4 4 3 5 D}} {
        set i 0
        foreach unit $plan {
            set x [expr {2.8+5.6*$i}]
            if {$unit eq "D"} {
                dummy MD[expr {$y < 0 ? "B" : "T"}]$i sg13_lv_pmos 0.5 4 $x $y
            } else {
                mos M${unit}_[expr {$y < 0 ? "b" : "a"}]$i sg13_lv_pmos 0.5 4 $x $y
                via via2 metal2 metal3 $x [expr {$y+0.47}]
                set net [dict get $drains $unit]
                drop [expr {$x-2.19}] $y [expr {$y+[dict get $tracks $net]}]
            }
            drop [expr {$x+2.19}] $y [expr {$y-1.0}]
            incr i
        }
        h3 [expr {$y+0.47}] -1.4 73.0
        h3 [expr {$y-1.0}] -0.6 78.0
        h3 [expr {$y-1.6}] -1.4 73.0
        h3 [expr {$y-2.2}] -2.2 73.0
        h3 [expr {$y-2.8}] -3.0 73.0
    }

    # M7 pull-up to the right of the trim array, which sits above the mirror
    mos M7 sg13_lv_pmos 0.15 20 68.5 4.5
    via via2 metal2 metal3 68.5 5.045
    v4 68.5 -2.2 5.045 5.045 -2.2
    drop 58.31 4.5 3.0
    v4 58.31 -8.6 3.0 3.0 -8.6
    rect metal2 78.59 1.8 78.79 4.5
    via via1 metal1 metal2 78.69 1.8

    # Threshold device and its copy under the mirror, the folding device and the start-up kick beside them
    mos M8 sg13_lv_nmos 2 1 35.0 -11.0
    mos M1 sg13_lv_nmos 2 1 39.2 -11.0
    mos M2 sg13_lv_nmos 0.5 10 50.0 -11.0
    mos M6 sg13_lv_nmos 0.15 6 62.0 -11.0
    gate 35.0 -9.78 -7.4
    gate 39.2 -9.78 -7.4
    gate 50.0 -10.53 -8.0
    gate 62.0 -10.455 -8.6
    h3 -7.4 -2.2 39.4
    h3 -8.0 -3.0 50.2
    h3 -8.6 -3.8 62.2
    drop 34.31 -11.0 -14.2
    drop 35.69 -11.0 -12.4
    drop 38.51 -11.0 -13.0
    drop 39.89 -11.0 -12.4
    drop 44.81 -11.0 -13.6
    drop 55.19 -11.0 -12.4
    drop 58.81 -11.0 -13.6
    drop 65.19 -11.0 -12.4
    h3 -12.4 -6.9 65.4
    h3 -13.0 -3.0 39.0
    h3 -13.6 -1.4 59.0
    h3 -14.2 -3.8 34.5

    # C4 below, its bottom plate to vssa
    cap C4 32 20.0 -33.0
    v4 37.9 -33.0 -13.0 -13.0
    rect metal5 2.2 -33.5 3.6 -32.5
    via via4 metal4 metal5 2.8 -33.0
    v4 2.8 -33.0 -12.4 -12.4

    # Risers on the left: vcore, pbias, r1top, drain1, start
    v4 -0.4 -5.0 1.8 -1.0 -5.0
    stack -0.4 1.8
    v4 -1.2 -13.6 0.47 0.47 -1.6 -3.53 -5.6 -13.6
    v4 -2.0 -7.4 -2.2 -2.2 -6.2 -7.4
    v4 -2.8 -13.0 -2.8 -2.8 -6.8 -8.0 -13.0
    v4 -3.6 -14.2 -8.6 -8.6 -14.2

    # Well and n-tap, shared with the trim array above. The guard ring on vssa takes in the trim array too.
    rect nwell -1.4 5.5 79.0 -4.75
    tap n 57.6 1.8 78.6
    rect metal1 -0.8 1.62 57.6 1.98
    tap p -6.4 -15.4 79.9
    foreach {x1 y1 x2 y2} {-7.0 51.0 80.5 51.6 -7.0 -51.6 80.5 -51.0 -7.0 -51.6 -6.4 51.6 79.9 -51.6 80.5 51.6} {
        rect psubdiff $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    rect psubdiffcont -6.0 51.2 79.5 51.4
    rect psubdiffcont -6.0 -51.4 79.5 -51.2
    rect psubdiffcont -6.8 -50.6 -6.6 50.6
    rect psubdiffcont 80.1 -50.6 80.3 50.6
    via via1 metal1 metal2 -6.7 -12.4
    via via2 metal2 metal3 -6.7 -12.4
}
# ott_resistor_trim: R1 as 31 units of 20 um in one common-centroid row between two dummies,
# the switches at its right end
proc resistor_trim {} {
    cellname create ott_resistor_trim
    load ott_resistor_trim
    set ::current ott_resistor_trim

    # Units from the left: dummy, 12 of R0, R4_1, R4_0, R2_0, R1_0, R2_1, R4_3, R4_2, 12 of R0, dummy
    set names {RD0}
    for {set j 0} {$j < 12} {incr j} {lappend names R0_$j}
    lappend names R4_1 R4_0 R2_0 R1_0 R2_1 R4_3 R4_2
    for {set j 23} {$j >= 12} {incr j -1} {lappend names R0_$j}
    lappend names RD1
    set i 0
    foreach name $names {
        resistor $name 20 [expr {1.0+2.0*$i}] 0.0
        incr i
    }

    # Serpentine links between neighbours, at the top and bottom contacts
    foreach {i side} {1 1 3 1 5 1 7 1 9 1 11 1 2 -1 4 -1 6 -1 8 -1 10 -1
                      20 1 22 1 24 1 26 1 28 1 30 1 21 -1 23 -1 25 -1 27 -1 29 -1
                      13 1 18 1 16 -1} {
        set y [expr {$side*10.24}]
        rect metal2 [expr {1.0+2.0*$i}] [expr {$y-0.18}] [expr {3.0+2.0*$i}] [expr {$y+0.18}]
    }

    # Long links under the row: seg2, seg4, rb2, ra12, seg1, vssa
    foreach {x y} {31 -11.0 37 -11.0 29 -11.6 41 -11.6 27 -12.2 39 -12.2 25 -12.8 63 -12.8 35 -13.4 1 -14.0 65 -14.0} {
        drop $x -10.24 $y
    }
    h3 -11.0 30.8 72.95
    h3 -11.6 28.8 69.95
    h3 -12.2 26.8 39.2
    h3 -12.8 24.8 63.2
    h3 -13.4 34.8 75.95
    h3 -14.0 0.8 78.7
    rect metal2 0.9 -10.24 1.1 10.24
    rect metal2 64.9 -10.24 65.1 10.24

    # Over the row: rc1, and R1's foot at vssa
    drop 31 10.24 11.0
    drop 35 10.24 11.0
    h3 11.0 30.8 35.2
    drop 33 10.24 11.6
    h3 11.6 32.8 78.7
    v4 78.5 -15.2 11.6 11.6 -14.0
    stack 78.5 -15.2

    # Switches: S4 across R4, S2 across R2, S1 across R1
    mos S4 sg13_lv_nmos 4 0.13 70.0 0.0
    mos S2 sg13_lv_nmos 8 0.13 73.0 0.0
    mos S1 sg13_lv_nmos 16 0.13 76.0 0.0
    drop 69.745 0.0 -11.6
    drop 70.255 0.0 -11.0
    drop 72.745 0.0 -11.0
    drop 73.255 0.0 -13.4
    drop 75.745 0.0 -13.4
    drop 76.255 0.0 -14.0
    gate 70.0 2.47 12.2
    gate 73.0 4.47 12.8
    gate 76.0 8.47 13.4
    h3 12.2 69.8 80.3
    h3 12.8 72.8 81.1
    h3 13.4 75.8 81.9
    v4 80.1 -16.5 12.2 12.2
    v4 80.9 -16.5 12.8 12.8
    v4 81.7 -16.5 13.4 13.4

    # r1top leaves at the bottom
    drop 3.0 -10.24 -13.4
    v4 3.0 -16.5 -13.4 -13.4

    # Substrate ties
    tap p 0.0 -15.2 79.0
}
# ott_mirror_trim: the 29 units (fixed bank F, shunts 0 to 3) and three dummies in a common-centroid
# array of 0.5/4 um fingers, a ring of dummies round it, the gate switches below
proc mirror_trim {} {
    cellname create ott_mirror_trim
    load ott_mirror_trim
    set ::current ott_mirror_trim

    # Gate of each unit kind, and the Metal3 track above a row that carries it
    set gates {F pbias 3 gate3 2 gate2 1 gate1 0 gate0}
    set above {pbias 1.1 gate3 1.7 gate2 2.3 gate1 2.9 gate0 3.5}
    set plan {{X X X X X X X X X X} {X X F F 3 3 F F F X} {X F 3 2 0 1 2 3 F X}
              {X F 3 2 1 X 2 3 F X} {X F F F 3 3 F F X X} {X X X X X X X X X X}}
    set r 0
    foreach line $plan {
        set y [expr {-6.2*$r}]
        set c 0
        foreach unit $line {
            set x [expr {2.8+5.6*$c}]
            if {$unit eq "X"} {
                dummy MD_${r}_$c sg13_lv_pmos 0.5 4 $x $y
            } else {
                set net [dict get $gates $unit]
                mos MU${unit}_${r}_$c sg13_lv_pmos 0.5 4 $x $y
                gate $x [expr {$y+0.47}] [expr {$y+[dict get $above $net]}]
                drop [expr {$x-2.19}] $y [expr {$y-1.6}]
            }
            drop [expr {$x+2.19}] $y [expr {$y-1.0}]
            incr c
        }
        h3 [expr {$y-1.0}] -0.6 55.6
        if {$r > 0 && $r < 5} {
            h3 [expr {$y-1.6}] -1.4 49.2
            foreach net {pbias gate3 gate2 gate1 gate0} {h3 [expr {$y+[dict get $above $net]}] -[dict get {pbias 2.2 gate3 3.0 gate2 3.8 gate1 4.6 gate0 5.4} $net] 47.8}
        }
        incr r
    }

    # Risers on the left: vcore, iout, pbias, gate3 to gate0
    v4 -0.4 -37.0 1.8 1.8 -1.0 -7.2 -13.4 -19.6 -25.8 -32.0 -36.8
    stack -0.4 1.8
    v4 -1.2 -40.0 -7.8 -7.8 -14.0 -20.2 -26.4
    v4 -2.0 -42.6 -5.1 -5.1 -11.3 -17.5 -23.7 -42.6
    foreach net {gate3 gate2 gate1 gate0} x {-2.8 -3.6 -4.4 -5.2} dy {1.7 2.3 2.9 3.5} yt {-39.2 -38.6 -38.0 -37.4} {
        set ys {}
        foreach r {1 2 3 4} {lappend ys [expr {-6.2*$r+$dy}]}
        v4 $x $yt [expr {-6.2+$dy}] {*}$ys $yt
    }

    # Gate switches: SP holds a unit off at vcore, SN passes pbias
    foreach i {0 1 2 3} {
        set x [expr {8.0+6.0*$i}]
        set yt [expr {-37.4-0.6*$i}]
        mos SP$i sg13_lv_pmos 0.3 0.5 $x -36.0
        mos SN$i sg13_lv_nmos 0.3 0.5 $x -41.0
        drop [expr {$x+0.44}] -36.0 -36.8
        drop [expr {$x-0.44}] -36.0 $yt
        h3 $yt [expr {-5.4+0.8*$i}] [expr {$x-0.24}]
        drop [expr {$x+0.44}] -41.0 -42.6
        drop [expr {$x-0.44}] -41.0 -42.0
        h3 -42.0 [expr {$x-1.44}] [expr {$x-0.24}]
        v4 [expr {$x-1.24}] -42.0 $yt -42.0 $yt
        via via2 metal2 metal3 $x -35.38
        via via2 metal2 metal3 $x -40.38
        h3 -35.38 [expr {$x-0.2}] [expr {$x+1.7}]
        h3 -40.38 [expr {$x-0.2}] [expr {$x+1.7}]
        v4 [expr {$x+1.5}] -46.0 -35.38 -35.38 -40.38
    }
    h3 -36.8 -0.6 26.64
    h3 -42.6 -2.2 26.64

    # Well and ties
    rect nwell -1.4 2.6 57.0 -36.6
    tap n -0.8 1.8 56.6
    tap n -0.8 -33.5 56.6
    stack -0.4 -33.5
    tap p -1.0 -44.0 32.0
    stack 31.0 -44.0
}
# Ring floorplan: first stage column, column pitch, right end of the cell and its origin in ott_core,
# which ends the cell 1 um short of the reference's guard ring
set ring_x0 10.5
set ring_pitch 13.0
set ring_right [expr {$ring_x0+2*$ring_pitch+10.8}]
set ring_origin [expr {-8.0-$ring_right-0.5}]

# Sense buffer of stage k at the head of the column at xn, whose switches it drives. Ring k arrives on
# the riser at xn - 3.45, so its first inverter sits right beside the node that it senses.
proc sense_buffer {k xn} {
    set xa [expr {$xn-4.0}]
    set xb [expr {$xn-2.0}]
    set xr [expr {$xn-3.45}]
    set xs [expr {$xn-1.4}]
    set xo [expr {$xn-0.6}]
    mos MSA${k}P sg13_lv_pmos 0.6 0.5 $xa 17.33 1 1
    mos MSA${k}N sg13_lv_nmos 0.3 0.5 $xa 12.68
    mos MSB${k}P sg13_lv_pmos 0.6 0.13 $xb 17.33
    mos MSB${k}N sg13_lv_nmos 0.3 0.13 $xb 12.68

    # ring k onto the first inverter's gates
    via via2 metal2 metal3 $xa 18.1
    via via2 metal2 metal3 $xa 13.3
    h3 18.1 [expr {$xa-0.19}] [expr {$xr+0.19}]
    h3 13.3 [expr {$xa-0.19}] [expr {$xr+0.19}]
    via via3 metal3 metal4 $xr 18.1
    via via3 metal3 metal4 $xr 13.3

    # senseb, on a riser 2 um from the ring's to keep their coupling small
    drop [expr {$xa+0.44}] 17.33 16.4
    drop [expr {$xa+0.44}] 12.68 11.3
    h3 16.4 [expr {$xa+0.25}] [expr {$xs+0.19}]
    h3 11.3 [expr {$xa+0.25}] [expr {$xs+0.19}]
    via via2 metal2 metal3 $xb 18.1
    via via2 metal2 metal3 $xb 13.3
    h3 18.1 [expr {$xb-0.19}] [expr {$xs+0.19}]
    h3 13.3 [expr {$xb-0.19}] [expr {$xs+0.19}]
    v4 $xs 11.3 18.1 11.3 16.4 13.3 18.1

    # sense k onto the switch riser of the column at xn
    drop [expr {$xb-0.255}] 17.33 15.8
    drop [expr {$xb-0.255}] 12.68 11.9
    h3 15.8 [expr {$xb-0.455}] [expr {$xn+2.39}]
    h3 11.9 [expr {$xb-0.455}] [expr {$xo+0.19}]
    v4 $xo 11.9 15.8 11.9 15.8
    via via3 metal3 metal4 [expr {$xn+2.2}] 15.8

    # supplies
    drop [expr {$xa-0.44}] 17.33 15.2
    drop [expr {$xa-0.44}] 12.68 10.7
    drop [expr {$xb+0.255}] 17.33 15.2
    drop [expr {$xb+0.255}] 12.68 10.7
}

# ott_oscillator: bias on the left, then the output buffer, then the three stage columns in signal order
proc oscillator {} {
    cellname create ott_oscillator
    load ott_oscillator
    set ::current ott_oscillator
    global ring_x0 ring_pitch ring_right

    set x0 $ring_x0
    set pitch $ring_pitch
    set x3 [expr {$x0+2*$pitch}]

    # Stage columns; each holds the starver PMOS, the switches, the starver NMOS and its load
    foreach k {1 2 3} {
        set x [expr {$x0+$pitch*($k-1)}]
        mos MPS$k sg13_lv_pmos 1.5 2 [expr {$x+5.3}] 21.405 4
        mos MTP$k sg13_lv_pmos 0.3 0.13 [expr {$x+1.0}] 17.33
        mos MPI$k sg13_lv_pmos 1 0.13 [expr {$x+3.0}] 17.33
        mos MNI$k sg13_lv_nmos 0.5 0.13 [expr {$x+3.0}] 12.68
        mos MNS$k sg13_lv_nmos 0.5 2 [expr {$x+5.3}] 9.63 4
        cap CL$k 5 [expr {$x+5.15}] 16.5

        # starver gates on the bias buses
        foreach dx {-3.57 -1.19 1.19 3.57} {
            via via2 metal2 metal3 [expr {$x+5.3+$dx}] 22.375
            via via2 metal2 metal3 [expr {$x+5.3+$dx}] 10.1
        }

        # starver PMOS: sources to the vcore bus, drains to top
        foreach dx {0.54 5.3 10.06} {drop [expr {$x+$dx}] 21.405 20.1}
        foreach dx {2.92 7.68} {drop [expr {$x+$dx}] 21.405 19.5}
        h3 19.5 [expr {$x+2.72}] [expr {$x+7.88}]
        v4 [expr {$x+4.0}] 16.4 19.5 16.4 19.5

        # switch PMOS and top park
        gate [expr {$x+1.0}] 17.95 18.9
        drop [expr {$x+0.745}] 17.33 15.2
        drop [expr {$x+1.255}] 17.33 16.4
        drop [expr {$x+2.745}] 17.33 16.4
        drop [expr {$x+3.255}] 17.33 15.8
        h3 16.4 [expr {$x+1.055}] [expr {$x+4.2}]
        via via2 metal2 metal3 [expr {$x+3.0}] 18.3
        h3 18.3 [expr {$x+2.0}] [expr {$x+3.2}]

        # switch NMOS
        via via2 metal2 metal3 [expr {$x+3.0}] 13.4
        h3 13.4 [expr {$x+2.0}] [expr {$x+3.2}]
        v4 [expr {$x+2.2}] 13.4 18.3 13.4 18.3
        drop [expr {$x+2.745}] 12.68 11.9
        drop [expr {$x+3.255}] 12.68 11.3

        # starver NMOS: drains to bottom, sources to the vssa bus
        foreach dx {2.92 7.68} {drop [expr {$x+$dx}] 9.63 8.8}
        foreach dx {0.54 5.3 10.06} {drop [expr {$x+$dx}] 9.63 8.2}
        h3 8.8 [expr {$x+2.72}] [expr {$x+7.88}]
        h3 11.3 [expr {$x+3.055}] [expr {$x+6.95}]
        v4 [expr {$x+6.2}] 8.8 11.3 8.8 11.3

        # ring node: drains and load, and its riser to the next sense buffer
        h3 11.9 [expr {$x+2.545}] [expr {$x+9.75}]
        h3 15.8 [expr {$x+3.055}] [expr {$x+9.75}]
        v4 [expr {$x+9.55}] 11.9 18.1 11.9 15.8

        # supply risers: vcore to the n-tap, vssa to the p-tap and the load's bottom plate
        v4 $x 15.2 24.0 20.1 15.2
        stack $x 24.0
        v4 [expr {$x+8.0}] 7.0 12.0 10.7 8.2
        stack [expr {$x+8.0}] 7.0
        rect metal5 [expr {$x+7.6}] 11.6 [expr {$x+8.4}] 14.0
        via via4 metal4 metal5 [expr {$x+8.0}] 12.0

        # sense buffers of stages 1 and 2 at the head of the next column
        if {$k < 3} {sense_buffer $k [expr {$x+$pitch}]}
    }
    sense_buffer 3 $x0

    # ring parks: ring1 and ring3 high, ring2 low, bottom2 and bottom3 low
    foreach k {1 3} {
        set x [expr {$x0+$pitch*($k-1)+5.0}]
        mos MH$k sg13_lv_pmos 0.3 0.13 $x 17.33
        gate $x 17.95 18.9
        drop [expr {$x-0.255}] 17.33 15.8
        drop [expr {$x+0.255}] 17.33 15.2
    }
    set x [expr {$x0+$pitch+5.0}]
    mos ML2 sg13_lv_nmos 0.3 0.13 $x 12.68
    gate $x 13.3 14.0
    drop [expr {$x-0.255}] 12.68 11.9
    drop [expr {$x+0.255}] 12.68 10.7
    foreach k {2 3} {
        set x [expr {$x0+$pitch*($k-1)+7.0}]
        mos MBN$k sg13_lv_nmos 0.3 0.13 $x 12.68
        gate $x 13.3 14.0
        drop [expr {$x-0.255}] 12.68 11.3
        drop [expr {$x+0.255}] 12.68 10.7
    }

    # ring3 back to its sense buffer ahead of stage 1, on Metal5 below the p-tap where no bus runs
    v4 [expr {$x3+9.55}] 5.0 11.9
    v4 [expr {$x0-3.45}] 5.0 18.1
    rect metal5 [expr {$x0-3.65}] 4.81 [expr {$x3+9.75}] 5.19
    foreach x [list [expr {$x0-3.45}] [expr {$x3+9.55}]] {via via4 metal4 metal5 $x 5.0}

    # bias: PMOS diode and its off switch, enable inverter, NMOS diode and its copy
    mos MPD sg13_lv_pmos 1.5 2 -3.0 21.405
    via via2 metal2 metal3 -3.0 22.375
    drop -1.81 21.405 20.1
    drop -4.19 21.405 19.5
    h3 19.5 -5.2 -3.99
    v4 -5.0 16.4 22.375 19.5 22.375 16.4
    mos MPOFF sg13_lv_pmos 0.3 0.13 -3.0 17.33
    gate -3.0 17.95 18.9
    drop -3.255 17.33 16.4
    drop -2.745 17.33 15.2
    h3 16.4 -10.0 -3.055
    mos MIP sg13_lv_pmos 0.3 0.13 -6.5 17.33
    gate -6.5 17.95 18.9
    drop -6.755 17.33 14.0
    drop -6.245 17.33 15.2
    mos MIN sg13_lv_nmos 0.3 0.13 -6.5 12.68
    via via2 metal2 metal3 -6.5 13.3
    h3 13.3 -8.5 -6.3
    v4 -8.3 13.3 18.9 13.3 18.9
    drop -6.755 12.68 11.9
    drop -6.245 12.68 10.7
    h3 11.9 -7.7 -6.555
    v4 -7.5 11.9 14.0 11.9 14.0
    mos MNOFF sg13_lv_nmos 1 0.13 -3.0 12.68
    gate -3.0 13.65 14.0
    drop -3.255 12.68 10.1
    drop -2.745 12.68 10.7
    mos MND sg13_lv_nmos 0.5 2 -3.0 9.63
    via via2 metal2 metal3 -2.4 10.1
    drop -4.19 9.63 8.8
    drop -1.81 9.63 8.2
    h3 8.8 -4.8 -3.99
    v4 -4.6 8.8 10.1 8.8 10.1
    mos MNM sg13_lv_nmos 0.5 2 -8.0 9.63
    via via2 metal2 metal3 -8.0 10.1
    drop -9.19 9.63 8.8
    drop -6.81 9.63 8.2
    h3 8.8 -10.0 -8.99
    v4 -9.8 0.0 16.4 8.8 16.4 0.0

    # bias capacitors: CBN from iin to vssa, CBP from vcore to pbias
    cap CBN 20 -24.0 16.0
    cap CBP 20 -23.2 -7.0
    v4 -12.1 10.1 16.0 10.1
    rect metal5 -13.6 7.8 -12.6 8.6
    via via4 metal4 metal5 -13.0 8.2
    via via3 metal3 metal4 -13.0 8.2
    v4 -11.3 -7.0 20.1 20.1
    rect metal5 -12.8 -0.4 -11.8 0.4
    via via4 metal4 metal5 -12.0 0.0
    via via3 metal3 metal4 -12.0 0.0
    h3 0.0 -12.2 -9.6

    # output buffer on sense3
    set xb2 [expr {$x0-6.0}]
    set xb3 [expr {$x0-8.5}]
    mos MB2P sg13_lv_pmos 1 0.13 $xb2 17.33
    mos MB2N sg13_lv_nmos 0.5 0.13 $xb2 12.68
    mos MB3P sg13_lv_pmos 2 0.13 $xb3 17.33
    # MB3N sits 0.25 um low so that its gate contact clears the enb bus
    mos MB3N sg13_lv_nmos 1 0.13 $xb3 12.43
    via via2 metal2 metal3 $xb2 18.3
    via via2 metal2 metal3 $xb2 13.4
    h3 18.3 [expr {$xb2-0.19}] [expr {$x0-5.01}]
    h3 13.4 [expr {$xb2-0.19}] [expr {$x0-5.01}]
    h3 14.6 [expr {$x0-5.39}] [expr {$x0-0.41}]
    v4 [expr {$x0-5.2}] 13.4 18.3 13.4 14.6 18.3
    via via3 metal3 metal4 [expr {$x0-0.6}] 14.6
    drop [expr {$xb2-0.255}] 17.33 16.4
    drop [expr {$xb2+0.255}] 17.33 15.2
    drop [expr {$xb2-0.255}] 12.68 11.9
    drop [expr {$xb2+0.255}] 12.68 10.7
    h3 16.4 [expr {$x0-7.59}] [expr {$xb2-0.065}]
    h3 11.9 [expr {$x0-7.59}] [expr {$xb2-0.065}]
    via via2 metal2 metal3 $xb3 18.8
    via via2 metal2 metal3 $xb3 13.4
    h3 18.8 [expr {$xb3-0.19}] [expr {$x0-7.21}]
    h3 13.4 [expr {$xb3-0.19}] [expr {$x0-7.21}]
    v4 [expr {$x0-7.4}] 11.9 18.8 11.9 13.4 16.4 18.8
    drop [expr {$xb3-0.255}] 17.33 16.4
    drop [expr {$xb3+0.255}] 17.33 15.2
    drop [expr {$xb3-0.255}] 12.43 11.3
    drop [expr {$xb3+0.255}] 12.43 10.7
    h3 16.4 [expr {$x0-9.39}] [expr {$xb3-0.065}]
    h3 11.3 [expr {$x0-9.39}] [expr {$xb3-0.065}]
    v4 [expr {$x0-9.2}] 11.3 16.4 11.3 16.4

    # en steps up to 19.5 over the output buffer, whose large gate contact would touch it
    h3 18.9 -8.5 [expr {$x0-9.81}]
    v4 [expr {$x0-10.0}] 18.9 19.5 18.9 19.5
    h3 19.5 [expr {$x0-10.19}] [expr {$x0-0.41}]
    v4 [expr {$x0-0.6}] 18.9 19.5 18.9 19.5
    h3 18.9 [expr {$x0-0.79}] [expr {$x3+5.2}]

    # buses across the cell. The lower vcore bus is cut into one piece a column, each with its own riser
    # to the upper bus, so that it does not run beside the ring tracks.
    h3 22.375 -5.2 [expr {$x3+9.1}]
    h3 20.1 -11.5 [expr {$x3+10.3}]
    h3 15.2 -6.5 [expr {$x0+5.45}]
    foreach k {2 3} {
        set x [expr {$x0+$pitch*($k-1)}]
        h3 15.2 [expr {$x-4.65}] [expr {$x+5.45}]
    }
    h3 14.0 -7.7 [expr {$x3+7.2}]
    h3 10.7 -6.5 [expr {$x3+8.2}]
    h3 10.1 -12.3 [expr {$x3+9.1}]
    h3 8.2 -13.2 [expr {$x3+10.3}]

    # wells and taps
    rect nwell -14.5 15.9 [expr {$ring_right+0.5}] 25.0
    tap n -14.0 24.0 $ring_right
    tap p -14.0 7.0 $ring_right
}
# ott_core: the reference at the origin, the mirror trim above it, the oscillator to its upper left and
# the resistor trim to its lower left
proc label_port {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $net center $layer
    port make $index
}

proc core {} {
    reference
    mirror_trim
    resistor_trim
    oscillator

    cellname create ott_core
    load ott_core
    set ::current ott_core
    # The trim array is flipped onto the reference mirror, on the same column pitch and sharing its n-tap,
    # so that M3 sits in one array with the trim units.
    set ox $::ring_origin
    foreach {cell orientation x y} [list ott_reference 0 0 0 ott_mirror_trim v 0 3.6 ott_oscillator 0 $ox 30 \
                                        ott_resistor_trim 0 -92 -25] {
        box $x $y $x $y
        getcell $cell $orientation child 0 0
        identify x$cell
    }

    # vcore: reference and mirror risers, then over the mirror to the oscillator's n-tap
    set xv [expr {$ox+$::ring_x0}]
    v4 -0.4 1.8 58.5 58.5
    v4 $xv 54.0 58.5 58.5
    h3 58.5 [expr {$xv-0.2}] -0.2

    # pbias from the reference up to the trim array's first pbias track
    v4 -1.2 0.47 8.7 8.7

    # iosc from the mirror trim into the oscillator's bias bus
    h3 40.1 [expr {$ox+$::ring_x0+2*$::ring_pitch+8.9}] -1.0
    via via3 metal3 metal4 -1.2 40.1

    # r1top from the resistor trim over its row to the reference
    v4 -89.0 -41.5 -10.0 -10.0
    h3 -10.0 -89.2 -1.8
    v4 -2.0 -10.0 -7.4 -10.0

    # vssa: the resistor trim, the mirror trim and the oscillator to the reference's guard ring
    h3 -40.2 -13.7 -6.5
    stack -6.7 -40.2
    v4 31.0 47.6 51.3
    stack 31.0 51.3
    rect metal1 [expr {$ox+$::ring_right-0.2}] 36.82 -6.4 37.18

    # Ports
    set index 1
    set xo [expr {$ox+$::ring_x0-9.35}]
    foreach {net layer x1 y1 x2 y2} [list \
        vcore metal3 -30.0 58.31 -29.0 58.69 \
        vssa metal4 30.85 49.0 31.15 50.0 \
        en metal3 [expr {$ox-7.0}] 48.71 [expr {$ox-6.0}] 49.09 \
        rtrim0 metal4 -10.45 -41.5 -10.15 -41.0 \
        rtrim1 metal4 -11.25 -41.5 -10.95 -41.0 \
        rtrim2 metal4 -12.05 -41.5 -11.75 -41.0 \
        itrim0 metal4 9.35 49.1 9.65 49.6 \
        itrim1 metal4 15.35 49.1 15.65 49.6 \
        itrim2 metal4 21.35 49.1 21.65 49.6 \
        itrim3 metal4 27.35 49.1 27.65 49.6 \
        osc metal4 $xo 42.5 [expr {$xo+0.3}] 43.5 \
    ] {
        label_port $net $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
}

core
select top cell
writeall force
gds write ott_core.gds
quit -noprompt
