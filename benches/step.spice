* Coquia step bench: differential step through the probe, for ringing
.include netlists.spice

* A 1 mV step with a 10 ns edge on the tissue at 5 us. RSPREAD sets the electrode
* resistance on each side.
.param vcm=0.4 rspread=1k
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vsignal tissue_p tissue_n pwl(0 0 5u 0 5.01u 1m)
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig rspread={rspread}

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
tran 2n 20u 0 5n
wrdata step.txt v(outp) v(outn)
.endc
