* Coquia model fit: cfia_demod at the corner, with the bias cell
.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/decks/demod_drive.spice

xbias vdd 0 vbn vbp cfia_bias
xdemod vdd 0 outp outn vcm vbn vbp demod lo_i lo_ib lo_q lo_qb ioutp ioutn qoutp qoutn cfia_demod

.control
@READS@
.endc
.end
