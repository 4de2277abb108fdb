# Drawing procedures shared by the block layouts (layout/*.tcl). A block script
# sets its own trunk array before it routes, and names in labelled the nets
# without a trunk that get a label on their strap.

set points {}
set labelled {}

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
    global points trunk reach labelled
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
        if {![info exists trunk($net)] && $net in $labelled} {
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

# Metal4 trunks over each net's reach points, 2 um wide for the nets in wide. The
# nets in ports are labelled as ports, those in internal (or every other net, for
# "*") as plain labels, and the rest not at all.
proc trunks {wide ports internal} {
    global reach
    foreach key [array names reach] {
        lassign [split $key ,] net x
        set ys $reach($key)
        set half [expr {$net in $wide ? 1.0 : 0.5}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.9}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.9}]
        rect m4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        set named [expr {$net in $ports || $net in $internal || $internal eq "*"}]
        if {$named && ![info exists tagged($net)]} {
            tag $net m4 $x [expr {($y0 + $y1) / 2}] [expr {$net in $ports}]
            set tagged($net) 1
        }
    }
}
