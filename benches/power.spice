* Coquia power bench: mean supply current in normal mode
.include netlists.spice

vsupply supply 0 {vdd}
vcm vcm_src 0 0.4
vsignal tissue_p tissue_n dc 0 sin(0 1m 100k)
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 0.4
vtone_n tone_n 0 0.4
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.tran 20n 60u
.meas tran supply_current avg i(vsupply) from=20u to=60u
.meas tran power_mw param='-supply_current * vdd * 1e3'
