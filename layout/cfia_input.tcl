# cfia_input layout, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cfia_input.tcl
# Sources and drains meet Metal3 straps across each row, gates meet Metal3 tracks
# above it, and Metal4 trunks join the rows, "1" nets left and "2" nets right.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out
load cfia_input -force
box values 0 0 0 0

# trunk x per net
array set trunk {
    S1F {-88} G1 {-80} INP {-72} S1 {-64} D1 {-56} O1 {-48} VSS {-40 40} VDD {-32 32}
    S2F {88}  G2 {80}  INN {72}  S2 {64}  D2 {56}  O2 {48}  TAIL {0} KICK {0}
}
set labelled {VBN RM}

# Ms1 Ms2 M5 M6: 11 fingers of 10u each, the replicas' unit, so one finger of each
# device stands alone at a row end and the rest pair up around shared drains.
# The second row is the first turned half round with 1 and 2 swapped.
# Keep the A row below the D row. Magic puts the whole diffusion area of a net on
# one of its fully tied dummies, picked by device order. In the other order S2's
# lands on its Ms dummy (a 190 um2 junction to VDD) and S1's on a Mi dummy (no
# junction), which costs 15 dB of CMRR.
# S1F and S2F are the S nets as Ms drives them. They meet the Mi side only at
# R1's heads, so the straps that carry Ms's current add no gain error.
array set unit {A {G1 S1F} B {G2 S2F} C {O1 O1} D {O2 O2}}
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
    route [tracks [expr {$y - 4}] 2 {O1 S1F VDD S2F O2}] [tracks [expr {$y + 6.2}] 0.8 {S1F G1 O1 O2 G2 S2F}]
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
# Kelvin heads: on each S head the Mi sources' strap lands on the outer end and
# the Ms drains' strap on the inner end, each by a Metal2 stub of its own. R1's
# current then flows in no strap between the two Mi sources.
set y 139.5
put r1 rppd 0 $y w 2 l 7.45 nx 4 bar 0 guard 1
set head [expr {$y - 3.965}]
foreach x {-3.72 -1.24 1.24 3.72} net {S1 S1 S2 S2} {
    set outward [expr {$x < 0 ? -0.6 : 0.6}]
    lappend points [list RM s $x [expr {$y + 3.965}] [expr {$y + 3.965}] 0]
    lappend points [list $net s [expr {$x + $outward}] $head $head 0]
    lappend points [list ${net}F s [expr {$x - $outward}] $head $head 0]
}
foreach x {-5.28 5.28} { lappend points [list VSS r $x [expr {$y - 3}] [expr {$y + 3}] 0] }
route [dict create RM [expr {$y + 3.965}] S1 [expr {$y - 5.5}] S2 [expr {$y - 5.5}] S1F [expr {$y - 6.7}] S2F [expr {$y - 6.7}] VSS $y] {}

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
trunks {VDD VSS} {G1 G2 INP INN O1 O2 VSS VDD} {S1 S2 D1 D2 TAIL}

gds write cfia_input.gds
quit -noprompt

