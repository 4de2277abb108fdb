* Coquia ac bench: differential gain and bandwidth through the probe
.include netlists.spice

vsupply supply 0 {vdd}
vcm vcm_src 0 0.4
vdiff tissue_p tissue_n dc 0 ac 1
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 0.4
vtone_n tone_n 0 0.4
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.control
op
let vg_cm = (v(xrig.xdut.vgp) + v(xrig.xdut.vgn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let vdd_in = v(xrig.vdd)
let ms_sd_1 = vdd_in - v(xrig.xdut.xcore.xin.s1)
let ms_sd_2 = vdd_in - v(xrig.xdut.xcore.xin.s2)
let ms_knee_1 = 2 * abs(@n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[ids]) / @n.xrig.xdut.xcore.xin.xms1.nsg13_lv_pmos[gm]
let ms_knee_2 = 2 * abs(@n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[ids]) / @n.xrig.xdut.xcore.xin.xms2.nsg13_lv_pmos[gm]
let ms_margin_mv = 1e3 * min(ms_sd_1 - ms_knee_1, ms_sd_2 - ms_knee_2)
let replica_drain_mv = 1e3 * max(abs(v(xrig.xdut.xcore.xout.srp) - v(xrig.xdut.xcore.xin.s2)), abs(v(xrig.xdut.xcore.xout.srn) - v(xrig.xdut.xcore.xin.s1)))
print vg_cm out_cm ms_margin_mv replica_drain_mv

ac dec 40 100 100meg
let gdiff = mag(v(outp) - v(outn))
meas ac gain_10k find gdiff at=10k
let corner_gain = gain_10k * 0.70711
meas ac f3db when gdiff = corner_gain fall=1
let bw_mhz = f3db / 1e6
print bw_mhz
.endc
