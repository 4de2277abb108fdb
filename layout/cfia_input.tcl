# cfia_input layout, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cfia_input.tcl
# Sources and drains meet Metal3 straps across each row, gates meet Metal3 tracks
# above it, and Metal4 trunks join the rows, "1" nets left and "2" nets right.

set out build/layout
file mkdir $out
cd $out
load cfia_input -force
box values 0 0 0 0

proc snap {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# place a generated cell with its origin at x y
proc put {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [snap [expr {$x - ($x1 - $x0) / 2.0}]]um [snap [expr {$y - ($y1 - $y0) / 2.0}]]um
    select clear
}

# trunk x per net
array set trunk {
    G1 {-80} INP {-72} S1 {-64} D1 {-56} O1 {-48} VSS {-40 40} VDD {-32 32}
    G2 {80}  INN {72}  S2 {64}  D2 {56}  O2 {48}  TAIL {0} KICK {0}
}
set points {}

proc tag {name layer x y {port 1}} {
    pad $layer $x $y 0.2 0.2
    label $name c $layer
    if {$port} { select area label; port make; select clear }
}

# MOS piece: a gate net per finger, a net per source/drain stripe, the guard ring's net.
# Dummies are end fingers whose gate and stripes share one net.
proc mos {name gen x y w l gates stripes ring} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    put $name $gen $x $y w $w l $l nf $nf conn_gates 0 topc 1 botc 1 guard 1
    set half [expr {$w / 2.0 - 0.03}]
    set j 0
    foreach net $stripes {
        set offset [expr {$j - $nf / 2.0}]
        set xs [expr {$x + $offset * $pitch}]
        # contacts of a narrow finger carry too little Metal1 (M1.d), so widen them outward
        if {$w < 0.5} {
            set outward [expr {$offset > 0 ? 0.25 : -0.25}]
            rect m1 [expr {min($xs - 0.08, $xs + $outward)}] [expr {$y - 0.14}] [expr {max($xs + 0.08, $xs + $outward)}] [expr {$y + 0.14}]
        }
        lappend ::points [list $net s $xs [expr {$y - $half}] [expr {$y + $half}] [expr {0.03 * ($offset > 0) - 0.03 * ($offset < 0)}]]
        incr j
    }
    set k 0
    foreach net $gates {
        set top [expr {$y + $w / 2.0 + 0.22}]
        lappend ::points [list $net g [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $top $top]
        incr k
    }
    foreach side {-1 1} {
        set xr [expr {$x + $side * ($nf * $pitch / 2.0 + 0.51)}]
        lappend ::points [list $ring r $xr [expr {$y - $w / 2.0 - 0.6}] [expr {$y + $w / 2.0 + 0.6}] 0]
    }
}

# join the row's points to their straps (nets with y) and tracks, then to the trunks.
# A net given two y values takes the first left of the axis and the second right of it.
proc route {straps tracks} {
    global points trunk reach
    foreach point $points {
        lassign $point net kind x y0 y1 shift
        if {$kind eq "g"} {
            set y [side [dict get $tracks $net] $x]
            rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y + 0.2}]
        } else {
            set y [side [dict get $straps $net] $x]
            set from [expr {min(max($y, $y0), $y1)}]
            if {$kind eq "r"} {
                pad m1 $x $from 0.24 0.6
                pad via1 $x $from 0.2 0.4
                pad m2 $x $from 0.3 0.6
            }
            # a stripe stub keeps clear of the gate pad between the stripes
            if {abs($from - $y) > 0.01} {
                set xstub [expr {$x + $shift}]
                rect m2 [expr {$xstub - 0.1}] [expr {min($from, $y) - 0.2}] [expr {$xstub + 0.1}] [expr {max($from, $y) + 0.2}]
            }
        }
        pad via2 $x $y 0.2 0.3
        lappend span($net,$y) $x
    }

    # crossings at the axis
    set crossed {}
    foreach {net ys} [concat $straps $tracks] {
        if {[llength $ys] == 2 && [lindex $ys 0] != [lindex $ys 1]} {
            lassign $ys left right
            lappend span($net,$left) -0.8
            lappend span($net,$right) 0.8
            dict lappend crossed $net $left $right
            cross $net $left $right
        }
    }

    foreach key [array names span] {
        lassign [split $key ,] net y
        set xs $span($key)
        set ends {}
        if {[info exists trunk($net)]} {
            foreach xt $trunk($net) {
                if {[far $crossed $net $y $xt]} continue
                lappend ends $xt
            }
        }
        lappend xs {*}$ends
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
        foreach xt $ends {
            pad via3 $xt $y 0.8 0.3
            lappend reach($net,$xt) $y
        }
        if {![info exists trunk($net)] && $net in {VBN RM}} {
            tag $net m3 [expr {[tcl::mathfunc::min {*}$xs] + 0.1}] $y
        }
    }
    set points {}
}

# a trunk on the other side of the axis from a crossing pair's segment
proc far {crossed net y x} {
    if {![dict exists $crossed $net]} { return 0 }
    set ys [dict get $crossed $net]
    set i [lsearch -exact $ys $y]
    if {$i < 0} { return 0 }
    set pair [lrange $ys [expr {$i / 2 * 2}] [expr {$i / 2 * 2 + 1}]]
    expr {[side $pair $x] != $y}
}

proc side {ys x} { lindex $ys [expr {[llength $ys] > 1 && $x > 0}] }

# A pair swaps its two tracks at the axis. The "1" net steps over on Metal2 and
# the "2" net on Metal4, in the same Z shape, so the pair stays a mirror image.
proc cross {net left right} {
    if {[string index $net end] in {1 P}} {
        set layer m2; set via via2
    } else {
        set layer m4; set via via3
    }
    pad $via -0.8 $left 0.2 0.3
    pad $via 0.8 $right 0.2 0.3
    rect $layer -0.95 [expr {$left - 0.2}] 0.15 [expr {$left + 0.2}]
    rect $layer -0.15 [expr {min($left, $right) - 0.2}] 0.15 [expr {max($left, $right) + 0.2}]
    rect $layer -0.15 [expr {$right - 0.2}] 0.95 [expr {$right + 0.2}]
}

# evenly spaced tracks from y upward
proc tracks {y step nets} {
    set d {}
    foreach net $nets { dict set d $net $y; set y [expr {$y + $step}] }
    return $d
}

proc repeat {n net} { lrepeat $n $net }

# tracks for pairs that cross at the axis, "1" net below on the left
proc swapped {d} {
    set out {}
    foreach {first second} [dict keys $d] {
        set low [dict get $d $first]; set high [dict get $d $second]
        dict set out $first [list $low $high]
        dict set out $second [list $high $low]
    }
    return $out
}

# Ms1 Ms2 M5 M6: 11 fingers of 10u each, the replicas' unit, so one finger of each
# device stands alone at a row end and the rest pair up around shared drains.
# The second row is the first turned half round with 1 and 2 swapped.
# Keep the A row below the D row. Magic puts the whole diffusion area of a net on
# one of its fully tied dummies, picked by device order. In the other order S2's
# lands on its Ms dummy (a 190 um2 junction to VDD) and S1's on a Mi dummy (no
# junction), which costs 15 dB of CMRR.
array set unit {A {G1 S1} B {G2 S2} C {O1 O1} D {O2 O2}}
foreach {y left pairs right} {192 A ABBCDBADDC C 210 D DCCBACDAAB B} {
    lassign $unit($left) gate drain
    set gates [list $drain $gate]
    set stripes [list $drain $drain VDD]
    foreach piece [split $pairs ""] {
        lassign $unit($piece) gate drain
        lappend gates $gate $gate
        lappend stripes $drain VDD
    }
    lassign $unit($right) gate drain
    lappend gates $gate $drain
    lappend stripes $drain $drain
    mos ms$y sg13_lv_pmos 0 $y 10 1 $gates $stripes VDD
    route [tracks [expr {$y - 4}] 2 {O1 S1 VDD S2 O2}] [tracks [expr {$y + 6.2}] 0.8 {S1 G1 O1 O2 G2 S2}]
}

# Mi1 Mi2: cross-quad of 30-finger pieces, each in its own well tied to its source
foreach {y left right} {172.0 1 2 152.0 2 1} {
    foreach side {-1 1} n [list $left $right] {
        set in [expr {$n == 1 ? "INP" : "INN"}]
        mos mi${n}_$side sg13_lv_pmos [expr {$side * 40.6}] $y 10 2 \
            [list S$n {*}[repeat 30 $in] S$n] [list S$n {*}[concat {*}[repeat 15 [list S$n D$n]]] S$n S$n] S$n
    }
    # in the lower row both pairs cross the axis, so each swaps tracks there
    if {$left == 1} {
        set straps [dict create D1 [expr {$y - 2}] D2 [expr {$y - 2}] S1 [expr {$y + 2}] S2 [expr {$y + 2}]]
        set gates [dict create INP [expr {$y + 6.2}] INN [expr {$y + 6.2}] S1 [expr {$y + 7}] S2 [expr {$y + 7}]]
    } else {
        set straps [swapped [tracks [expr {$y - 3}] 2 {D1 D2 S1 S2}]]
        set gates [swapped [tracks [expr {$y + 6.2}] 0.8 {INP INN S1 S2}]]
    }
    route $straps $gates
}

# R1: four rppd units, S1 side left, S2 side right, midpoint RM on top.
# It keeps 7u above the Md gate tracks, whose top one is D2, so S1 and S2
# couple into D1 and D2 nearly alike.
set y 139.5
put r1 rppd 0 $y w 2 l 7.45 nx 4 bar 0 guard 1
foreach x {-3.72 -1.24 1.24 3.72} net {S1 S1 S2 S2} {
    lappend points [list RM s $x [expr {$y + 3.965}] [expr {$y + 3.965}] 0]
    lappend points [list $net s $x [expr {$y - 3.965}] [expr {$y - 3.965}] 0]
}
foreach x {-5.28 5.28} { lappend points [list VSS r $x [expr {$y - 3}] [expr {$y + 3}] 0] }
route [dict create RM [expr {$y + 3.965}] S1 [expr {$y - 3.965}] S2 [expr {$y - 3.965}] VSS $y] {}

# Md1 Md2 CN, one finger a piece, order CN Md1 Md2 CN Md2 Md1 CN.
# The dummy beside a drain is tied to that drain.
# CN's 30.7u has no three-way split on the 10 nm grid, so its fingers are 10.23u.
set y 120.0
set x -46.5
foreach piece {CN Md1 Md2 CN Md2 Md1 CN} {
    switch $piece {
        CN  { set w 10.23; set gates {VSS D2 VSS}; set stripes {VSS VSS VSS VSS} }
        Md1 { set w 11.5; set gates {VSS D1 D1}; set stripes {VSS VSS D1 D1} }
        Md2 { set w 11.5; set gates {VSS D1 D2}; set stripes {VSS VSS D2 D2} }
    }
    if {$x > 0} { set gates [lreverse $gates]; set stripes [lreverse $stripes] }
    mos md[incr count] sg13_lv_nmos $x $y $w 4 $gates $stripes VSS
    set x [expr {$x + 15.5}]
}
route [tracks [expr {$y - 2}] 2 {D1 VSS D2}] [tracks [expr {$y + 6.9}] 0.8 {D1 VSS D2}]

# M3 M4: 12 fingers of 12.5u a piece, order M3 M4 M4 M3 M4 M3 M3 M4, which
# puts both centroids on the axis and cancels a quadratic gradient too
set y 100.0
set gates TAIL; set stripes {TAIL TAIL}
foreach {gate drain} {D1 O1 D2 O2 D2 O2 D1 O1 D2 O2 D1 O1 D1 O1 D2 O2} {
    lappend gates {*}[repeat 12 $gate]
    lappend stripes {*}[concat {*}[repeat 6 [list $drain TAIL]]]
}
lappend gates TAIL; lappend stripes TAIL
mos m34 sg13_lv_nmos 0 $y 12.5 1 $gates $stripes VSS
route [tracks [expr {$y - 3}] 2 {O1 TAIL VSS O2}] [tracks [expr {$y + 7.5}] 0.8 {D1 TAIL D2}]

# MT: 40 fingers of 8u, the finger of the bias diode that it mirrors
set y 75.0
mos mt sg13_lv_nmos 0 $y 8 2 [list VSS {*}[repeat 40 VBN] VSS] [list VSS {*}[concat {*}[repeat 20 {VSS TAIL}]] VSS VSS] VSS
route [tracks [expr {$y - 2}] 4 {VSS TAIL}] [tracks [expr {$y + 5.2}] 0.8 {VBN VSS}]

# start-up: MK1 MK3 MK5 MK4 MK2, straps below the row
set y 56.0
mos mk1 sg13_lv_nmos -24 $y 0.5 2 KICK {O1 VSS} VSS
mos mk3 sg13_lv_nmos -12 $y 1 1 D1 {KICK VSS} VSS
mos mk5 sg13_lv_pmos 0 $y 0.3 10 VSS {KICK VDD} VDD
mos mk4 sg13_lv_nmos 12 $y 1 1 D2 {KICK VSS} VSS
mos mk2 sg13_lv_nmos 24 $y 0.5 2 KICK {O2 VSS} VSS
route [tracks [expr {$y - 6.4}] 0.8 {O1 VSS KICK VDD O2}] [tracks [expr {$y + 2.6}] 0.8 {KICK D1 VSS D2}]

# C1 and C2: 3x2 units each, top plates joined above, bottom plates below
set y 10.0
foreach side {-1 1} n {1 2} {
    set x [expr {$side * 56}]
    put c$n cap_cmim $x $y w 26.54 l 26.54 nx 3 ny 2
    set top [expr {$y + 28.34}]
    set bottom [expr {$y - 28.34}]
    # plate tabs reach out to bars kept clear of the plates
    foreach dx {-28.34 0 28.34} {
        rect m6 [expr {$x + $dx - 0.82}] $top [expr {$x + $dx + 0.82}] [expr {$top + 0.6}]
        rect m5 [expr {$x + $dx - 0.5}] [expr {$bottom - 0.6}] [expr {$x + $dx + 0.5}] $bottom
    }
    rect m6 [expr {$x - 29.16}] [expr {$top + 0.6}] [expr {$x + 29.16}] [expr {$top + 2.6}]
    rect m6 [expr {$x - 1.5}] [expr {$top + 0.6}] [expr {$x + 1.5}] [expr {$top + 7}]
    pad via5 $x [expr {$top + 5.5}] 2 2
    pad m5 $x [expr {$top + 5.5}] 2.6 2.6
    pad via4 $x [expr {$top + 5.5}] 1.6 1.6
    lappend reach(D$n,$x) [expr {$top + 5.5}]
    rect m5 [expr {$x - 28.84}] [expr {$bottom - 2.6}] [expr {$x + 28.84}] [expr {$bottom - 0.6}]
    set xv [expr {$side * 40}]
    pad via4 $xv [expr {$bottom - 1.6}] 1.6 1.2
    lappend reach(VSS,$xv) [expr {$bottom - 1.6}]
}

# trunks
foreach key [array names reach] {
    lassign [split $key ,] net x
    set ys $reach($key)
    set wide [expr {$net in {VDD VSS} ? 2.0 : 1.0}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.9}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
    rect m4 [expr {$x - $wide / 2}] $y0 [expr {$x + $wide / 2}] $y1
    if {$net ne "KICK" && ![info exists tagged($net)]} {
        tag $net m4 $x [expr {($y0 + $y1) / 2}] [expr {$net ni {S1 S2 D1 D2 TAIL}}]
        set tagged($net) 1
    }
}

gds write cfia_input.gds
quit -noprompt

