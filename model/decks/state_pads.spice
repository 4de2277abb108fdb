* Powered-up state of the pad-driven macro, from labelled nets and ports only
let pad_replica_n_vsg_mv = 1e3 * (v(pad_vdd) - v(xpad.o2))
let pad_replica_p_vsg_mv = 1e3 * (v(pad_vdd) - v(xpad.o1))
let pad_out_cm_error_mv = 1e3 * ((v(pad_outp) + v(pad_outn)) / 2 - v(pad_vcm))
let pad_supply_ma = -1e3 * i(vpad_supply)
print pad_replica_n_vsg_mv pad_replica_p_vsg_mv pad_out_cm_error_mv pad_supply_ma
