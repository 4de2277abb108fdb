* Coquia model run in the bench surroundings
.include @HEADER@
.include @ROOT@/benches/probe.spice
.include @ROOT@/benches/rig.spice
.include @ROOT@/model/decks/common.spice

* The rig places the macro as coquia, so the model stands in under that name, with
* its LOs tied low. No bench here reads its demodulator outputs.
.subckt coquia VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
nmacro VDD VSS INP_PAD INN_PAD VCM OUTP OUTN VSS VSS IOUTP IOUTN QOUTP QOUTN coquia_fitted
.ends coquia
.model coquia_fitted coquia @PARAMETERS@

.include @ROOT@/model/decks/pads.spice

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
op
let out_cm_offset_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(xrig.vcm))
let supply_ma = -1e3 * i(vsupply)
print out_cm_offset_mv supply_ma

ac dec 20 1k 30meg
let vout = v(outp) - v(outn)
let vpads = v(xrig.inp_pad) - v(xrig.inn_pad)
let ipad_p = -i(vpad_p)
let ipad_n = i(vpad_n)
wrdata @PREFIX@ac_dm.txt vout vpads ipad_p ipad_n

alter @vdiff[acmag] = 0
alter @vtissue[acmag] = 1
alter @vpad_p[acmag] = 0
alter @vpad_n[acmag] = 0
alter @vpad_c[acmag] = 1
ac dec 20 1k 30meg
let vout = v(outp) - v(outn)
let vpads = v(xrig.inp_pad) - v(xrig.inn_pad)
let ipad_p = -i(vpad_p)
let ipad_n = i(vpad_n)
wrdata @PREFIX@ac_cm.txt vout vpads ipad_p ipad_n

alter @vdiff[acmag] = 1
alter @vtissue[acmag] = 0
noise v(outp, outn) vdiff dec 10 1k 3meg
setplot previous
wrdata @PREFIX@noise.txt inoise_spectrum onoise_spectrum
.endc
.end
