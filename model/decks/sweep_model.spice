* Coquia spectroscopy sweep on the model
.include @HEADER@
.include @ROOT@/benches/probe.spice
.include @ROOT@/benches/rig.spice
.param excitation=@EXCITATION@
.include @ROOT@/model/decks/tissue.spice

* The rig places the macro as coquia, so the model stands in under that name, with
* its LOs tied low. No bench here reads its demodulator outputs.
.subckt coquia VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
nmacro VDD VSS INP_PAD INN_PAD VCM OUTP OUTN VSS VSS IOUTP IOUTN QOUTP QOUTN coquia_fitted
.ends coquia
.model coquia_fitted coquia @PARAMETERS@

.control
pre_osdi @OSDI@
@POINTS@
.endc
.end
