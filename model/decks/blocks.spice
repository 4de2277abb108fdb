* Coquia model fit: block runs of the whole circuit

* Every analysis solves its own operating point, and from scratch that takes gmin
* stepping, so the deck starts from the point that operating.spice found.
.include @HEADER@
.include netlists.sp
.include @ROOT@/model/decks/common.spice
.include @ROOT@/model/decks/pads.spice
.include @NODESET@

.control
set wr_singlescale
set wr_vecnames
op
@STATE@

* differential drive
ac dec 20 1k 30meg
let vout = v(outp) - v(outn)
let vpads = v(xrig.inp_pad) - v(xrig.inn_pad)
let ipad_p = -i(vpad_p)
let ipad_n = i(vpad_n)
wrdata @PREFIX@ac_dm.txt vout vpads ipad_p ipad_n

* common-mode drive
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
