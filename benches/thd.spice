* Coquia thd bench: 6.36 mV peak differential at 100 kHz through the probe
.include netlists.spice

* The second run adds a 50 mV peak common-mode tone at the signal's frequency and
* in phase with it on both tissue nodes, as the probe's excitation puts it on the
* sensing electrodes.
.param vcm=0.4 cm_tone=0
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vsignal tissue_p tissue_n dc 0 sin(0 6.36m 100k)
vtissue tissue_n 0 dc 0 sin(0 {cm_tone} 100k)
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.options reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

save v(outp) v(outn)
tran 10n 80u 0 20n
wrdata thd.txt v(outp) v(outn)

alterparam cm_tone=50m
reset
save v(outp) v(outn)
tran 10n 80u 0 20n
wrdata thd_cm.txt v(outp) v(outn)
.endc
