* Coquia top level

* The feedback loops cross the core's ports (O to the feedback-pair gates, the
* virtual grounds to the op-amp gates, the CMFB output to the op-amp, the op-amp's
* first-stage CM sense to its CM loads, the cascode gate driver to the
* replica cascodes), so the stability bench can open each loop.
* The macro joins them.
.subckt coquia VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
xcore VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
+ O1 O2 O2 O1 VGP VGN VGP VGN CMC CMC CMD CMD CAS CAS coquia_core
.ends coquia

* Wire loads on the nets between the blocks are estimates (cparasitic, about 0.1 fF
* per um of routed metal) until the top cell is drawn. Nets inside a drawn block
* (VGP, VGN) carry their extracted wiring instead.
.subckt coquia_core VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
+ O1 O2 G1 G2 VGP VGN AMP_P AMP_N CMC_OUT CMC_IN CMD_OUT CMD_IN CAS_OUT CAS_IN
xbias VDD VSS VBN VBP cfia_bias
xtest VDD VSS INP_PAD INN_PAD TONE_P TONE_N VCM TEST PAD_REQ TONE_REQ SHORT_REQ INP INN cfia_testnet
xseq TEST TCK DCLK DEMOD POL PAD_REQ TONE_REQ SHORT_REQ LO_I LO_IB LO_Q LO_QB VDD VSS cfia_seq
xin VDD VSS INP INN VBN O1 O2 RM G1 G2 cfia_input
xout VDD VSS O1 O2 VCM VBN VBP CMC_IN OUTP OUTN VGP VGN AMP_P AMP_N CMD_OUT CMD_IN RM CAS_OUT CAS_IN cfia_output
xcmfb VDD VSS OUTP OUTN VCM VBN VBP CMC_OUT cfia_cmfb
xdemod VDD VSS OUTP OUTN VCM VBN VBP DEMOD LO_I LO_IB LO_Q LO_QB IOUTP IOUTN QOUTP QOUTN cfia_demod

* estimated wire loads
xw_inp INP VSS cparasitic c=40f
xw_inn INN VSS cparasitic c=40f
xw_o1 O1 VSS cparasitic c=30f
xw_o2 O2 VSS cparasitic c=30f
xw_outp OUTP VSS cparasitic c=50f
xw_outn OUTN VSS cparasitic c=50f
xw_cmc CMC_IN VSS cparasitic c=20f
xw_vbn VBN VSS cparasitic c=150f
xw_vbp VBP VSS cparasitic c=150f
xw_vcm VCM VSS cparasitic c=100f
xw_pad PAD_REQ VSS cparasitic c=10f
xw_tone TONE_REQ VSS cparasitic c=10f
xw_short SHORT_REQ VSS cparasitic c=10f

* demodulator wiring
xw_dclk DCLK VSS cparasitic c=20f
xw_demod DEMOD VSS cparasitic c=20f
xw_pol POL VSS cparasitic c=20f
xw_lo_i LO_I VSS cparasitic c=20f
xw_lo_ib LO_IB VSS cparasitic c=20f
xw_lo_q LO_Q VSS cparasitic c=20f
xw_lo_qb LO_QB VSS cparasitic c=20f
xw_ioutp IOUTP VSS cparasitic c=15f
xw_ioutn IOUTN VSS cparasitic c=15f
xw_qoutp QOUTP VSS cparasitic c=15f
xw_qoutn QOUTN VSS cparasitic c=15f
xw_demod_outp OUTP VSS cparasitic c=20f
xw_demod_outn OUTN VSS cparasitic c=20f
xw_demod_vcm VCM VSS cparasitic c=30f
xw_demod_vbn VBN VSS cparasitic c=30f
xw_demod_vbp VBP VSS cparasitic c=30f
.ends coquia_core
