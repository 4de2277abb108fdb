* Coquia startup bench: whole macro from supply ramps of 1 us and 1 ms
.include netlists.spice

* The same macro is ramped twice, fast and then slow, with a reset between runs. The
* input stage's current is watched in the replicas M13 and M16, which copy Ms1 and
* Ms2, and the output common mode is watched beside the currents, so settle_us
* covers the bias, the input stage and the CMFB.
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
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] @n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[ids] @n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[ids] v(outp) v(outn)
tran 10n 70u 0 100n
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let replica_n = abs(@n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[ids])
let replica_p = abs(@n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[ids])
let out_cm = (v(outp) + v(outn)) / 2
wrdata startup_fast.txt bias replica_n replica_p out_cm

alterparam ramp=1m
reset
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] @n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[ids] @n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[ids] v(outp) v(outn)
tran 100n 1.101m 0 1u
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let replica_n = abs(@n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[ids])
let replica_p = abs(@n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[ids])
let out_cm = (v(outp) + v(outn)) / 2
wrdata startup_slow.txt bias replica_n replica_p out_cm
.endc
