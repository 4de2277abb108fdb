* Coquia startup bench: whole macro from supply ramps of 1 us and 1 ms
.include netlists.spice

vsupply_fast supply_fast 0 pwl(0 0 1u 0 2u {vdd})
vsupply_slow supply_slow 0 pwl(0 0 1u 0 1.001m {vdd})
vcm vcm_src 0 0.4
vtissue tissue 0 0
vtone tone 0 0.4
vtest test 0 0
vtck tck 0 0
xfast supply_fast tissue tissue tone tone test tck vcm_src outp_fast outn_fast rig
xslow supply_slow tissue tissue tone tone test tck vcm_src outp_slow outn_slow rig

.control
set wr_singlescale
set wr_vecnames
save @n.xfast.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids] @n.xslow.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids]
save @n.xfast.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids] @n.xslow.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids]
save @n.xfast.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids] @n.xslow.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids]
tran 20n 1.25m 0 100n
let bias_fast = abs(@n.xfast.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let bias_slow = abs(@n.xslow.xdut.xcore.xbias.xm1.nsg13_lv_nmos[ids])
let ms1_fast = abs(@n.xfast.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids])
let ms1_slow = abs(@n.xslow.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids])
let ms2_fast = abs(@n.xfast.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids])
let ms2_slow = abs(@n.xslow.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids])
wrdata startup.txt bias_fast bias_slow ms1_fast ms1_slow ms2_fast ms2_slow
.endc
