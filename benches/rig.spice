* Coquia in its bench surroundings

* The tester and the system drive the macro through real source impedances, the
* probe sits between the tissue and the pads, and each output carries 2 pF.
* DCLK, DEMOD and POL are tied low here, so the demodulator rests with its
* outputs parked at VCM.
.subckt rig SUPPLY TISSUE_P TISSUE_N TONE_P_SRC TONE_N_SRC TEST_SRC TCK_SRC VCM_SRC OUTP OUTN noisy=1 rspread=1k
rsupply SUPPLY VDD 0.2 noisy={noisy}
rvcm VCM_SRC VCM 100 noisy={noisy}
rtone_p TONE_P_SRC TONE_P 50 noisy={noisy}
rtone_n TONE_N_SRC TONE_N 50 noisy={noisy}
rtest TEST_SRC TEST 50 noisy={noisy}
rtck TCK_SRC TCK 50 noisy={noisy}
xprobe TISSUE_P TISSUE_N INP_PAD INN_PAD VCM probe noisy={noisy} rspread={rspread}
xdut VDD 0 INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN 0 0 0 IOUTP IOUTN QOUTP QOUTN coquia
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload_ip IOUTP 0 2p
cload_in IOUTN 0 2p
cload_qp QOUTP 0 2p
cload_qn QOUTN 0 2p
.ends rig

* The same with the demodulator's clock and controls driven from the system
.subckt rig_demod SUPPLY TISSUE_P TISSUE_N TONE_P_SRC TONE_N_SRC TEST_SRC TCK_SRC VCM_SRC OUTP OUTN
+ DCLK_SRC DEMOD_SRC POL_SRC IOUTP IOUTN QOUTP QOUTN noisy=1 rspread=1k
rsupply SUPPLY VDD 0.2 noisy={noisy}
rvcm VCM_SRC VCM 100 noisy={noisy}
rtone_p TONE_P_SRC TONE_P 50 noisy={noisy}
rtone_n TONE_N_SRC TONE_N 50 noisy={noisy}
rtest TEST_SRC TEST 50 noisy={noisy}
rtck TCK_SRC TCK 50 noisy={noisy}
rdclk DCLK_SRC DCLK 50 noisy={noisy}
rdemod DEMOD_SRC DEMOD 50 noisy={noisy}
rpol POL_SRC POL 50 noisy={noisy}
xprobe TISSUE_P TISSUE_N INP_PAD INN_PAD VCM probe noisy={noisy} rspread={rspread}
xdut VDD 0 INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN coquia
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload_ip IOUTP 0 2p
cload_in IOUTN 0 2p
cload_qp QOUTP 0 2p
cload_qn QOUTN 0 2p
.ends rig_demod
