* Coquia noise bench: input-referred noise density, probe resistors silent
.include netlists.spice

.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vdiff tissue_p tissue_n dc 0 ac 1
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig noisy=0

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

noise v(outp, outn) vdiff dec 1 100k 100k
setplot noise1
let vn_100k = inoise_spectrum * 1e9
let vn_out_100k = onoise_spectrum * 1e9
print frequency vn_100k vn_out_100k

* spectrum for measure.noise, 1 kHz to 1.2 MHz
noise v(outp, outn) vdiff dec 20 1k 1.3meg
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
