* Coquia noise bench: input-referred noise density, probe resistors silent
.include netlists.spice

vsupply supply 0 {vdd}
vcm vcm_src 0 0.4
vdiff tissue_p tissue_n dc 0 ac 1
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 0.4
vtone_n tone_n 0 0.4
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig noisy=0

.control
noise v(outp, outn) vdiff dec 1 100k 100k
setplot noise1
let vn_100k = inoise_spectrum * 1e9
let vn_out_100k = onoise_spectrum * 1e9
print frequency vn_100k vn_out_100k
.endc
