# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/osc_core.tcl

# conveyor devices as in cccii.spice: kind, total w, l, fingers, d g s b
array set dev {
    mib {n 2     2 1 ib ib vss vss}
    mb1 {n 1     8 1 pb ib vss vss}
    mb2 {p 5     2 1 pb pb vdd vdd}
    mb3 {p 5     2 1 nb pb vdd vdd}
    mb4 {n 1.25  2 1 nb nb vss vss}
    m1  {n 3.2   1 2 g1 g1 y vss}
    m3  {p 21.6  1 2 g3 g3 y y}
    m2  {n 8     1 5 dp g1 x vss}
    m4  {p 54    1 5 dn g3 x x}
    m6  {p 20    2 4 g1 pb vdd vdd}
    m8  {n 5     2 4 g3 nb vss vss}
    m10 {p 8     1 4 dp dp vdd vdd}
    m11 {p 7.92  1 4 zp dp vdd vdd}
    m12 {p 1.955 1 1 cn dp vdd vdd}
    m13 {n 1     2 1 cn cn vss vss}
    m14 {n 3.88  2 4 zn cn vss vss}
    m15 {n 4     2 4 dn dn vss vss}
    m16 {n 3.86  2 4 zp dn vss vss}
    m17 {n 0.925 2 1 cp dn vss vss}
    m18 {p 2     1 1 cp cp vdd vdd}
    m19 {p 7.92  1 4 zn cp vdd vdd}
}

# finger order of each conveyor row, bottom row first; | starts a new group
set rows {
    {n {mib | mb1 | m8 m8 mb4 m8 m8 | m14 m14 m13 m14 m14}}
    {n {m15 m16 m15 m16 m17 m16 m15 m16 m15 | m2 m2 m1 m2 m1 m2 m2}}
    {w {m4 m4 | m3 | m4 | m3 | m4 m4}}
    {p {m10 m11 m10 m11 m12 m11 m10 m11 m10 | m19 m19 m18 m19 m19 | m6 m6 mb2 mb3 m6 m6}}
}
set ports {y x zp zn ib vdd vss}
set spines {y x zp zn ib vdd vss g1 g3 dp dn pb nb cn cp}

# routing grid
set track 0.7
set spine 1.0
set finger_gap 0.5
set group_gap 1.5
set well_gap 3.8

proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return [format %.3fum [g $v]]}

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {type x1 y1 x2 y2 {half 0.15}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $type [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# one generated cell for each device size, placed by its origin
proc device {type w l} {
    global devcache
    set key "$type $w $l"
    if {![info exists devcache($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch w $w l $l nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set devcache($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devcache($key)
}

proc place {def x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    if {$orient != 0} {rotate $orient}
}

# a finger with its poly bottom at ybot; the generator centres the poly on the origin
proc finger {name x ybot} {
    global dev
    lassign $dev($name) kind w l nf
    set type [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set wf [g [expr {double($w) / $nf}]]
    set hp [expr {$wf / 2.0 + 0.275}]
    place [device $type $wf $l] $x [expr {$ybot + $hp}]
    return [list [expr {$l / 2.0 + 0.19}] [expr {$ybot + $wf + 0.37}]]
}

# straight stubs from terminals to horizontal tracks, each on its own level
proc tracks {terms levels y0 step spinex} {
    set nets {}
    foreach t $terms {
        lassign $t net x y
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    foreach net $nets {
        set k [lsearch $levels $net]
        set ty [expr {$y0 + $k * $step}]
        set xs [list [dict get $spinex $net]]
        foreach t $terms {
            lassign $t n x y
            if {$n ne $net} continue
            lappend xs $x
            set end [expr {$ty + ($ty > $y ? 0.1 : -0.1)}]
            wire metal1 $x $y $x $end
            via via1 $x $ty
        }
        wire metal2 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
        via via2 [dict get $spinex $net] $ty
    }
}

# tie strip along a row: p+ to the substrate or n+ in the row's well
proc tie {kind x1 x2 y spinex net} {
    set diff [expr {$kind eq "n" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$kind eq "n" ? "hvpsc" : "hvnsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.18}] [expr {$x2 - 0.07}] [expr {$y + 0.18}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.18}] [expr {$x2 - 0.02}] [expr {$y + 0.18}]
    set sx [dict get $spinex $net]
    wire metal1 $sx $y $x1 $y
    via via1 $sx $y
    via via2 $sx $y
    via metal2 $sx $y 0.2
}

proc row_nets {names} {
    global dev
    set sd {}
    set gates {}
    foreach name $names {
        lassign $dev($name) kind w l nf d gt s
        foreach n [list $d $s] {if {[lsearch $sd $n] < 0} {lappend sd $n}}
        if {[lsearch $gates $gt] < 0} {lappend gates $gt}
    }
    return [list $sd $gates]
}

proc cccii_cell {} {
    global dev rows spines ports track spine finger_gap group_gap well_gap
    load cccii -force
    set spinex {}
    set i 0
    foreach net $spines {
        dict set spinex $net [expr {0.5 + $i * $spine}]
        incr i
    }
    set x0 [expr {[llength $spines] * $spine + 1.0}]
    set spans {}
    set y 0.0
    set xmax 0

    foreach r $rows {
        lassign $r kind order
        set names [lsearch -all -inline -not $order |]
        lassign [row_nets $names] sd gates
        set ng [llength $gates]
        set tall 0
        foreach name $names {
            lassign $dev($name) k w l nf
            set tall [expr {max($tall, double($w) / $nf)}]
        }

        # tie strip, gate tracks, fingers, drain and source tracks
        set ytie [expr {$y + 0.5}]
        set ygate [expr {$ytie + 1.0 + ($ng - 1) * $track}]
        set ybot [expr {$ygate + 0.6}]
        set ytop [expr {$ybot + $tall + 0.55}]
        set ysd [expr {$ytop + 0.6}]
        if {$kind eq "p"} {set ysd [expr {$ysd + 0.3}]}

        set x $x0
        set terms {}
        set gterms {}
        set prev ""
        set group {}
        set groups {}
        foreach name $order {
            if {$name eq "|"} {
                set x [expr {$x + ($kind eq "w" ? $well_gap : $group_gap)}]
                lappend groups $group
                set group {}
                continue
            }
            lassign $dev($name) k w l nf d gt s b
            set x [expr {$x + $l / 2.0 + 0.34}]
            lassign [finger $name $x $ybot] off ysd_dev
            lappend terms [list $d [expr {$x - $off}] [expr {$ybot + 0.65}]]
            lappend terms [list $s [expr {$x + $off}] [expr {$ybot + 0.65}]]
            lappend gterms [list $gt $x [expr {$ybot + 0.15}]]
            lappend group [list $x $l $b]
            set x [expr {$x + $l / 2.0 + 0.34 + $finger_gap}]
        }
        lappend groups $group
        set xend [expr {$x - $finger_gap}]

        # wells of the body-tied groups, each with its own tap beside it
        if {$kind eq "w"} {
            foreach grp $groups {
                lassign [lindex $grp 0] xa la b
                lassign [lindex $grp end] xb lb
                set wl [expr {$xa - $la / 2.0 - 0.34 - 0.62}]
                set xt [expr {$xb + $lb / 2.0 + 0.34 + 0.6}]
                set wr [expr {$xt + 0.5 + 0.62}]
                rect nwell $wl [expr {$ybot - 0.25}] $wr [expr {$ytop + 0.44}]
                rect hvnsd $xt [expr {$ybot + 0.37}] [expr {$xt + 0.5}] [expr {$ytop - 0.18}]
                rect hvnsc [expr {$xt + 0.07}] [expr {$ybot + 0.44}] [expr {$xt + 0.43}] [expr {$ytop - 0.25}]
                rect metal1 [expr {$xt + 0.07}] [expr {$ybot + 0.39}] [expr {$xt + 0.43}] [expr {$ytop - 0.2}]
                lappend terms [list $b [expr {$xt + 0.25}] [expr {$ybot + 0.5}]]
            }
            set xend [expr {$xend + 1.1}]
        } elseif {$kind eq "p"} {
            rect nwell [expr {$x0 - 0.62}] [expr {$ytie - 0.25 - 0.62}] [expr {$xend + 0.62}] [expr {$ytop + 0.44}]
            tie p $x0 $xend $ytie $spinex vdd
        } else {
            tie n $x0 $xend $ytie $spinex vss
        }

        tracks $gterms $gates $ygate [expr {-$track}] $spinex
        tracks $terms $sd $ysd $track $spinex
        foreach net $sd {dict lappend spans $net [expr {$ysd + [lsearch $sd $net] * $track}]}
        foreach net $gates {dict lappend spans $net [expr {$ygate - [lsearch $gates $net] * $track}]}
        foreach net [list vss vdd] {
            if {($kind eq "n" && $net eq "vss") || ($kind eq "p" && $net eq "vdd")} {dict lappend spans $net $ytie}
        }
        set y [expr {$ysd + ([llength $sd] - 1) * $track + 0.8}]
        set xmax [expr {max($xmax, $xend)}]
    }

    # spines; the ports run up to the top edge
    set top [expr {$y + 0.5}]
    dict for {net ys} $spans {
        set x [dict get $spinex $net]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[lsearch $ports $net] >= 0} {set y2 $top}
        wire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] $x [expr {$y2 + 0.2}]
    }
    return [list $spinex $top $xmax]
}
