* Powered-up state of the rig, from labelled nets and ports only
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
let out_cm_offset_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(xrig.vcm))
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ma = -1e3 * i(vsupply)
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv out_cm_offset_mv out_cm_v supply_ma
