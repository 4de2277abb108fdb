* Coquia power bench: mean supply current in normal mode
.include netlists.spice

.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vsignal tissue_p tissue_n dc 0 sin(0 1m 100k)
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.control
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

tran 20n 60u
let supply_power = -i(vsupply) * v(supply)
meas tran supply_power_w avg supply_power from=20u to=60u
let power_mw = supply_power_w * 1e3
print power_mw
.endc
