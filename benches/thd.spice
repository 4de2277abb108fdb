* Coquia thd bench: 6.36 mV peak differential at 100 kHz through the probe
.include netlists.spice

vsupply supply 0 {vdd}
vcm vcm_src 0 0.4
vsignal tissue_p tissue_n dc 0 sin(0 6.36m 100k)
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 0.4
vtone_n tone_n 0 0.4
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.options reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 80u 0 20n
wrdata thd.txt v(outp) v(outn)
.endc
