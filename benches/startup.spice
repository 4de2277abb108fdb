* Coquia startup bench: whole macro from supply ramps of 1 us and 1 ms
.include netlists.spice

* The same macro is ramped twice, fast and then slow, with a reset between runs. The
* drawn blocks' devices are renumbered by the extraction, so the input stage is
* watched at its outputs O1 and O2, whose drop from VDD sets the replicas' current,
* and every block together in the supply current. The output common mode is watched
* beside them, so settle_us covers the bias, the input stage and the CMFB.
.param ramp=1u vcm=0.4
vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vcm vcm_src 0 {vcm}
vtissue tissue 0 0
vtone tone 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue tissue tone tone test tck vcm_src outp outn rig

.control
set wr_singlescale
set wr_vecnames
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] v(xrig.vdd) v(xrig.xdut.o1) v(xrig.xdut.o2) i(vsupply) v(outp) v(outn)
tran 10n 70u 0 100n
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let replica_n_vsg = v(xrig.vdd) - v(xrig.xdut.o2)
let replica_p_vsg = v(xrig.vdd) - v(xrig.xdut.o1)
let supply = -i(vsupply)
let out_cm = (v(outp) + v(outn)) / 2
wrdata startup_fast.txt bias replica_n_vsg replica_p_vsg supply out_cm

alterparam ramp=1m
reset
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] v(xrig.vdd) v(xrig.xdut.o1) v(xrig.xdut.o2) i(vsupply) v(outp) v(outn)
tran 100n 1.101m 0 1u
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let replica_n_vsg = v(xrig.vdd) - v(xrig.xdut.o2)
let replica_p_vsg = v(xrig.vdd) - v(xrig.xdut.o1)
let supply = -i(vsupply)
let out_cm = (v(outp) + v(outn)) / 2
wrdata startup_slow.txt bias replica_n_vsg replica_p_vsg supply out_cm
.endc
