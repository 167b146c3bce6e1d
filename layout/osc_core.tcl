# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/osc_core.tcl

# devices as in the schematics: kind, total w, l, fingers, d g s b
array set dev {
    mib  {n 2     2 1 ib ib vss vss}
    mb1  {n 1     8 1 pb ib vss vss}
    mb2  {p 5     2 1 pb pb vdd vdd}
    mb3  {p 5     2 1 nb pb vdd vdd}
    mb4  {n 1.25  2 1 nb nb vss vss}
    m1   {n 3.2   1 2 g1 g1 y vss}
    m3   {p 21.6  1 2 g3 g3 y y}
    m2   {n 8     1 5 dp g1 x vss}
    m4   {p 54    1 5 dn g3 x x}
    m6   {p 20    2 4 g1 pb vdd vdd}
    m8   {n 5     2 4 g3 nb vss vss}
    m10  {p 8     1 4 dp dp vdd vdd}
    m11  {p 7.92  1 4 zp dp vdd vdd}
    m12  {p 1.955 1 1 cn dp vdd vdd}
    m13  {n 1     2 1 cn cn vss vss}
    m14  {n 3.88  2 4 zn cn vss vss}
    m15  {n 4     2 4 dn dn vss vss}
    m16  {n 3.86  2 4 zp dn vss vss}
    m17  {n 0.925 2 1 cp dn vss vss}
    m18  {p 2     1 1 cp cp vdd vdd}
    m19  {p 7.92  1 4 zn cp vdd vdd}

    mep  {p 1     0.5 1 en_hb en_h vdd vdd}
    men  {n 0.5   0.5 1 en_hb en_h vss vss}
    mdp  {p 0.5   100 1 det vss vdd vdd}
    mdn  {n 4     1   1 det vddl vss vss}
    mbp  {p 1     0.5 1 detb det vdd vdd}
    mbn  {n 0.5   0.5 1 detb det vss vss}
    mha  {n 2     0.5 1 a det vss vss}
    mhb  {n 2     0.5 1 b det vss vss}
    mca1 {n 2     0.5 1 a en_hb ca vss}
    mca2 {n 2     0.5 1 ca detb atap vss}
    mcb1 {n 2     0.5 1 b en_hb cb vss}
    mcb2 {n 2     0.5 1 cb detb vcmi vss}

    mnpa {lp 1    0.13 1 nb code vddl vddl}
    mnpb {lp 1    0.13 1 gb dis_l nb vddl}
    mnna {ln 0.5  0.13 1 gb code vss vss}
    mnnb {ln 0.5  0.13 1 gb dis_l vss vss}
    mip  {lp 1    0.13 1 g gb vddl vddl}
    min  {ln 0.5  0.13 1 g gb vss vss}
    ms0  {ln 0.3  0.13 1 bp g vss vss}
    ms1  {ln 0.3  0.13 1 bp g vss vss}
    ms2  {ln 0.5  0.13 1 bp g vss vss}
    ms3  {ln 1    0.13 1 bp g vss vss}
    ms4  {ln 2    0.13 1 bp g vss vss}
    ms5  {ln 4    0.13 1 bp g vss vss}
}

# rppd: r and r3 from x2 and x3, r1 from x1, all to vcmi; segments interdigitated
set res_w 2
set res_l {x2 77 x1 84.7 x3 77}
set res_order {x1 x2 x3 x1 x2 x3 x1 x2 x3 x1 x2 x3 x1 x2 x3 x1 x2 x3 x1 x2 x3 x1}

# cap_cmim units of the arrays: c0, then bits 5 down to 0 of the code, then the fraction
set cap_unit 9.29
set cap_fraction 6.8
set cap_counts {c0 42 bp5 32 bp4 16 bp3 8 bp2 4 bp1 2 bp0 1}
set cap_columns 16
set cap_rows 14
set cap_pitch 11.2

# places of the bits and the fraction, {column first_row units} in each array's own
# columns. Bits 5 and 4 share the middle rows of columns placed about the centre.
# Bits 3 to 0 and the fraction sit at the bottom of an edge column near their
# switches, so that no bottom-plate line passes under another bit's plate and the
# short bits' buses stay short.
set cap_places {
    a {bp5 {{4 3 8} {7 3 8} {8 3 8} {11 3 8}} bp4 {{3 3 8} {12 3 8}} bp3 {{15 0 8}}
       bp0 {{0 0 1}} bp1 {{0 1 2}} bp2 {{0 3 4}} frac {{0 7 1}}}
    b {bp5 {{5 3 8} {6 3 8} {9 3 8} {10 3 8}} bp4 {{2 3 8} {13 3 8}} bp3 {{1 0 8}}
       bp0 {{14 0 1}} bp1 {{14 1 2}} bp2 {{14 3 4}} frac {{14 7 1}}}
}

# column whose right-hand gap takes each bit's switch
set cap_switches {a.bp0 -1 a.bp1 0 a.bp2 1 b.bp3 2 a.bp4 4 a.bp5 6 b.bp5 8 b.bp4 9
                  b.bp2 11 b.bp1 12 b.bp0 13 a.bp3 15}

# finger order of each row, bottom row first; | starts a new group
set cccii_rows {
    {n {mib | mb1 | m8 m8 mb4 m8 m8 | m14 m14 m13 m14 m14} vss}
    {n {m15 m16 m15 m16 m17 m16 m15 m16 m15 | m2 m2 m1 m2 m1 m2 m2} vss}
    {w {m4 m4 | m3 | m4 | m3 | m4 m4} {}}
    {p {m10 m11 m10 m11 m12 m11 m10 m11 m10 | m19 m19 m18 m19 m19 | m6 m6 mb2 mb3 m6 m6} vdd}
}
set misc_rows {
    {n {men | mbn | mdn | mha | mhb | mca1 mca2 | mcb1 mcb2} vss}
    {p {mep | mbp | mdp} vdd}
}
set bit_rows {
    {ln {mnna mnnb | min} vss}
    {lp {mnpa mnpb | mip} vddl}
    {ln {ms} vss}
}

# routing grid
set track 0.7
set finger_gap 0.5
set group_gap 1.5
set well_gap 3.8
set bus 0.8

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

# vias stacked at one point from one metal level to another
proc stack {x y from to} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        via [lindex $vias [expr {$i - 1}]] $x $y
        if {$i > $from} {via [lindex $layers [expr {$i - 1}]] $x $y 0.2}
    }
}

# one generated cell for each device size, placed by its origin
proc generated {type args} {
    global devcache
    set key "$type $args"
    if {![info exists devcache($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$args
        set devcache($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devcache($key)
}

proc place {def x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
}

# a finger with its poly bottom at ybot; the generator centres the poly on the origin
proc finger {name x ybot} {
    global dev
    lassign $dev($name) kind w l nf
    set type [dict get {n sg13_hv_nmos p sg13_hv_pmos ln sg13_lv_nmos lp sg13_lv_pmos} $kind]
    set wf [g [expr {double($w) / $nf}]]
    set hp [expr {$wf / 2.0 + 0.275}]
    set def [generated $type w $wf l $l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    place $def $x [expr {$ybot + $hp}]
    return [expr {$l / 2.0 + 0.19}]
}

# straight stubs from terminals to horizontal tracks, one level for each net
proc tracks {terms levels y0 step spinex} {
    set nets {}
    foreach t $terms {
        lassign $t net x y
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    foreach net $nets {
        set ty [expr {$y0 + [lsearch $levels $net] * $step}]
        set xs {}
        if {[dict exists $spinex $net]} {
            lappend xs [dict get $spinex $net]
            via via2 [dict get $spinex $net] $ty
        }
        foreach t $terms {
            lassign $t n x y
            if {$n ne $net} continue
            lappend xs $x
            wire metal1 $x $y $x [expr {$ty + ($ty > $y ? 0.1 : -0.1)}]
            via via1 $x $ty
        }
        wire metal2 [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
    }
}

# tie strip along a row: p+ to the substrate, or n+ in the row's well
proc tie {kind x1 x2 y spinex net} {
    lassign [dict get {n {hvpsd hvpsc} p {hvnsd hvnsc} ln {psd psc} lp {nsd nsc}} $kind] diff cont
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

# rows of fingers with their tracks; the nets in spines get metal3 spines at the left,
# and ports run to the top or bottom edge
proc block {cell rows spines ports {rename {}} {spine 1.0}} {
    global dev track finger_gap group_gap well_gap
    load $cell -force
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
        lassign $r kind order tienet
        set order [string map $rename $order]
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
        set ysd [expr {$ytop + 0.9}]

        set x $x0
        set terms {}
        set gterms {}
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
            set off [finger $name $x $ybot]
            lappend terms [list $d [expr {$x - $off}] [expr {$ybot + 0.65}]]
            lappend terms [list $s [expr {$x + $off}] [expr {$ybot + 0.65}]]
            lappend gterms [list $gt $x [expr {$ybot + 0.08}]]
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
                lappend terms [list $b [expr {$xt + 0.25}] [expr {$ybot + 0.65}]]
            }
            set xend [expr {$xend + 1.1}]
        } else {
            if {$kind eq "p" || $kind eq "lp"} {
                rect nwell [expr {$x0 - 0.62}] [expr {$ytie - 0.87}] [expr {$xend + 0.62}] [expr {$ytop + 0.44}]
            }
            tie $kind $x0 $xend $ytie $spinex $tienet
            dict lappend spans $tienet $ytie
        }

        tracks $gterms $gates $ygate [expr {-$track}] $spinex
        tracks $terms $sd $ysd $track $spinex
        foreach net $sd {dict lappend spans $net [expr {$ysd + [lsearch $sd $net] * $track}]}
        foreach net $gates {dict lappend spans $net [expr {$ygate - [lsearch $gates $net] * $track}]}
        set y [expr {$ysd + ([llength $sd] - 1) * $track + 0.8}]
        set xmax [expr {max($xmax, $xend)}]
    }

    set top [expr {$y + 0.5}]
    dict for {net ys} $spans {
        if {![dict exists $spinex $net]} continue
        set x [dict get $spinex $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "top"} {set y2 $top} else {set y1 0}
        }
        wire metal3 $x $y1 $x $y2
    }
    return [list $cell $spinex $top [expr {$xmax + 0.5}]]
}

# rppd segments in one row inside a substrate ring, linked by tracks above and below,
# with a shorted dummy at each end
proc resistors {} {
    global res_w res_l res_order
    load res -force
    set pitch 3.0
    set spines {x1 x2 x3 vcmi vss}
    foreach net $spines i {0 1 2 3 4} {dict set spinex $net [expr {0.5 + $i}]}
    set order [concat dummy $res_order dummy]
    set x0 [expr {[llength $spines] + 3.0}]

    # segment lengths
    set lmax 0
    dict for {net total} $res_l {
        set n [llength [lsearch -all $order $net]]
        dict set seg $net [g [expr {double($total) / $n}]]
        set lmax [expr {max($lmax, [dict get $seg $net])}]
    }
    dict set seg dummy [dict get $seg x2]
    set ytrack0 3.0
    set ybody [expr {$ytrack0 + 7 * 0.7 + 1.0 + $lmax / 2.0 + 0.45}]
    set ytop0 [expr {$ybody + $lmax / 2.0 + 0.45 + 1.0}]

    # bodies and their ends
    set i 0
    foreach net $order {
        set x [expr {$x0 + $i * $pitch}]
        set l [dict get $seg $net]
        place [generated rppd w $res_w l $l bar 0 guard 0 vias 0] $x $ybody
        dict lappend ends $net [list $x [expr {$ybody + $l / 2.0 + 0.24}] [expr {$ybody - $l / 2.0 - 0.24}]]
        incr i
    }
    set xend [expr {$x0 + ($i - 1) * $pitch}]

    # series chains: the start at the bottom, links alternately above and below
    foreach net {x1 x2 x3} level {0 1 2} {
        set segs [dict get $ends $net]
        set n [llength $segs]
        set runs [list [list $net [lindex $segs 0 0] [lindex $segs 0 2] bottom [expr {3 + $level}]]]
        for {set k 0} {$k < $n - 1} {incr k} {
            lassign [lindex $segs $k] xa ta ba
            lassign [lindex $segs [expr {$k + 1}]] xb tb bb
            if {$k % 2 == 0} {
                lappend runs [list link $xa $ta top $level $xb $tb]
            } else {
                lappend runs [list link $xa $ba bottom $level $xb $bb]
            }
        }
        lassign [lindex $segs end] xl tl bl
        if {$n % 2 == 1} {
            lappend runs [list vcmi $xl $tl top 3]
        } else {
            lappend runs [list vcmi $xl $bl bottom 6]
        }
        foreach run $runs {
            lassign $run kind xa ya side level xb yb
            set ty [expr {$side eq "top" ? $ytop0 + $level * 0.7 : $ytrack0 + (6 - $level) * 0.7}]
            wire metal1 $xa $ya $xa [expr {$ty + ($side eq "top" ? 0.1 : -0.1)}]
            via via1 $xa $ty
            if {$kind eq "link"} {
                wire metal1 $xb $yb $xb [expr {$ty + ($side eq "top" ? 0.1 : -0.1)}]
                via via1 $xb $ty
                wire metal2 $xa $ty $xb $ty
            } else {
                wire metal2 [dict get $spinex $kind] $ty $xa $ty
                via via2 [dict get $spinex $kind] $ty
                dict lappend spans $kind $ty
            }
        }
    }

    # substrate ring to vss; the dummies end on it
    set rx1 [expr {$x0 - 2.0}]
    set rx2 [expr {$xend + 2.0}]
    set ry1 [expr {$ytrack0 - 1.2}]
    set ry2 [expr {$ytop0 + 3 * 0.7 + 1.2}]
    foreach {a b c d} [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.5}] $rx1 [expr {$ry2 - 0.5}] $rx2 $ry2 \
                           $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2 [expr {$rx2 - 0.5}] $ry1 $rx2 $ry2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        rect metal1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
    }
    foreach d [dict get $ends dummy] side {-1 1} {
        lassign $d x t b
        set edge [expr {$side < 0 ? $rx1 + 0.25 : $rx2 - 0.25}]
        wire metal1 $x $t $edge $t
        wire metal1 $x $b $edge $b
    }
    set vy [expr {($ry1 + $ry2) / 2.0}]
    wire metal1 [dict get $spinex vss] $vy $rx1 $vy
    stack [dict get $spinex vss] $vy 1 3
    dict lappend spans vss $vy

    dict for {net ys} $spans {
        set x [dict get $spinex $net]
        wire metal3 $x 0 $x [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    return [list res $spinex [expr {$ry2 + 0.5}] [expr {$rx2 + 0.5}]]
}

# c1 and c2 interleaved by columns in one common-centroid array inside a ring of shorted
# dummies; bottom plates go down metal4 lines to metal2 buses, top plates up each column
# to one bus for each array
proc capacitors {} {
    global cap_unit cap_fraction cap_counts cap_columns cap_rows cap_pitch cap_places cap_switches bus
    load caps -force
    set unit [generated cap_cmim w $cap_unit l $cap_unit]
    set part [generated cap_cmim w $cap_fraction l $cap_fraction]
    set p $cap_pitch
    set nc $cap_columns
    set nr $cap_rows
    set lines {vss bp0 bp1 bp2 bp3 bp4 bp5}

    # bus rows ordered so that the buses of bits 4 and 5, which run under the middle
    # of the array, have a short bus from an edge column between them
    set buses {vss a.bp4 a.bp0 a.bp5 b.bp3 b.bp4 a.bp1 b.bp5 a.bp2 a.bp3 b.bp0 b.bp1 b.bp2}
    set ya [expr {[llength $buses] * $bus + 2.0}]

    # columns of c2 (top plate a) and c1 (b)
    for {set c 0} {$c < $nc} {incr c} {
        dict set side $c [expr {($c % 4 == 0 || $c % 4 == 3) ? "a" : "b"}]
    }

    # bits and the fraction where cap_places puts them, shorted spares in row 0
    # for what c0 leaves, nearest the centre first, and c0 in the rest
    set what {}
    foreach {arr nets} $cap_places {
        foreach {net runs} $nets {
            foreach run $runs {
                lassign $run c r0 n
                for {set r $r0} {$r < $r0 + $n} {incr r} {dict set what [list $c $r] [list $arr $net]}
            }
        }
    }
    set nc0 [lindex $cap_counts 1]
    foreach arr {a b} {
        set free {}
        set bottom {}
        for {set c 0} {$c < $nc} {incr c} {
            if {[dict get $side $c] ne $arr} continue
            for {set r 0} {$r < $nr} {incr r} {
                if {[dict exists $what [list $c $r]]} continue
                lappend free [list $c $r]
                if {$r == 0} {lappend bottom [list [format %08.3f [expr {abs($c - ($nc - 1) / 2.0)}]] $c]}
            }
        }
        set nspare [expr {[llength $free] - $nc0}]
        if {$nspare < 0 || $nspare > [llength $bottom]} {error "array $arr: $nspare spares for [llength $bottom] places in row 0"}
        foreach q [lrange [lsort $bottom] 0 [expr {$nspare - 1}]] {dict set what [list [lindex $q 1] 0] [list $arr spare]}
        foreach q $free {
            if {![dict exists $what $q]} {dict set what $q [list $arr c0]}
        }
    }

    # units and their bottom-plate vias
    for {set c -1} {$c <= $nc} {incr c} {
        for {set r -1} {$r <= $nr} {incr r} {
            set x [expr {($c + 1.5) * $p}]
            set y [expr {$ya + ($r + 1.5) * $p}]
            if {[dict exists $what [list $c $r]]} {
                lassign [dict get $what [list $c $r]] arr net
            } else {
                set arr ring
                set net ring
            }
            place [expr {$net eq "frac" ? $part : $unit}] $x $y
            set line [expr {[lsearch $lines $net] < 0 ? 0 : [lsearch $lines $net]}]
            set lx [expr {$x - 3.6 + 1.2 * $line}]
            via via4 $lx $y
            set key [expr {$line == 0 ? "vss" : "$arr.[lindex $lines $line]"}]
            dict lappend drops "$c $key" $lx $y

            # dummies tie their top plate to the bottom plate on the outer side
            if {$arr eq "ring"} {
                if {$r == -1 || $r == $nr} {
                    set s [expr {$r == -1 ? -1 : 1}]
                    rect metal5 [expr {$x - 0.85}] [expr {$y + $s * 5.0}] [expr {$x + 0.85}] [expr {$y + $s * 6.71}]
                    rect metal6 [expr {$x - 0.85}] [expr {$y + $s * 3.96}] [expr {$x + 0.85}] [expr {$y + $s * 6.93}]
                    via via5 $x [expr {$y + $s * 6.3}] 0.31
                } else {
                    set s [expr {$c == -1 ? -1 : 1}]
                    rect metal5 [expr {$x + $s * 5.0}] [expr {$y - 0.85}] [expr {$x + $s * 6.71}] [expr {$y + 0.85}]
                    rect metal6 [expr {$x + $s * 3.96}] [expr {$y - 0.85}] [expr {$x + $s * 6.93}] [expr {$y + 0.85}]
                    via via5 [expr {$x + $s * 6.3}] $y 0.31
                }
            } elseif {$net eq "spare"} {
                via via6 $x $y 0.95
                via via6 $x [expr {$y - $p}] 0.95
                wire metal7 $x [expr {$y - $p}] $x $y 1.5
            } else {
                dict lappend column $c $y
            }
        }
    }

    # metal4 lines down to their buses
    dict for {key pts} $drops {
        lassign $key c net
        set k [lsearch $buses $net]
        set by [expr {1.0 + $k * $bus}]
        set lx [lindex $pts 0]
        set ys {}
        foreach {px py} $pts {lappend ys $py}
        wire metal4 $lx $by $lx [expr {[tcl::mathfunc::max {*}$ys]}]
        stack $lx $by 2 4
        dict lappend busx $net $lx
    }

    # top plates: topmetal1 bridges down each column; from its top unit a topmetal2 strip
    # over the dummy, ending on a topmetal1 bus for c2 and passing over it to a topmetal2 bus for c1
    set ytop [expr {$ya + ($nr + 1.5) * $p}]
    set yabus [expr {$ytop + 10.2}]
    set ybbus [expr {$yabus + 5.0}]
    for {set c 0} {$c < $nc} {incr c} {
        set x [expr {($c + 1.5) * $p}]
        set ys [lsort -real [dict get $column $c]]
        wire metal6 $x [lindex $ys 0] $x [lindex $ys end] 1.0
        via via6 $x [lindex $ys end] 0.95
        if {[dict get $side $c] eq "a"} {
            wire metal7 $x [lindex $ys end] $x $yabus 1.5
            via via6 $x $yabus 0.95
        } else {
            wire metal7 $x [lindex $ys end] $x $ybbus 1.5
        }
    }
    wire metal6 [expr {0.5 * $p}] $yabus [expr {($nc + 1.5) * $p}] $yabus 1.5
    wire metal7 [expr {0.5 * $p}] $ybbus [expr {($nc + 1.5) * $p}] $ybbus 1.5

    # bottom-plate buses, each bit's from its switch's riser to its farthest line
    dict for {net xs} $busx {
        set k [lsearch $buses $net]
        set by [expr {1.0 + $k * $bus}]
        if {$net eq "vss"} {
            wire metal2 0 $by [expr {($nc + 1.5) * $p + 2.0}] $by
        } else {
            lappend xs [riser $net]
            wire metal2 [tcl::mathfunc::min {*}$xs] $by [tcl::mathfunc::max {*}$xs] $by
        }
    }
    return [list caps $buses $yabus $ybbus [expr {($nc + 2) * $p}] [expr {$ybbus + 1.5}]]
}

# x of the metal3 riser from a bit's switch, in the gap right of its slot's column
proc riser {net} {
    global cap_pitch cap_switches
    return [expr {([dict get $cap_switches $net] + 1.5) * $cap_pitch + 5.6}]
}

# a port spine of a block run on metal3 to its bus, with the via on the bus
proc drop {x y1 y2} {
    wire metal3 $x $y1 $x $y2
    via via3 $x $y2
}

proc label_port {net x y type} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c $type
    port make
}

proc osc_core {} {
    global cccii_rows misc_rows bit_rows cap_pitch bus

    set cc [block cccii $cccii_rows {y x zp zn ib vdd vss g1 g3 dp dn pb nb cn cp} \
        {y bottom x bottom zp bottom zn bottom ib bottom vdd bottom vss bottom}]
    set misc [block misc $misc_rows {a b atap vcmi en_h vddl vdd vss en_hb det detb} \
        {a top b top atap top vcmi top en_h top vddl top vdd top vss top}]
    for {set k 0} {$k < 6} {incr k} {
        set bit($k) [block bit$k $bit_rows {code dis_l vddl vss gb g bp} \
            {code bottom dis_l bottom vddl bottom vss bottom bp top} [list ms ms$k] 0.7]
    }
    set res [resistors]
    lassign [capacitors] caps capbuses yabus ybbus capw caph
    load osc_core -force

    # logic channel, the gate cells under the array, the array
    set logic {code0 code1 code2 code3 code4 code5 dis_l vddl vss}
    set ybit [expr {1.0 + [llength $logic] * $bus + 1.0}]
    set hbit 0
    for {set k 0} {$k < 6} {incr k} {set hbit [expr {max($hbit, [lindex $bit($k) 2])}]}
    set ycaps [expr {$ybit + $hbit + 1.5}]
    place $caps 0 $ycaps

    foreach arr {a b} {
        for {set k 0} {$k < 6} {incr k} {
            lassign $bit($k) cell spx top
            set xb [expr {[riser $arr.bp$k] - [dict get $spx bp]}]
            place $cell $xb $ybit
            set ybus [expr {$ycaps + 1.0 + [lsearch $capbuses $arr.bp$k] * $bus}]
            wire metal3 [expr {$xb + [dict get $spx bp]}] [expr {$ybit + $top}] [expr {$xb + [dict get $spx bp]}] $ybus
            via via2 [expr {$xb + [dict get $spx bp]}] $ybus
            foreach net {code dis_l vddl vss} {
                set name [expr {$net eq "code" ? "code$k" : $net}]
                drop [expr {$xb + [dict get $spx $net]}] $ybit [expr {1.0 + [lsearch $logic $name] * $bus}]
            }
        }
    }

    # main channel above the array
    set main {a vcmi b x1 x2 x3 atap ib1 ib2 ib3 en_h vdd vss vddl}
    set ymain [expr {$ycaps + $caph + 1.5}]
    foreach net $main k [lsort -integer [lsearch -all $main *]] {dict set mainy $net [expr {$ymain + 0.5 + $k * $bus}]}
    set yabove [expr {$ymain + [llength $main] * $bus + 1.0}]

    # conveyors and the resistors above the channel, the clamps beside the array
    lassign $cc cell spx top ccw
    set x 0
    foreach pins {
        {y a x x1 zp a zn vcmi ib ib1 vdd vdd vss vss}
        {y a x x2 zp b zn a ib ib2 vdd vdd vss vss}
        {y b x x3 zp vcmi zn a ib ib3 vdd vdd vss vss}
    } {
        place $cell $x $yabove
        dict for {port net} $pins {
            drop [expr {$x + [dict get $spx $port]}] $yabove [dict get $mainy $net]
            dict lappend mainx $net [expr {$x + [dict get $spx $port]}]
        }
        set x [expr {$x + $ccw + 2.0}]
    }
    lassign $misc cell spx top
    set xmisc [expr {$capw + 4.0}]
    set ymisc [expr {$ymain - 1.0 - $top}]
    place $cell $xmisc $ymisc
    foreach net {a b atap vcmi en_h vddl vdd vss} {
        drop [expr {$xmisc + [dict get $spx $net]}] [expr {$ymisc + $top}] [dict get $mainy $net]
        dict lappend mainx $net [expr {$xmisc + [dict get $spx $net]}]
    }
    lassign $res cell spx top
    set xres [expr {max($x, $xmisc + 12.0)}]
    place $cell $xres $yabove
    foreach net {x1 x2 x3 vcmi vss} {
        drop [expr {$xres + [dict get $spx $net]}] $yabove [dict get $mainy $net]
        dict lappend mainx $net [expr {$xres + [dict get $spx $net]}]
    }

    # top plates up into the channel: a on topmetal1, b on topmetal2
    set xa [expr {$cap_pitch}]
    wire metal6 $xa [expr {$ycaps + $yabus}] $xa [dict get $mainy a] 1.0
    via via5 $xa [dict get $mainy a] 0.31
    via metal5 $xa [dict get $mainy a] 0.4
    via via4 $xa [dict get $mainy a]
    dict lappend mainx a $xa
    set xb [expr {$capw - $cap_pitch}]
    wire metal7 $xb [expr {$ycaps + $ybbus}] $xb [dict get $mainy b] 1.5
    via via6 $xb [dict get $mainy b] 0.95
    via metal6 $xb [dict get $mainy b] 1.0
    via via5 $xb [dict get $mainy b] 0.31
    via metal5 $xb [dict get $mainy b] 0.4
    via via4 $xb [dict get $mainy b]
    dict lappend mainx b $xb

    # buses, the supply links at the left edge, port labels
    foreach net $logic k [lsort -integer [lsearch -all $logic *]] {
        wire metal4 -6.0 [expr {1.0 + $k * $bus}] $capw [expr {1.0 + $k * $bus}]
        label_port $net -5.8 [expr {1.0 + $k * $bus}] metal4
    }
    dict lappend mainx vss -3.0
    dict lappend mainx vddl -4.0
    dict for {net y} $mainy {
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $mainx $net]] - 0.3}]
        wire metal4 $x1 $y [expr {[tcl::mathfunc::max {*}[dict get $mainx $net]] + 0.3}] $y
        if {[lsearch {x1 x2 x3 vddl} $net] < 0} {label_port $net $x1 $y metal4}
    }
    foreach net {vss vddl} x {-3.0 -4.0} {
        set y1 [expr {1.0 + [lsearch $logic $net] * $bus}]
        wire metal3 $x $y1 $x [dict get $mainy $net]
        via via3 $x $y1
        via via3 $x [dict get $mainy $net]
    }
    set yv [expr {$ycaps + 1.0}]
    wire metal2 -3.0 $yv 0.5 $yv
    via via2 -3.0 $yv
}

osc_core
select top cell
file mkdir build/gds
gds write build/gds/osc_core.gds
quit -noprompt
