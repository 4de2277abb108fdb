* Coquia input-loop bench: loop gain of the input stage alone, opened at both breaks
.include ../build/cells/cfia_input.spice
.include ../build/cells/cfia_bias.spice
.include probe.spice

* supply, electrode bias and the probe at rest
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vcm vcm_src 0 0.4
rvcm vcm_src vcm 100
vtissue_p tissue_p 0 0
vtissue_n tissue_n 0 0
xprobe tissue_p tissue_n inp inn vcm probe

xbias vdd 0 vbn vbp cfia_bias
xin vdd 0 inp inn vbn o1 o2 rm g1 g2 cfia_input

* output stage's gates on O1 and O2: a replica and a tracking half-unit each.
* Their drains sit near the source nodes of the input pair, as the cascodes hold them.
xrep1 srp o1 vdd vdd sg13_lv_pmos w=110u l=1u ng=11
xtrack1 st o1 vdd vdd sg13_lv_pmos w=55u l=1u ng=6
xrep2 srn o2 vdd vdd sg13_lv_pmos w=110u l=1u ng=11
xtrack2 st o2 vdd vdd sg13_lv_pmos w=55u l=1u ng=6
vdrain drain_src 0 0.85
rdrain_p srp drain_src 100
rdrain_n srn drain_src 100
rdrain_t st drain_src 100

* loop breaks: G1 is driven from O2 and G2 from O1 in the macro
vbreak_i1 g1 o2 dc 0 ac 0
vbreak_i2 g2 o1 dc 0 ac 0
iinject_i1 0 o2 dc 0 ac 0
iinject_i2 0 o1 dc 0 ac 0

* One break is driven at a time, since the halves of the loop need not be equal.
.control
set wr_singlescale
set wr_vecnames

alter @vbreak_i1[acmag] = 1
ac dec 20 1k 1g
wrdata input_v1.txt v(o2) v(o1) v(g1) v(g2)
alter @vbreak_i1[acmag] = 0
alter @vbreak_i2[acmag] = 1
ac dec 20 1k 1g
wrdata input_v2.txt v(o2) v(o1) v(g1) v(g2)
alter @vbreak_i2[acmag] = 0
alter @iinject_i1[acmag] = 1
ac dec 20 1k 1g
wrdata input_i1.txt v(o2) v(o1) i(vbreak_i1) i(vbreak_i2)
alter @iinject_i1[acmag] = 0
alter @iinject_i2[acmag] = 1
ac dec 20 1k 1g
wrdata input_i2.txt v(o2) v(o1) i(vbreak_i1) i(vbreak_i2)
alter @iinject_i2[acmag] = 0

op
let s_mv = 1e3 * (v(xin.s1) + v(xin.s2)) / 2
let d_mv = 1e3 * (v(xin.d1) + v(xin.d2)) / 2
let tail_mv = 1e3 * v(xin.tail)
print s_mv d_mv tail_mv
.endc
