# cfia_output layout, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cfia_output.tcl
# Rows as in cfia_input: Metal3 straps and gate tracks, Metal4 trunks. The VGN half
# (SRN, VGN, DP, OUTP) is on the left, the VGP half on the right.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out
load cfia_output -force
box values 0 0 0 0

# trunk x per net, a mirror pair or a symmetric pair
array set trunk {
    ZD {-8 8} Z {-11.5 11.5} ATAIL {-15 15} CAS {-18.5 18.5} net1 {-22 22} net2 {-25.5 25.5}
    DP {-29} DN {29} net6 {-32.5} net4 {32.5} O2 {-36} O1 {36} SRN {-39.5} SRP {39.5}
    ST {-43 43} STD {-46.5 46.5} CAS_IN {-50 50} AMP_N {-53.5} AMP_P {53.5}
    VGN {-60.76} VGP {60.76} OUTP {-63.24} OUTN {63.24} VDD {-68 68} VSS {-72 72}
}
set labelled {CMC CMD_IN CMD VBN VBP RM}
set ports {VDD VSS O1 O2 CAS_IN CAS}
set internal {SRP SRN ST STD DP DN net1 net2 Z ZD ATAIL}

proc id {text} { string map {- m . p} $text }

proc flip {x list} { expr {$x < 0 ? $list : [lreverse $list]} }

# M13 M16 and M19 M20 in one row. The replicas share one diffusion of 10u fingers,
# M13 single at the left end and M16 at the right, pairs alternating between, which
# makes the row its own mirror image with SRN and SRP swapped and puts the two
# centroids 0.09 finger pitch apart. The tracking halves keep their 55u/6 fingers,
# three of each in a piece at either end, gates O2 O1 O1 O2 O2 O1.
array set unit {A {O1 SRP} B {O2 SRN}}
set y -18
set gates {SRN O2}
set stripes {SRN SRN VDD}
foreach piece [split ABABABABAB ""] {
    lassign $unit($piece) gate drain
    lappend gates $gate $gate
    lappend stripes $drain VDD
}
lappend gates O1 SRP
lappend stripes SRP SRP
mos rep sg13_lv_pmos 0 $y 10 1 $gates $stripes VDD
foreach side {-1 1} {
    mos [id track$side] sg13_lv_pmos [expr {$side * 25}] $y 9.17 1 {O2 O1 O1 O2 O2 O1} {VDD ST VDD ST VDD ST VDD} VDD
}
route [tracks [expr {$y - 3}] 2 {ST SRN VDD SRP}] [tracks [expr {$y + 6.2}] 0.8 {SRN O2 O1 SRP}]

# Short gates leave too little Metal2 on their lower contacts (M2.d), so pad them
proc bottoms {x y w l nf} {
    set pitch [expr {$l + 0.38}]
    set yb [expr {$y - $w / 2.0 - 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        rect m2 [expr {$xg - 0.15}] [expr {$yb - 0.5}] [expr {$xg + 0.15}] $yb
    }
}

# M14 M17 M21: cross-quad of 6-finger pieces, each in its own well on its source
foreach {y left right} {-40 M14 M17 -56 M17 M14} {
    foreach x {-12 0 12} name [list $left M21 $right] {
        switch $name {
            M14 { set source SRN; set drain VGN }
            M17 { set source SRP; set drain VGP }
            M21 { set source ST; set drain STD }
        }
        set stripes [list $source {*}[concat {*}[repeat 3 [list $drain $source]]]]
        mos [id [string tolower $name]_$y] sg13_lv_pmos $x $y 10 0.5 [repeat 6 CAS_IN] $stripes $source
        bottoms $x $y 10 0.5 6
    }
    route [tracks [expr {$y - 3.5}] 1.4 {SRN VGN ST STD VGP SRP}] [dict create CAS_IN [expr {$y + 6.2}]]
}

# M22 M23 M24: pairs around shared drains, M24 M22 M23 above and M23 M22 M24 below
foreach {y left right} {-74 VGN VGP -90 VGP VGN} {
    mos [id sink$y] sg13_lv_nmos 0 $y 9 4 [repeat 6 STD] [list VSS $left VSS STD VSS $right VSS] VSS
    route [tracks [expr {$y - 3}] 2 {VSS VGN STD VGP}] [dict create STD [expr {$y + 5.9}]]
}

# R2P and R2N: 52 units of R1's rppd with R1's heads, P N N P in the left half and
# its mirror image N P P N in the right half. R2P runs left to right from OUTP and
# R2N right to left from OUTN, so unit k of R2N is the mirror image of unit k of
# R2P. Links between neighbours run on the heads, the 3-pitch links one micron
# inward over the bodies, and the two links that cross the axis step over each
# other on Metal4 (R2P) and Metal2 (R2N).
set y -110
put r2 rppd 0 $y w 2 l 7.45 nx 52 bar 0 guard 1
set head 3.965
for {set i 0} {$i < 26} {incr i} {
    set kind($i) [expr {$i % 4 in {0 3} ? "P" : "N"}]
    set kind([expr {51 - $i}]) [expr {$kind($i) eq "P" ? "N" : "P"}]
}
set chain(P) {}; set chain(N) {}
for {set i 0} {$i < 52} {incr i} { lappend chain($kind($i)) $i }
set chain(N) [lreverse $chain(N)]
proc unitx {i} { expr {($i - 25.5) * 2.48} }
for {set i 0} {$i < 52} {incr i} {
    foreach side {-1 1} {
        pad via2 [unitx $i] [expr {$y + $side * $head}] 0.2 0.3
        pad m3 [unitx $i] [expr {$y + $side * $head}] 0.4 0.5
    }
}
foreach name {P N} {
    set units $chain($name)
    for {set k 0} {$k < 25} {incr k} {
        set a [lindex $units $k]; set b [lindex $units [expr {$k + 1}]]
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        set yh [expr {$y + $side * $head}]
        set yi [expr {$yh - $side * 1.0}]
        set xa [unitx $a]; set xb [unitx $b]
        set span [expr {abs($a - $b)}]
        if {$span == 1} {
            rect m3 [expr {min($xa, $xb) - 0.3}] [expr {$yh - 0.2}] [expr {max($xa, $xb) + 0.3}] [expr {$yh + 0.2}]
            continue
        }
        foreach x [list $xa $xb] {
            rect m3 [expr {$x - 0.2}] [expr {min($yh, $yi) - 0.2}] [expr {$x + 0.2}] [expr {max($yh, $yi) + 0.2}]
        }
        if {$span == 3} {
            rect m3 [expr {min($xa, $xb) - 0.2}] [expr {$yi - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$yi + 0.2}]
        } elseif {$name eq "P"} {
            foreach x [list $xa $xb] { pad m3 $x $yi 1.0 1.0; pad via3 $x $yi 0.8 0.8 }
            rect m4 [expr {min($xa, $xb) - 0.5}] [expr {$yi - 0.5}] [expr {max($xa, $xb) + 0.5}] [expr {$yi + 0.5}]
        } else {
            foreach x [list $xa $xb] { pad m3 $x $yi 1.0 1.0; pad via2 $x $yi 0.8 0.8 }
            rect m2 [expr {min($xa, $xb) - 0.5}] [expr {$yi - 0.5}] [expr {max($xa, $xb) + 0.5}] [expr {$yi + 0.5}]
        }
    }
}

# R2's ends: the OUT and VG heads drop to Metal4 through a 4 x 4 Via3 array.
# The OUT and VG ports are labelled on these heads, the op-amp gate straps end
# under the VG trunks below them, and the top cell joins AMP_P to VGP there.
set ybottom [expr {$y - $head}]
set yend [expr {$ybottom - 2.2}]
foreach i {0 1 50 51} net {OUTP VGN VGP OUTN} {
    set x [unitx $i]
    rect m3 [expr {$x - 0.5}] [expr {$yend - 1}] [expr {$x + 0.5}] [expr {$ybottom + 0.2}]
    pad m3 $x $yend 2.0 2.0
    pad via3 $x $yend 1.6 1.6
    pad m4 $x $yend 2.0 2.0
    lappend reach($net,$x) $yend
    tag $net m3 $x [expr {$ybottom - 0.6}]
}
set yamp [expr {$yend - 3}]
foreach net {AMP_N AMP_P} side {-1 1} {
    rect m3 [expr {$side * 53.0}] [expr {$yamp - 0.2}] [expr {$side * 60.76}] [expr {$yamp + 0.2}]
    pad via3 [expr {$side * 53.5}] $yamp 0.8 0.3
    lappend reach($net,[expr {$side * 53.5}]) $yamp
    tag $net m3 [expr {$side * 60.5}] $yamp
}
foreach x {-64.8 64.8} { lappend points [list VSS r $x [expr {$y - 3}] [expr {$y + 3}] 0] }
route [dict create VSS $y] {}

# M27 M29 M28: pull-ups and the tail's local diode
set y -135
mos m27 sg13_lv_pmos -46 $y 10 3 [repeat 8 net1] [list VDD {*}[concat {*}[repeat 4 {DP VDD}]]] VDD
mos m29 sg13_lv_pmos 0 $y 10 3 [repeat 15 net1] [concat {*}[repeat 8 {VDD net1}]] VDD
mos m28 sg13_lv_pmos 46 $y 10 3 [repeat 8 net1] [list VDD {*}[concat {*}[repeat 4 {DN VDD}]]] VDD
route [dict create DP [expr {$y - 3}] DN [expr {$y - 3}] VDD [expr {$y - 1}] net1 [expr {$y + 1}]] [dict create net1 [expr {$y + 6.2}]]

# M31: two rows of 27 fingers, the second turned round
foreach {y first} {-155 VDD -175 net2} {
    set stripes {}
    for {set k 0} {$k < 28} {incr k} { lappend stripes [expr {($k % 2 == 0) == ($first eq "VDD") ? "VDD" : "net2"}] }
    mos [id m31$y] sg13_lv_pmos 0 $y 10 3 [repeat 27 net1] $stripes VDD
    route [dict create net2 [expr {$y - 2}] VDD [expr {$y + 2}]] [dict create net1 [expr {$y + 6.2}]]
}

# M32 M33: cross-quad of 3-finger pieces, each in its own well on the tail
foreach {y left right} {-195 M33 M32 -211 M32 M33} {
    foreach side {-1 1} name [list $left $right] {
        if {$name eq "M32"} { set gate AMP_P; set drain DN } else { set gate AMP_N; set drain DP }
        mos [id [string tolower $name]_$y] sg13_lv_pmos [expr {$side * 7}] $y 8 0.5 [repeat 3 $gate] [flip $side [list net2 $drain net2 $drain]] net2
        bottoms [expr {$side * 7}] $y 8 0.5 3
    }
    # each net spans both halves in the second row, so there the pairs take two levels
    set up [expr {$left eq "M32" ? 1 : 0}]
    route [dict create net2 [expr {$y - 2}] DP $y DN [expr {$y + 1.4 * $up}]] \
        [dict create AMP_N [expr {$y + 5.2 + 0.8 * $up}] AMP_P [expr {$y + 5.2}]]
}

# MA3 MA4: pairs ordered ZD Z Z ZD ZD Z Z ZD
set y -229
set stripes VDD
foreach drain {ZD Z Z ZD ZD Z Z ZD} { lappend stripes $drain VDD }
mos ma34 sg13_lv_pmos 0 $y 10 1 [repeat 16 ZD] $stripes VDD
route [tracks [expr {$y - 2}] 2 {ZD VDD Z}] [dict create ZD [expr {$y + 6.2}]]

# M34 M35 with M34B M35B at the ends and a dummy beside each, order
# dummy M35B M35 M35 M34 M34 M34 M34 M35 M35 M34B dummy
# The straps are 0.7 apart: a 0.4 um Metal3 strap is wider than 0.39 um, so its
# neighbour over a long run keeps 0.24 um from it (M3.e), not 0.21 um.
set y -245
mos loads sg13_lv_nmos 0 $y 2 1 {DP CMD_IN CMC CMC CMC CMC CMC CMC CMC CMC CMD_IN DN} \
    {DP DP VSS DP VSS DN VSS DN VSS DP VSS DN DN} VSS
route [dict create DP [expr {$y - 0.7}] VSS $y DN [expr {$y + 0.7}]] \
    [dict create DP [expr {$y + 2.0}] DN [expr {$y + 2.0}] CMD_IN [expr {$y + 2.8}] CMC [expr {$y + 3.6}]]

# M39 M38 and M37 M36: drivers, OUTP left
set y -256
foreach side {-1 1} gate {DP DN} drain {OUTP OUTN} {
    mos [id driver$side] sg13_lv_nmos [expr {$side * 14}] $y 2 1 [repeat 16 $gate] [concat VSS {*}[repeat 8 [list $drain VSS]]] VSS
}
route [dict create OUTP [expr {$y - 0.62}] OUTN [expr {$y - 0.62}] VSS [expr {$y + 0.62}]] [dict create DP [expr {$y + 2.0}] DN [expr {$y + 2.0}]]
set y -268
foreach side {-1 1} drain {OUTP OUTN} {
    mos [id source$side] sg13_lv_pmos [expr {$side * 14}] $y 4 2 [repeat 8 VBP] [concat VDD {*}[repeat 4 [list $drain VDD]]] VDD
}
route [dict create OUTP [expr {$y - 1}] OUTN [expr {$y - 1}] VDD [expr {$y + 1}]] [dict create VBP [expr {$y + 3.0}]]

# M30 MFS MAT MFS M30: the VBN mirrors in one centroid
set y -284
set stripes {VSS net1 VSS CAS VSS ATAIL VSS ATAIL VSS ATAIL VSS ATAIL VSS CAS VSS net1 VSS}
mos vbn sg13_lv_nmos 0 $y 8 2 [repeat 16 VBN] $stripes VSS
route [tracks [expr {$y - 3}] 2 {net1 CAS ATAIL VSS}] [dict create VBN [expr {$y + 5.2}]]

# MA1 MA2 on the axis side by side, MF beside them, the ZD ATAIL Z straps 0.7 apart as in the loads
set y -302
mos ma12 sg13_lv_nmos -8 $y 2 1 {RM ST} {ZD ATAIL Z} VSS
mos mf sg13_lv_nmos 8 $y 10 1 Z {VDD CAS} VSS
route [dict create ZD [expr {$y - 0.7}] ATAIL $y Z [expr {$y + 0.7}] VDD [expr {$y - 3.0}] CAS [expr {$y - 2.2}] VSS [expr {$y - 4.2}]] \
    [dict create RM [expr {$y + 2.0}] ST [expr {$y + 2.8}] Z [expr {$y + 6.0}]]

# series chains of rppd units: vias on every head, links alternately top and bottom
proc chain {xs y head} {
    foreach x $xs {
        foreach side {-1 1} {
            pad via2 $x [expr {$y + $side * $head}] 0.2 0.3
            pad m3 $x [expr {$y + $side * $head}] 0.4 0.5
            pad m2 $x [expr {$y + $side * $head}] 0.44 0.5
        }
    }
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set yh [expr {$y + ($k % 2 == 0 ? $head : -$head)}]
        set xa [lindex $xs $k]; set xb [lindex $xs [expr {$k + 1}]]
        rect m3 [expr {min($xa, $xb) - 0.3}] [expr {$yh - 0.2}] [expr {max($xa, $xb) + 0.3}] [expr {$yh + 0.2}]
    }
}

# RZP and RZN: two R1 units each, DP to net6 and DN to net4
set y -318
foreach side {-1 1} drain {DP DN} node {net6 net4} {
    set x [expr {$side * 40}]
    put [id rz$side] rppd $x $y w 2 l 7.45 nx 2 bar 0 guard 1
    set xs [flip $side [list [expr {$x - 1.24}] [expr {$x + 1.24}]]]
    chain $xs $y $head
    lappend points [list $drain s [lindex $xs 0] [expr {$y - $head}] [expr {$y - $head}] 0]
    lappend points [list $node s [lindex $xs 1] [expr {$y - $head}] [expr {$y - $head}] 0]
    foreach dx {-2.8 2.8} { lappend points [list VSS r [expr {$x + $dx}] [expr {$y - 3}] [expr {$y + 3}] 0] }
}
route [dict create DP [expr {$y - 5.2}] DN [expr {$y - 5.2}] net6 [expr {$y - 6.0}] net4 [expr {$y - 6.0}] VSS $y] {}

# RDP and RDN: each two 240u resistors as 16 units of 30u, DP or DN outside, CMD inside
set y -345
set long 15.24
foreach side {-1 1} drain {DP DN} {
    set x [expr {$side * 22}]
    put [id rd$side] rppd $x $y w 0.5 l 30 nx 16 bar 0 guard 1
    set xs {}
    for {set k 0} {$k < 16} {incr k} { lappend xs [expr {$x + $side * (7.5 - $k) * 0.98}] }
    chain $xs $y $long
    lappend points [list $drain s [lindex $xs 0] [expr {$y - $long}] [expr {$y - $long}] 0]
    lappend points [list CMD s [lindex $xs end] [expr {$y - $long}] [expr {$y - $long}] 0]
    foreach dx {-8.16 8.16} { lappend points [list VSS r [expr {$x + $dx}] [expr {$y - 14}] [expr {$y + 14}] 0] }
}
route [dict create DP [expr {$y - $long - 1.4}] DN [expr {$y - $long - 1.4}] CMD [expr {$y - $long - 2.2}] VSS $y] {}
set yvss $y

# capacitors: C2N (2 units) CCP CZ CCN C2P (2 units), plates reached from above.
# Bottom plates come up on Metal5 tabs to Metal5 bars, top plates on TopMetal1
# tabs to TopMetal1 bars, and the two outputs cross to their C2 on TopMetal1.
set ytop -384
set bar(bottom) [expr {$ytop + 1.6}]
set bar(cc) [expr {$ytop + 3.6}]
set bar(top) [expr {$ytop + 7.5}]
set bar(OUTP) [expr {$ytop + 12.5}]
set bar(OUTN) [expr {$ytop + 17.5}]

proc m5bar {x0 x1 y} { rect m5 [expr {min($x0, $x1) - 0.6}] [expr {$y - 0.6}] [expr {max($x0, $x1) + 0.6}] [expr {$y + 0.6}] }
proc m6bar {x0 x1 y} { rect m6 [expr {min($x0, $x1) - 0.82}] [expr {$y - 1.5}] [expr {max($x0, $x1) + 0.82}] [expr {$y + 1.5}] }
# a trunk down onto a bar: Via4 for Metal5, then Via5 for TopMetal1
proc drop {net x y layer} {
    pad via4 $x $y 0.8 0.8
    if {$layer eq "m6"} {
        pad m5 $x $y 2.6 2.6
        pad via5 $x $y 2 2
        pad m6 $x $y 3 3
    } else {
        pad m5 $x $y 1.2 1.2
    }
    lappend ::reach($net,$x) $y
}

set group 0
foreach {xs w topnet bottomnet bottombar topx bottomx} {
    {-70 -99} 26.45 OUTN VGN bottom {} -60.76
    {-34} 28 net6 OUTP cc -32.5 -63.24
    {0} 30 Z VSS bottom {-11.5 11.5} {}
    {34} 28 net4 OUTN cc 32.5 63.24
    {70 99} 26.45 OUTP VGP bottom {} 60.76
} {
    set half [expr {$w / 2.0 + 0.6}]
    set yc [expr {$ytop - $half}]
    set tabs {}
    foreach x $xs {
        put c[incr group] cap_cmim $x $yc w $w l $w
        rect m6 [expr {$x - 0.82}] [expr {$yc + $w / 2.0 - 3}] [expr {$x + 0.82}] $bar(top)
        foreach dx [list [expr {-$w / 2.0 + 2}] [expr {$w / 2.0 - 2}]] {
            rect m5 [expr {$x + $dx - 0.5}] [expr {$ytop - 0.5}] [expr {$x + $dx + 0.5}] $bar($bottombar)
            lappend tabs [expr {$x + $dx}]
        }
    }
    set ends [concat $tabs $bottomx]
    m5bar [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $bar($bottombar)
    set ends [concat $xs $topx]
    m6bar [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $bar(top)
    foreach x $topx { drop $topnet $x $bar(top) m6 }
    foreach x $bottomx { drop $bottomnet $x $bar($bottombar) m5 }
}

# outputs across to their C2, joined to its top-plate bar
foreach net {OUTP OUTN} side {-1 1} {
    set x [expr {$side * 63.24}]
    set xc [expr {-$side * 84.5}]
    m6bar $x $xc $bar($net)
    rect m6 [expr {$xc - 0.82}] $bar(top) [expr {$xc + 0.82}] $bar($net)
    drop $net $x $bar($net) m6
}

# CZ's bottom plate to the VSS strap of the RD row
pad via3 0 $yvss 0.8 0.3
drop VSS 0 $bar(bottom) m5
lappend reach(VSS,0) $yvss

# VCM is not used inside the block, so its port stands alone
pad m3 0 -6 0.6 0.6
tag VCM m3 0 -6

# trunks
trunks {VDD VSS OUTP OUTN} $ports $internal

gds write cfia_output.gds
quit -noprompt
