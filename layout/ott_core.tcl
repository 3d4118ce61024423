# ott_core layout, drawn from the kit's device generators

set track 1.0
set devices {}

# Painting
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $upper [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Device cells, one per size, with the channel or body centre measured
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

# Capacitors may stand in a transistor row
proc kindof {kind item} {
    return [expr {[string match C* [lindex $item 0]] ? "cap" : $kind}]
}

# Item sizes: width, height above and below the centre
proc extent {kind item} {
    lassign $item inst w l
    set kind [kindof $kind $item]
    switch $kind {
        nmos - pmos {return [list [expr {$l+0.68}] [expr {$w*0.5+0.75}] [expr {$w*0.5+0.3}]]}
        res {return [list 0.6 [expr {$l*0.5+0.7}] [expr {$l*0.5+0.7}]]}
        cap {return [list [expr {$w+4.8}] [expr {$l*0.5+1.2}] [expr {$l*0.5+2.0}]]}
    }
}

# Pins of an item placed at x, y: net, x, y, direction, layer
proc pins {kind item x y} {
    lassign $item inst w l a b c
    set kind [kindof $kind $item]
    switch $kind {
        nmos - pmos {
            set list [list [list $c [expr {$x+$l*0.5+0.19}] $y down m2]]
            if {$a ne "*"} {lappend list [list $a [expr {$x-$l*0.5-0.19}] $y down m2]}
            set lift [expr {$l < 0.5 || $w < 0.5 ? 0.47 : 0.22}]
            if {$b ne "*"} {lappend list [list $b $x [expr {$y+$w*0.5+$lift}] up m2]}
            return $list
        }
        res {
            return [list [list $a $x [expr {$y+$l*0.5+0.28}] up m2] \
                [list $b $x [expr {$y-$l*0.5-0.28}] down m2]]
        }
        cap {
            return [list [list $a [expr {$x+$w*0.5+1.9}] $y down m4] \
                [list $b [expr {$x-$w*0.5}] [expr {$y-$l*0.5-1.3}] down m4]]
        }
    }
}

proc draw_item {kind item x y} {
    lassign $item inst w l a b c
    set kind [kindof $kind $item]
    switch $kind {
        nmos - pmos {
            set type [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            # Short or narrow gates get their contact drawn here, higher than the kit's, which comes
            # within 0.16 um of the drain and source Metal1
            if {$l < 0.5 || $w < 0.5} {
                place $inst [device $type w $w l $l nf 1 topc 0 botc 0] $x $y
                set top [expr {$y+$w*0.5}]
                rect poly [expr {$x-$l*0.5}] [expr {$top-0.01}] [expr {$x+$l*0.5}] [expr {$top+0.32}]
                rect poly [expr {$x-0.16}] [expr {$top+0.3}] [expr {$x+0.16}] [expr {$top+0.64}]
                rect polycont [expr {$x-0.08}] [expr {$top+0.39}] [expr {$x+0.08}] [expr {$top+0.55}]
                via via1 metal1 metal2 $x [expr {$top+0.47}]
            } else {
                place $inst [device $type w $w l $l nf 1 topc 1 botc 0] $x $y
            }
            if {$w < 0.5} {
                foreach side {-1 1} {
                    set xp [expr {$x+$side*($l*0.5+0.19)}]
                    rect metal1 [expr {$xp-0.15}] [expr {$y-$w*0.5-0.2}] [expr {$xp+0.15}] $y
                }
            }
            # A dummy's drain and gate are shorted to its source under sheets of Metal1 and Metal2
            if {$a eq "*"} {
                foreach layer {metal1 metal2} {
                    rect $layer [expr {$x-$l*0.5-0.3}] [expr {$y-$w*0.5}] [expr {$x+$l*0.5+0.3}] [expr {$y+$w*0.5+0.3}]
                }
            }
        }
        res {
            place $inst [device rppd w $w l $l nx 1 bar 0 guard 0] $x $y
        }
        cap {
            place $inst [device cap_cmim w $w l $l] $x $y
            set xt [expr {$x+$w*0.5+1.9}]
            rect metal6 $x [expr {$y-0.9}] [expr {$xt+0.9}] [expr {$y+0.9}]
            rect metal5 [expr {$xt-0.5}] [expr {$y-0.5}] [expr {$xt+0.5}] [expr {$y+0.5}]
            rect via5 [expr {$xt-0.31}] [expr {$y-0.31}] [expr {$xt+0.31}] [expr {$y+0.31}]
            via via4 metal4 metal5 $xt $y
            set xb [expr {$x-$w*0.5}]
            set yb [expr {$y-$l*0.5-1.3}]
            rect metal5 [expr {$xb-0.5}] [expr {$yb-0.5}] [expr {$xb+0.5}] [expr {$y-$l*0.5}]
            via via4 metal4 metal5 $xb $yb
        }
    }
}

# Tracks of one channel: each net takes the lowest free track; nets with a spine run to it
proc pack {spans} {
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 1.0} {incr k}
        if {$k == [llength $ends]} {lappend ends $x2} else {lset ends $k $x2}
        dict set result $net $k
    }
    return [list [llength $ends] $result]
}

# One leaf: rows from the top down, each gate up into the channel above its row, each drain,
# source, resistor foot and capacitor plate down into the channel below it
proc leaf {cell rows ports {guard 0}} {
    global track
    cellname create $cell
    load $cell
    set ::current $cell

    # Positions along x
    set xmax 0
    set placed {}
    foreach row $rows {
        set kind [lindex $row 0]
        if {$kind in {ptap ntap}} {lappend placed $row; continue}
        set x 0
        set items {}
        foreach item [lrange $row 1 end] {
            if {[lindex $item 0] eq "gap"} {set x [expr {$x+[lindex $item 1]}]; continue}
            lassign [extent $kind $item] width
            lappend items [list $item [expr {$x+$width/2}]]
            set x [expr {$x+$width+0.6}]
        }
        set xmax [expr {max($xmax,$x)}]
        lappend placed [list $kind $items]
    }

    # Nets in more than one channel, the ports and the tapped supplies get a Metal4 spine. It stands
    # beside the net's rightmost pin, because tracks run out to spines at the far side load each ring
    # node with tens of fF
    set channels {}
    set taps {}
    set used {}
    set last {}
    foreach row $placed {
        lassign $row kind items
        if {$kind in {ptap ntap}} {lappend taps $items; continue}
        set up {}
        set down {}
        foreach entry $items {
            foreach pin [pins $kind [lindex $entry 0] [lindex $entry 1] 0] {
                lassign $pin net px py dir layer
                if {$dir eq "up"} {dict lappend up $net $px} else {dict lappend down $net $px}
                if {$layer eq "m4"} {lappend used $px}
                if {![dict exists $last $net] || [dict get $last $net] < $px} {dict set last $net $px}
            }
        }
        lappend channels $up $down
    }
    set count {}
    foreach channel $channels {foreach net [dict keys $channel] {dict incr count $net}}
    set spines {}
    foreach net [lsort -unique [concat [dict keys $count] $ports $taps]] {
        set n [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
        if {$n < 2 && $net ni $ports && $net ni $taps} continue
        set sx [expr {[dict exists $last $net] ? [dict get $last $net]+0.5 : $xmax+1.0}]
        while {[llength [lmap u $used {expr {abs($u-$sx) < 1.0 ? 1 : [continue]}}]]} {set sx [expr {$sx+1.0}]}
        lappend used $sx
        dict set spines $net $sx
    }
    set right [expr {max($xmax, [::tcl::mathfunc::max {*}[dict values $spines]])+1.0}]

    # Rows from the top down
    set y [expr {$guard ? -2.5 : -0.5}]
    set wells {}
    set welltop ""
    set upy {}
    set downy {}
    set spinepoints {}
    set ties {}
    set reach {}
    set index 0
    foreach row $placed {
        lassign $row kind items
        if {$kind in {ptap ntap}} {
            set net $items
            set yc [expr {$y-0.8}]
            lappend ties [list $kind $net $yc]
            if {$kind eq "ntap" && $welltop eq ""} {set welltop [expr {$y}]}
            set y [expr {$y-1.6}]
            continue
        }
        set up [lindex $channels [expr {2*$index}]]
        set down [lindex $channels [expr {2*$index+1}]]
        incr index
        set tracks {}
        foreach {side channel} [list up $up down $down] {
            set spans {}
            dict for {net xs} $channel {
                set x1 [::tcl::mathfunc::min {*}$xs]
                set x2 [::tcl::mathfunc::max {*}$xs]
                if {[dict exists $spines $net]} {set x2 [dict get $spines $net]}
                lappend spans [list $net $x1 $x2]
            }
            dict set tracks $side [pack $spans]
        }
        set above 0
        set below 0
        foreach entry $items {
            lassign [extent $kind [lindex $entry 0]] width a b
            set above [expr {max($above,$a)}]
            set below [expr {max($below,$b)}]
        }

        # Gate channel, row, drain channel
        lassign [dict get $tracks up] n assign
        set top [expr {$y-0.3}]
        dict for {net k} $assign {dict set upy $net [expr {$top-($n-1-$k)*$track}]}
        if {$n > 0} {set y [expr {$y-$n*$track-0.3}]}
        set yc [expr {$y-$above}]
        if {$kind eq "pmos" && $welltop eq ""} {set welltop [expr {$y+0.2}]}
        set y [expr {$yc-$below}]
        lassign [dict get $tracks down] n assign
        dict for {net k} $assign {dict set downy $net [expr {$y-0.3-$k*$track}]}
        if {$kind eq "pmos"} {set wellbottom [expr {$yc-$below-0.4}]}
        if {$kind ne "pmos" && $welltop ne ""} {
            lappend wells [list $welltop $wellbottom]
            set welltop ""
        }
        if {$n > 0} {set y [expr {$y-$n*$track-0.3}]}
        set y [expr {$y-0.6}]

        foreach entry $items {
            lassign $entry item x
            draw_item $kind $item $x $yc
            foreach pin [pins $kind $item $x $yc] {
                lassign $pin net px py dir layer
                set ty [expr {$dir eq "up" ? [dict get $upy $net] : [dict get $downy $net]}]
                if {$layer eq "m2"} {
                    rect metal2 [expr {$px-0.1}] $py [expr {$px+0.1}] $ty
                    via via2 metal2 metal3 $px $ty
                } else {
                    rect metal4 [expr {$px-0.15}] $py [expr {$px+0.15}] $ty
                    via via3 metal3 metal4 $px $ty
                }
                dict lappend reach $net [list $px $ty]
            }
        }
        foreach {side ys} [list up $upy down $downy] {
            dict for {net ty} $ys {
                set xs {}
                foreach point [dict get $reach $net] {
                    if {abs([lindex $point 1]-$ty) < 0.01} {lappend xs [lindex $point 0]}
                }
                if {[dict exists $spines $net]} {
                    set sx [dict get $spines $net]
                    lappend xs $sx
                    via via3 metal3 metal4 $sx $ty
                    dict lappend spinepoints $net $ty
                }
                rect metal3 [expr {[::tcl::mathfunc::min {*}$xs]-0.2}] [expr {$ty-0.2}] \
                    [expr {[::tcl::mathfunc::max {*}$xs]+0.2}] [expr {$ty+0.2}]
            }
        }
        set upy {}
        set downy {}
    }
    if {$welltop ne ""} {lappend wells [list $welltop $wellbottom]}
    set bottom [expr {$guard ? $y-2.0 : $y}]

    # Wells and substrate ties
    foreach well $wells {rect nwell -1.2 [lindex $well 0] [expr {$xmax+0.6}] [lindex $well 1]}
    foreach tie $ties {
        lassign $tie kind net yc
        set sx [dict get $spines $net]
        if {$kind eq "ntap"} {
            rect nwell -1.2 [expr {$yc+0.7}] [expr {$xmax+0.6}] [expr {$yc-0.7}]
            rect nsubdiff -0.8 [expr {$yc-0.3}] $xmax [expr {$yc+0.3}]
            rect nsubdiffcont -0.6 [expr {$yc-0.1}] [expr {$xmax-0.2}] [expr {$yc+0.1}]
        } else {
            rect psubdiff -0.8 [expr {$yc-0.3}] $xmax [expr {$yc+0.3}]
            rect psubdiffcont -0.6 [expr {$yc-0.1}] [expr {$xmax-0.2}] [expr {$yc+0.1}]
        }
        rect metal1 -0.7 [expr {$yc-0.18}] [expr {max($sx,$xmax)+0.2}] [expr {$yc+0.18}]
        via via1 metal1 metal2 $sx $yc
        via via2 metal2 metal3 $sx $yc
        via via3 metal3 metal4 $sx $yc
        dict lappend spinepoints $net $yc
    }

    # Guard ring of substrate ties around the whole leaf
    if {$guard} {
        set x1 -3.0
        set x2 [expr {$right+1.5}]
        foreach {a b c d} [list $x1 -1.5 $x2 -0.9 $x1 [expr {$bottom+0.9}] $x2 [expr {$bottom+1.5}] \
                $x1 -1.5 [expr {$x1+0.6}] [expr {$bottom+1.5}] [expr {$x2-0.6}] -1.5 $x2 [expr {$bottom+1.5}]] {
            rect psubdiff $a $b $c $d
            rect metal1 $a $b $c $d
        }
        rect psubdiffcont [expr {$x1+1.0}] -1.3 [expr {$x2-1.0}] -1.1
        rect psubdiffcont [expr {$x1+1.0}] [expr {$bottom+1.1}] [expr {$x2-1.0}] [expr {$bottom+1.3}]
        rect psubdiffcont [expr {$x1+0.2}] -2.0 [expr {$x1+0.4}] [expr {$bottom+2.0}]
        rect psubdiffcont [expr {$x2-0.4}] -2.0 [expr {$x2-0.2}] [expr {$bottom+2.0}]
        set sx [dict get $spines vssa]
        set yg [expr {$bottom+1.2}]
        via via1 metal1 metal2 $sx $yg
        via via2 metal2 metal3 $sx $yg
        via via3 metal3 metal4 $sx $yg
        dict lappend spinepoints vssa $yg
    }

    # Spines, the ports reaching the top edge
    dict for {net sx} $spines {
        set ys [dict get $spinepoints $net]
        if {$net in $ports} {lappend ys 0}
        rect metal4 [expr {$sx-0.16}] [::tcl::mathfunc::min {*}$ys] [expr {$sx+0.16}] [::tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            box [expr {$sx-0.16}] -0.3 [expr {$sx+0.16}] 0
            label $net center metal4
            port make [expr {[lsearch $ports $net]+1}]
        }
    }
    set pinx {}
    foreach net $ports {dict set pinx $net [dict get $spines $net]}
    return [list $pinx [expr {$guard ? $right+1.5 : $right}]]
}

# ott_reference: mirror M3 to M5 in interleaved unit fingers, M1 beside it, guard ring round it
proc reference {} {
    set units {}
    foreach i {1 2 3 4 5 6 7 8} {
        lappend units [list M4_$i 0.5 4 r1top pbias vcore] [list M3_$i 0.5 4 pbias pbias vcore] \
            [list M5_$i 0.5 4 drain1 pbias vcore]
    }
    set rows [list {ntap vcore} \
        [list pmos {*}[lrange $units 0 11]] \
        [list pmos {*}[lrange $units 12 23]] \
        {pmos {M7 0.15 20 start r1top vcore}} \
        {nmos {M1 2 1 drain1 r1top vssa} {M8 2 1 start r1top vssa} {M2 0.5 10 pbias drain1 vssa} {M6 0.15 6 pbias start vssa}} \
        {cap {C4 32 32 drain1 vssa}} \
        {ptap vssa}]
    return [leaf ott_reference $rows {vcore vssa r1top pbias} 1]
}

# ott_resistor_trim: R1 in 20 um units, common centroid in one row between two dummies
proc resistor_trim {} {
    # Units from the left: 12 of R0, 2 of R4, R2, R1, R2, 2 of R4, 12 of R0, walked as a serpentine
    set chain {}
    for {set i 0} {$i <= 24} {incr i} {lappend chain [expr {$i == 0 ? "r1top" : ($i == 24 ? "seg4" : "ra$i")}]}
    set left {}
    for {set i 0} {$i < 12} {incr i} {
        set n1 [lindex $chain $i]
        set n2 [lindex $chain [expr {$i+1}]]
        lappend left [expr {$i%2 ? [list R0_$i 0.5 20 $n2 $n1] : [list R0_$i 0.5 20 $n1 $n2]}]
    }
    set right {}
    for {set i 12} {$i < 24} {incr i} {
        set n1 [lindex $chain $i]
        set n2 [lindex $chain [expr {$i+1}]]
        lappend right [expr {$i%2 ? [list R0_$i 0.5 20 $n2 $n1] : [list R0_$i 0.5 20 $n1 $n2]}]
    }
    set middle [list {R4_1 0.5 20 rb2 rb1} {R4_0 0.5 20 seg4 rb1} {R2_0 0.5 20 seg2 rc1} {R1_0 0.5 20 seg1 vssa} \
        {R2_1 0.5 20 seg1 rc1} {R4_3 0.5 20 rb3 seg2} {R4_2 0.5 20 rb3 rb2}]
    set row [list res {RD1 0.5 20 vssa vssa} {*}$left {*}$middle {*}[lreverse $right] {RD2 0.5 20 vssa vssa}]
    set rows [list $row \
        {nmos {S4 4 0.13 seg4 rtrim2 seg2} {gap 1} {S2 8 0.13 seg2 rtrim1 seg1} {gap 1} {S1 16 0.13 seg1 rtrim0 vssa}} \
        {ptap vssa}]
    return [leaf ott_resistor_trim $rows {r1top vssa rtrim0 rtrim1 rtrim2}]
}

# ott_mirror_trim: 29 unit fingers and 3 dummies in common centroid, a ring of dummies
proc mirror_trim {} {
    set map {F {iout pbias} 0 {iout gate0} 1 {iout gate1} 2 {iout gate2} 3 {iout gate3} X {* *}}
    set plan {{X F F 3 3 F F F} {F 3 2 0 1 2 3 F} {F 3 2 1 X 2 3 F} {F F F 3 3 F F X}}
    set dummies {}
    for {set c 0} {$c < 10} {incr c} {lappend dummies [list "D@_$c" 0.5 4 * * vcore]}
    set rows [list {ntap vcore} [list pmos {*}[string map {@ T} $dummies]]]
    set r 0
    foreach line $plan {
        set row [list pmos [list DL_$r 0.5 4 * * vcore]]
        set c 0
        foreach u $line {
            lassign [dict get $map $u] drain gate
            lappend row [list "U${u}_${r}_$c" 0.5 4 $drain $gate vcore]
            incr c
        }
        lappend row [list DR_$r 0.5 4 * * vcore]
        lappend rows $row
        incr r
    }
    lappend rows [list pmos {*}[string map {@ B} $dummies]] {ntap vcore}
    set sp {pmos}
    set sn {nmos}
    foreach i {0 1 2 3} {
        lappend sp [list SP$i 0.3 0.5 gate$i itrim$i vcore] {gap 1}
        lappend sn [list SN$i 0.3 0.5 gate$i itrim$i pbias] {gap 1}
    }
    lappend rows $sp $sn {ptap vssa}
    return [leaf ott_mirror_trim $rows {vcore vssa pbias itrim0 itrim1 itrim2 itrim3 iout}]
}

# ott_oscillator: bias, three stages in signal order with their loads, output buffer
proc oscillator {} {
    set p {pmos {MPD 1.5 2 pbias pbias vcore} {MPOFF 0.3 0.13 pbias en vcore} {MIP 0.3 0.13 enb en vcore} {gap 2}}
    set n {nmos {MND 0.5 2 iin iin vssa} {MNOFF 1 0.13 iin enb vssa} {MNM 0.5 2 pbias iin vssa} {MIN 0.3 0.13 enb en vssa} {gap 2}}
    foreach s {1 2 3} input {sense3 sense1 sense2} {
        foreach f {a b c d} {lappend p [list MPS${s}$f 1.5 2 top$s pbias vcore]}
        lappend p [list MPI$s 1 0.13 ring$s $input top$s] [list MTP$s 0.3 0.13 top$s en vcore]
        if {$s != 2} {lappend p [list MH$s 0.3 0.13 ring$s en vcore]}
        lappend p [list MSA${s}P 0.6 0.5 senseb$s ring$s vcore] [list MSB${s}P 0.6 0.13 sense$s senseb$s vcore] {gap 2}
        foreach f {a b c d} {lappend n [list MNS${s}$f 0.5 2 bottom$s iin vssa]}
        lappend n [list MNI$s 0.5 0.13 ring$s $input bottom$s]
        if {$s != 1} {lappend n [list MBN$s 0.3 0.13 bottom$s enb vssa]}
        if {$s == 2} {lappend n {ML2 0.3 0.13 ring2 enb vssa}}
        lappend n [list MSA${s}N 0.3 0.5 senseb$s ring$s vssa] [list MSB${s}N 0.3 0.13 sense$s senseb$s vssa]
        lappend n [list CL$s 5 5 ring$s vssa] {gap 2}
    }
    lappend p {MB2P 1 0.13 buffer sense3 vcore} {MB3P 2 0.13 osc buffer vcore}
    lappend n {MB2N 0.5 0.13 buffer sense3 vssa} {MB3N 1 0.13 osc buffer vssa}
    set rows [list {ntap vcore} $p $n {ptap vssa} {cap {CBN 20 20 iin vssa} {gap 2} {CBP 20 20 vcore pbias}} {ptap vssa}]
    return [leaf ott_oscillator $rows {vcore vssa en iin osc}]
}

# Top cell: the leaves side by side under a bus of the core's nets
proc core {} {
    global track
    set leaves [list ott_reference [reference] ott_resistor_trim [resistor_trim] \
        ott_mirror_trim [mirror_trim] ott_oscillator [oscillator]]
    set rename {ott_mirror_trim {iout iosc} ott_oscillator {iin iosc}}
    set ports {vcore vssa en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc}
    set buses [concat $ports {r1top pbias iosc}]

    cellname create ott_core
    load ott_core
    set ::current ott_core
    set x 0
    set reach {}
    foreach {name result} $leaves {
        lassign $result pinx width
        box $x 0 $x 0
        getcell $name child 0 0
        identify x$name
        dict for {net px} $pinx {
            set top $net
            if {[dict exists $rename $name $net]} {set top [dict get $rename $name $net]}
            dict lappend reach $top [expr {$x+$px}]
        }
        set x [expr {$x+$width+4.0}]
    }
    set k 0
    foreach net $buses {
        set by [expr {1.0+$k*$track}]
        set xs [dict get $reach $net]
        foreach px $xs {
            rect metal4 [expr {$px-0.16}] 0 [expr {$px+0.16}] $by
            via via3 metal3 metal4 $px $by
        }
        if {$net in $ports} {lappend xs [expr {$x+1.0}]}
        rect metal3 [expr {[::tcl::mathfunc::min {*}$xs]-0.2}] [expr {$by-0.2}] \
            [expr {[::tcl::mathfunc::max {*}$xs]+0.2}] [expr {$by+0.2}]
        if {$net in $ports} {
            box [expr {$x+0.6}] [expr {$by-0.16}] [expr {$x+1.16}] [expr {$by+0.16}]
            label $net center metal3
            port make [expr {[lsearch $ports $net]+1}]
        }
        incr k
    }
}

core
select top cell
writeall force
gds write ott_core.gds
quit -noprompt
