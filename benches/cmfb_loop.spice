* Coquia CMFB-loop bench: loop gain of the output common-mode feedback, opened at CMC
.include ../build/cells/cfia_bias.spice
.include ../build/cells/cfia_input.spice
.include ../build/cells/cfia_output.spice
.include ../build/cells/cfia_cmfb.spice
.include probe.spice

* supply, electrode bias and the probe at rest
.param vcm=0.4
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
vtissue_p tissue_p 0 0
vtissue_n tissue_n 0 0
xprobe tissue_p tissue_n inp inn vcm probe

* the core as in the macro, with every loop but the CMFB closed
xbias vdd 0 vbn vbp cfia_bias
xin vdd 0 inp inn vbn o1 o2 rm o2 o1 cfia_input
xout vdd 0 o1 o2 vcm vbn vbp cmc_in outp outn vgp vgn vgp vgn cmd cmd rm cas cas cfia_output
xcmfb vdd 0 outp outn vcm vbn vbp cmc_out cfia_cmfb
cload_p outp 0 2p
cload_n outn 0 2p

* wire loads between the blocks, estimated as in the macro's netlist
xw_inp inp 0 cparasitic c=40f
xw_inn inn 0 cparasitic c=40f
xw_o1 o1 0 cparasitic c=30f
xw_o2 o2 0 cparasitic c=30f
xw_vgp vgp 0 cparasitic c=20f
xw_vgn vgn 0 cparasitic c=20f
xw_outp outp 0 cparasitic c=50f
xw_outn outn 0 cparasitic c=50f
xw_cmc cmc_in 0 cparasitic c=20f
xw_vbn vbn 0 cparasitic c=150f
xw_vbp vbp 0 cparasitic c=150f
xw_vcm vcm 0 cparasitic c=100f

* break at CMC: a series voltage run, then a shunt current run
vbreak_c cmc_in cmc_out dc 0 ac 0
iinject_c 0 cmc_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(vdd) - v(o2))
let replica_p_vsg_mv = 1e3 * (v(vdd) - v(o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let in_cm_error_mv = 1e3 * ((v(inp) + v(inn)) / 2 - v(vcm))
let avg_mv = 1e3 * v(xcmfb.avg)
let ctail_mv = 1e3 * v(xcmfb.ctail)
let cmc_mv = 1e3 * v(cmc_out)
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv avg_mv ctail_mv cmc_mv

alter @vbreak_c[acmag] = 1
ac dec 20 1k 1g
wrdata cmfb_v1.txt v(cmc_out) v(cmc_in)
alter @vbreak_c[acmag] = 0
alter @iinject_c[acmag] = 1
ac dec 20 1k 1g
wrdata cmfb_i1.txt v(cmc_out) i(vbreak_c)
.endc
