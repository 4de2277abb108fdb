* Coquia datasheet states bench: supply power in NORMAL, GAP, TONE and SHORT
.include ../benches/netlists.spice

* TEST rises at 4 us and TCK steps the sequencer at 5, 6 and 7 us, so TONE starts
* at the third edge, GAP at 12 us and SHORT at 17 us. TCK is low in every window
* that is measured, so the figures hold no clock power.
.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vsignal tissue_p tissue_n dc 0
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 pwl(0 0 4u 0 4.005u {vdd})
vtck tck 0 pwl(0 0
+ 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0
+ 6u 0 6.002u {vdd} 6.5u {vdd} 6.502u 0
+ 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0
+ 12u 0 12.002u {vdd} 12.5u {vdd} 12.502u 0
+ 17u 0 17.002u {vdd} 17.5u {vdd} 17.502u 0)
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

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

save v(supply) i(vsupply) v(xrig.vdd)
save v(xrig.xdut.xcore.xtest.pad_gate_p) v(xrig.xdut.xcore.xtest.pad_gate_n)
save v(xrig.xdut.xcore.xtest.tone_gate) v(xrig.xdut.xcore.xtest.short_gate)
tran 10n 22u 0 20n
let supply_power = -i(vsupply) * v(supply)
wrdata states.txt supply_power v(xrig.vdd) v(xrig.xdut.xcore.xtest.pad_gate_p) v(xrig.xdut.xcore.xtest.pad_gate_n) v(xrig.xdut.xcore.xtest.tone_gate) v(xrig.xdut.xcore.xtest.short_gate)
.endc
