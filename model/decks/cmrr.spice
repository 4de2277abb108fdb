* Coquia model fit: CMRR at 1 MHz of one mismatch sample

* The nominal operating point of the rig is the starting point.
.include @HEADER@
.include netlists.sp
.include @ROOT@/model/decks/common.spice
.include @NODESET@

.control
op
@STATE@

save outp outn
ac lin 1 1meg 1meg
let gdm_1m = mag(v(outp) - v(outn))
print gdm_1m
destroy all

alter @vdiff[acmag] = 0
alter @vtissue[acmag] = 1
ac lin 1 1meg 1meg
let gcm_1m = mag(v(outp) - v(outn))
print gcm_1m
.endc
.end
