* Coquia model fit: the model's demodulator with the drive of the block runs

* The ideal tone holds OUTP and OUTN, so the model's own amplifier only loads it.
* The LOs are taken ahead of their drive resistors, because the fitted delays
* already hold the delay of that drive into the cell's switches.
.include @HEADER@
.include @ROOT@/model/decks/demod_drive.spice

nmacro vdd 0 vcm vcm vcm outp outn lo_i_drive lo_q_drive ioutp ioutn qoutp qoutn coquia_fitted
.model coquia_fitted coquia @PARAMETERS@

.control
pre_osdi @OSDI@
@READS@
.endc
.end
