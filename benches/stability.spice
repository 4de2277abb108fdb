* Coquia stability bench: loop gain of the input, op-amp and CMFB loops
.include netlists.spice

* The macro as in netlist/coquia.spice, with each loop opened at its break for a
* double injection (a series voltage run, then a shunt current run).
.param vcm=0.4
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
vtissue_p tissue_p 0 0
vtissue_n tissue_n 0 0
xprobe tissue_p tissue_n inp_pad inn_pad vcm probe
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xcore vdd 0 inp_pad inn_pad vcm tone_p tone_n test tck outp outn 0 0 0 ioutp ioutn qoutp qoutn
+ o1 o2 g1 g2 vgp vgn amp_p amp_n cmc_out cmc_in cmd_out cmd_in cas_out cas_in coquia_core
cload_p outp 0 2p
cload_n outn 0 2p
cload_ip ioutp 0 2p
cload_in ioutn 0 2p
cload_qp qoutp 0 2p
cload_qn qoutn 0 2p

* input loop, both halves
vbreak_i1 g1 o2 dc 0 ac 0
vbreak_i2 g2 o1 dc 0 ac 0
iinject_i1 0 o2 dc 0 ac 0
iinject_i2 0 o1 dc 0 ac 0

* op-amp loop, both halves
vbreak_a1 amp_p vgp dc 0 ac 0
vbreak_a2 amp_n vgn dc 0 ac 0
iinject_a1 0 vgp dc 0 ac 0
iinject_a2 0 vgn dc 0 ac 0

* common-mode feedback loop
vbreak_c cmc_in cmc_out dc 0 ac 0
iinject_c 0 cmc_out dc 0 ac 0

* op-amp's first-stage common-mode loop, RDN and RDP averaging onto M34B and M35B
vbreak_d cmd_in cmd_out dc 0 ac 0
iinject_d 0 cmd_out dc 0 ac 0

* The CMFB loop holds the first stage's common mode as well, so this loop's gain can
* stay below 1 at every frequency. measure.stability then prints its largest gain.

* With the CMD loop split, the direct Newton solution fails after its 1000 iterations
* and leaves gmin stepping a poor start, which takes five times as long. Gmin
* stepping from the start converges at once, and a fallback is refused by the post.
.options noopiter

* cascode gate driver loop
vbreak_s cas_in cas_out dc 0 ac 0
iinject_s 0 cas_out dc 0 ac 0

* One break is driven at a time, since the halves of a loop need not be equal.
.control
set wr_singlescale
set wr_vecnames
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(vdd) - v(o2))
let replica_p_vsg_mv = 1e3 * (v(vdd) - v(o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let in_cm_error_mv = 1e3 * ((v(xcore.inp) + v(xcore.inn)) / 2 - v(vcm))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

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

alter @vbreak_a1[acmag] = 1
ac dec 20 1k 1g
wrdata output_v1.txt v(vgp) v(vgn) v(amp_p) v(amp_n)
alter @vbreak_a1[acmag] = 0
alter @vbreak_a2[acmag] = 1
ac dec 20 1k 1g
wrdata output_v2.txt v(vgp) v(vgn) v(amp_p) v(amp_n)
alter @vbreak_a2[acmag] = 0
alter @iinject_a1[acmag] = 1
ac dec 20 1k 1g
wrdata output_i1.txt v(vgp) v(vgn) i(vbreak_a1) i(vbreak_a2)
alter @iinject_a1[acmag] = 0
alter @iinject_a2[acmag] = 1
ac dec 20 1k 1g
wrdata output_i2.txt v(vgp) v(vgn) i(vbreak_a1) i(vbreak_a2)
alter @iinject_a2[acmag] = 0

alter @vbreak_c[acmag] = 1
ac dec 20 1k 1g
wrdata cmfb_v1.txt v(cmc_out) v(cmc_in)
alter @vbreak_c[acmag] = 0
alter @iinject_c[acmag] = 1
ac dec 20 1k 1g
wrdata cmfb_i1.txt v(cmc_out) i(vbreak_c)
alter @iinject_c[acmag] = 0

alter @vbreak_d[acmag] = 1
ac dec 20 1k 1g
wrdata opamp_cm_v1.txt v(cmd_out) v(cmd_in)
alter @vbreak_d[acmag] = 0
alter @iinject_d[acmag] = 1
ac dec 20 1k 1g
wrdata opamp_cm_i1.txt v(cmd_out) i(vbreak_d)
alter @iinject_d[acmag] = 0

alter @vbreak_s[acmag] = 1
ac dec 20 1k 1g
wrdata cas_v1.txt v(cas_out) v(cas_in)
alter @vbreak_s[acmag] = 0
alter @iinject_s[acmag] = 1
ac dec 20 1k 1g
wrdata cas_i1.txt v(cas_out) i(vbreak_s)
.endc
