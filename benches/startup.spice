* Coquia startup bench: whole macro from supply ramps of 1 us and 1 ms
.include netlists.spice

* The same macro is ramped twice, fast and then slow, with a reset between runs.
.param ramp=1u
vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vcm vcm_src 0 0.4
vtissue tissue 0 0
vtone tone 0 0.4
vtest test 0 0
vtck tck 0 0
xrig supply tissue tissue tone tone test tck vcm_src outp outn rig

.control
set wr_singlescale
set wr_vecnames
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] @n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids] @n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids]
tran 10n 70u 0 100n
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let ms1 = abs(@n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids])
let ms2 = abs(@n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids])
wrdata startup_fast.txt bias ms1 ms2

alterparam ramp=1m
reset
save @n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] @n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids] @n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids]
tran 100n 1.101m 0 1u
let bias = abs(@n.xrig.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let ms1 = abs(@n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids])
let ms2 = abs(@n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids])
wrdata startup_slow.txt bias ms1 ms2
.endc
