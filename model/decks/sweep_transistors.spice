* Coquia spectroscopy sweep on the transistors
.include @HEADER@
.include netlists.sp
.param excitation=@EXCITATION@
.include @ROOT@/model/decks/tissue.spice
.include @NODESET@

.control
op
@STATE@

@POINTS@
.endc
.end
