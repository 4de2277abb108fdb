* Coquia testpath bench: tester tone through the 1:100 dividers against the probe path
.include netlists.spice

* A 1 mV peak tone reaches the inputs both ways: from the tissue in normal mode, and
* as 100 mV peak on TONE_P and TONE_N once three TCK edges have entered TONE. TCK
* then stays low, so the sequencer holds TONE. Each tone runs only in its own
* state, so leakage through an open switch can't add to the other reading.
.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
bsignal tissue_p tissue_n v = '1m * sin(2 * pi * 100k * time) * (time < 40u)'
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 dc {vcm} sin({vcm} 50m 100k 50.25u)
vtone_n tone_n 0 dc {vcm} sin({vcm} -50m 100k 50.25u)
vtest test 0 pwl(0 0 48u 0 48.005u {vdd})
vtck tck 0 pulse(0 {vdd} 49.1u 2n 2n 0.5u 1u 3)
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

save v(outp) v(outn) v(xrig.xdut.xcore.inp) v(xrig.xdut.xcore.inn)
tran 10n 90u 0 20n
wrdata testpath.txt v(outp) v(outn) v(xrig.xdut.xcore.inp) v(xrig.xdut.xcore.inn)
.endc
