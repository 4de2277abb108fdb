* Coquia system bench: power-up, probe tone, then the test sequence and back
.include netlists.spice

* The supply ramps with TEST low and a 1 mV peak 100 kHz tone on the tissue, which
* stays on throughout, so the open pad switches are tested too. TEST rises at 85 us
* and TCK steps the sequencer at 1 MHz: two edges through the synchroniser, TONE on
* the third (the tester tone runs from 95 to 140 us), a pause, then GAP and SHORT
* on the next two. TEST falls at 175 us and the probe tone must come back at the
* gain it had.
vsupply supply 0 pwl(0 0 1u 0 3u {vdd})
vcm vcm_src 0 0.4
vsignal tissue_p tissue_n dc 0 sin(0 1m 100k)
vtissue tissue_n 0 dc 0
btone_p tone_p 0 v = '0.4 + 50m * sin(2 * pi * 100k * time) * (time > 95u) * (time < 140u)'
btone_n tone_n 0 v = '0.4 - 50m * sin(2 * pi * 100k * time) * (time > 95u) * (time < 140u)'
vtest test 0 pwl(0 0 85u 0 85.005u {vdd} 175u {vdd} 175.005u 0)
vtck tck 0 pwl(0 0
+ 86u 0 86.002u {vdd} 86.5u {vdd} 86.502u 0
+ 87u 0 87.002u {vdd} 87.5u {vdd} 87.502u 0
+ 88u 0 88.002u {vdd} 88.5u {vdd} 88.502u 0
+ 141u 0 141.002u {vdd} 141.5u {vdd} 141.502u 0
+ 142u 0 142.002u {vdd} 142.5u {vdd} 142.502u 0)
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xrig.vdd) v(xrig.test)
save v(xrig.xdut.xcore.inp) v(xrig.xdut.xcore.inn)
save v(xrig.xdut.xcore.xtest.pad_gate_p) v(xrig.xdut.xcore.xtest.pad_gate_n)
save v(xrig.xdut.xcore.xtest.tone_gate) v(xrig.xdut.xcore.xtest.short_gate)
tran 10n 250u 0 50n
wrdata system.txt v(outp) v(outn) v(xrig.vdd) v(xrig.test) v(xrig.xdut.xcore.inp) v(xrig.xdut.xcore.inn) v(xrig.xdut.xcore.xtest.pad_gate_p) v(xrig.xdut.xcore.xtest.pad_gate_n) v(xrig.xdut.xcore.xtest.tone_gate) v(xrig.xdut.xcore.xtest.short_gate)
.endc
