* Datasheet bench surroundings

* The rig of benches/rig.spice with a 0 V source in series with each pad, so that
* an AC run reads the current that the macro draws from the probe.
.subckt sensed_rig SUPPLY TISSUE_P TISSUE_N TONE_P_SRC TONE_N_SRC TEST_SRC TCK_SRC VCM_SRC OUTP OUTN noisy=1 rspread=1k
rsupply SUPPLY VDD 0.2 noisy={noisy}
rvcm VCM_SRC VCM 100 noisy={noisy}
rtone_p TONE_P_SRC TONE_P 50 noisy={noisy}
rtone_n TONE_N_SRC TONE_N 50 noisy={noisy}
rtest TEST_SRC TEST 50 noisy={noisy}
rtck TCK_SRC TCK 50 noisy={noisy}
xprobe TISSUE_P TISSUE_N PROBE_P PROBE_N VCM probe noisy={noisy} rspread={rspread}
vpad_p PROBE_P INP_PAD 0
vpad_n PROBE_N INN_PAD 0
xdut VDD 0 INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN 0 0 0 IOUTP IOUTN QOUTP QOUTN coquia
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload_ip IOUTP 0 2p
cload_in IOUTN 0 2p
cload_qp QOUTP 0 2p
cload_qn QOUTN 0 2p
.ends sensed_rig

* The probe of benches/probe.spice with the positive electrode's spreading
* resistance and double layer scaled by 1 + IMBALANCE.
.subckt unequal_probe TISSUE_P TISSUE_N PAD_P PAD_N BIAS imbalance=0
rspread_p TISSUE_P layer_p {1k * (1 + imbalance)}
cdouble_p layer_p board_p {100n / (1 + imbalance)}
rdouble_p layer_p board_p {1meg * (1 + imbalance)}
cblock_p board_p PAD_P 1u
rbias_p PAD_P BIAS 1meg
cpad_p PAD_P 0 2p

rspread_n TISSUE_N layer_n 1k
cdouble_n layer_n board_n 100n
rdouble_n layer_n board_n 1meg
cblock_n board_n PAD_N 1u
rbias_n PAD_N BIAS 1meg
cpad_n PAD_N 0 2p
.ends unequal_probe

.subckt unequal_rig SUPPLY TISSUE_P TISSUE_N TONE_P_SRC TONE_N_SRC TEST_SRC TCK_SRC VCM_SRC OUTP OUTN imbalance=0
rsupply SUPPLY VDD 0.2
rvcm VCM_SRC VCM 100
rtone_p TONE_P_SRC TONE_P 50
rtone_n TONE_N_SRC TONE_N 50
rtest TEST_SRC TEST 50
rtck TCK_SRC TCK 50
xprobe TISSUE_P TISSUE_N INP_PAD INN_PAD VCM unequal_probe imbalance={imbalance}
xdut VDD 0 INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN 0 0 0 IOUTP IOUTN QOUTP QOUTN coquia
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload_ip IOUTP 0 2p
cload_in IOUTN 0 2p
cload_qp QOUTP 0 2p
cload_qn QOUTN 0 2p
.ends unequal_rig
