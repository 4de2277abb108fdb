* Coquia output-loop bench: the op-amp's differential loop of the output stage alone, opened at both breaks
.include ../build/cells/cfia_output.spice
.include ../build/cells/cfia_input.spice
.include ../build/cells/cfia_bias.spice
.include ../build/cells/cfia_cmfb.spice
.include probe.spice

* supply, electrode bias and the probe at rest
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vcm vcm_src 0 0.4
rvcm vcm_src vcm 100
vtissue_p tissue_p 0 0
vtissue_n tissue_n 0 0
xprobe tissue_p tissue_n inp inn vcm probe

* The input loop, the CMFB, the op-amp's first-stage CM loop and the cascode
* driver are closed as in the macro. The CMFB brings its sense network onto the outputs.
xbias vdd 0 vbn vbp cfia_bias
xin vdd 0 inp inn vbn o1 o2 rm o2 o1 cfia_input
xout vdd 0 o1 o2 vcm vbn vbp cmc outp outn vgp vgn amp_p amp_n cmd cmd rm cas cas cfia_output
xcmfb vdd 0 outp outn vcm vbn vbp cmc cfia_cmfb
cload_p outp 0 2p
cload_n outn 0 2p

* op-amp loop breaks, the gates on the load side
vbreak_a1 amp_p vgp dc 0 ac 0
vbreak_a2 amp_n vgn dc 0 ac 0
iinject_a1 0 vgp dc 0 ac 0
iinject_a2 0 vgn dc 0 ac 0

* One break is driven at a time, since the halves of the loop need not be equal.
.control
set wr_singlescale
set wr_vecnames
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(vdd) - v(o2))
let replica_p_vsg_mv = 1e3 * (v(vdd) - v(o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let in_cm_error_mv = 1e3 * ((v(inp) + v(inn)) / 2 - v(vcm))
let vg_mv = 1e3 * (v(vgp) + v(vgn)) / 2
let rm_mv = 1e3 * v(rm)
let cas_mv = 1e3 * v(cas)
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv vg_mv rm_mv cas_mv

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
.endc
