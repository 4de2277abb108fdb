# cfia_cmfb layout, from the project root (make build/layout/cfia_cmfb.gds)
# The block is a mirror image about x = 0 with the OUTP side on the left. Rows run
# from the averaging strings at the bottom up to the tail row at the top.

source layout/draw.tcl
set out build/layout
file mkdir $out
cd $out
load cfia_cmfb -force
box values 0 0 0 0

# trunk x per net
array set trunk {
    OUTP {-9.5} AVG {-5.5 5.5} CMC {-2.5} CTAIL {0} VSS {-16 16} PB {-12 12}
    OUTN {9.5}  N1 {2.5} VDD {-20 20}
}
set labelled {VCM VBN}

# RAP and RAN: eight 260u units ordered P N N P N P P N, so both strings share a
# centroid. Each string snakes through its units from OUTP or OUTN to AVG, with the
# tap straps above and below. The units sit in two arrays of four, because the
# inner units of one array would put their tap vias too close to the crossing ones.
set y 140.0
put ral rppd -3.0 $y w 0.5 l 260 nx 4 bar 0 guard 1
put rar rppd 3.0 $y w 0.5 l 260 nx 4 bar 0 guard 1
set head 130.24
foreach x {-4.47 -3.49 -2.51 -1.53 1.53 2.51 3.49 4.47} \
        top {OUTP AVG A2N A2P A2N A2P AVG OUTN} bottom {A1P A3N A3N A1P A1N A3P A3P A1N} {
    lappend points [list $top s $x [expr {$y + $head}] [expr {$y + $head}] 0]
    lappend points [list $bottom s $x [expr {$y - $head}] [expr {$y - $head}] 0]
}
foreach x {-5.28 5.28} { lappend points [list VSS r $x [expr {$y - 120}] [expr {$y + 120}] 0] }
# The tap keys end in P or N because cross steps a "P" net over on Metal2 and any
# other on Metal4. Their labels take the schematic's names.
set straps [dict create VSS 5.0 A3N 6.4 A3P 6.4 A1P 7.2 A1N 7.2 AVG 273.6 OUTP 274.4 OUTN 274.4]
set straps [dict merge $straps [swapped [tracks 272.0 0.8 {A2P A2N}]]]
route $straps {}
foreach {net x y} {AP1 -4.47 7.2 AP2 -1.53 272.0 AP3 2.51 6.4 AN1 4.47 7.2 AN2 1.53 272.0 AN3 -2.51 6.4} {
    tag $net m3 $x $y 0
}

# CAP and CAN: top plate up to the output trunk, bottom plate down to AVG's
set y 292.0
foreach side {-1 1} n {P N} {
    put ca$n cap_cmim [expr {$side * 7.5}] $y w 10 l 10
    set xo [expr {$side * 9.5}]
    rect m6 [expr {$xo - 1.5}] [expr {$y + 4.0}] [expr {$xo + 1.5}] [expr {$y + 12.6}]
    pad via5 $xo [expr {$y + 11.1}] 2 2
    pad m5 $xo [expr {$y + 11.1}] 2.6 2.6
    pad via4 $xo [expr {$y + 11.1}] 1.6 1.6
    lappend reach(OUT$n,$xo) [expr {$y + 11.1}]
    set xa [expr {$side * 5.5}]
    rect m5 [expr {$xa - 1.0}] [expr {$y - 9.0}] [expr {$xa + 1.0}] [expr {$y - 5.0}]
    pad via4 $xa [expr {$y - 8.0}] 1.6 1.2
    lappend reach(AVG,$xa) [expr {$y - 8.0}]
}

# M46: one VBN unit into the tail diode
set y 318.0
mos m46 sg13_lv_nmos 0 $y 8 2 {VSS VBN VBN VBN VBN VSS} {VSS VSS PB VSS PB VSS VSS} VSS
route [dict create VSS [expr {$y - 2}] PB [expr {$y + 2}]] [tracks [expr {$y + 5.2}] 0.8 {VBN VSS}]

# M44 M45: diode loads side by side in one diffusion, CMC left
set y 334.0
mos m4445 sg13_lv_nmos 0 $y 2 1 {VSS CMC CMC N1 N1 VSS} {VSS VSS CMC VSS N1 VSS VSS} VSS
route [dict create VSS [expr {$y - 0.5}] CMC [expr {$y + 0.5}] N1 [expr {$y + 0.5}]] [tracks [expr {$y + 2.2}] 0.8 {CMC N1 VSS}]

# M42 M43: two-finger pieces around shared drains, order A B B A B A A B, in a
# well of their own on CTAIL
set y 352.0
set gates CTAIL; set stripes {CTAIL CTAIL}
foreach piece {A B B A B A A B} {
    if {$piece eq "A"} { set gate AVG; set drain CMC } else { set gate VCM; set drain N1 }
    lappend gates $gate $gate
    lappend stripes $drain CTAIL
}
lappend gates CTAIL; lappend stripes CTAIL
mos m4243 sg13_lv_pmos 0 $y 10 0.5 $gates $stripes CTAIL
# the gate pads below a 0.5u finger are short of Metal2 area (M2.d)
for {set k 0} {$k < 18} {incr k} {
    set x [expr {($k - 8.5) * 0.88}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 5.9}] [expr {$x + 0.14}] [expr {$y - 5.075}]
}
route [tracks [expr {$y - 4}] 2 {CTAIL CMC N1}] [tracks [expr {$y + 6.2}] 0.8 {AVG VCM CTAIL}]

# M41 M47: 5u fingers, the tail split round its diode in one diffusion
set y 372.0
set gates VDD; set stripes {VDD VDD}
foreach drain {CTAIL PB CTAIL} {
    lappend gates {*}[repeat 10 PB]
    lappend stripes {*}[concat {*}[repeat 5 [list $drain VDD]]]
}
lappend gates VDD; lappend stripes VDD
mos m4147 sg13_lv_pmos 0 $y 5 1 $gates $stripes VDD
route [tracks [expr {$y - 1.6}] 1.2 {VDD CTAIL PB}] [tracks [expr {$y + 3.7}] 0.8 {PB VDD}]

# VBP has no device here, only its port
rect m3 -20.5 344.5 -19.5 345.5
tag VBP m3 -20 345

# trunks
trunks {VDD VSS} {OUTP OUTN CMC VSS VDD} *

gds write cfia_cmfb.gds
quit -noprompt
