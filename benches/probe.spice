* Tetrapolar probe, sensing electrodes only

* Two identical electrodes: spreading resistance, double layer, board blocking
* capacitor, then the pad with its bias resistor and capacitance. NOISY = 0 makes
* the resistors silent so that a noise run reads the macro's own noise. RSPREAD is
* the spreading resistance of each electrode.
.subckt probe TISSUE_P TISSUE_N PAD_P PAD_N BIAS noisy=1 rspread=1k
rspread_p TISSUE_P layer_p {rspread} noisy={noisy}
cdouble_p layer_p board_p 100n
rdouble_p layer_p board_p 1meg noisy={noisy}
cblock_p board_p PAD_P 1u
rbias_p PAD_P BIAS 1meg noisy={noisy}
cpad_p PAD_P 0 2p

rspread_n TISSUE_N layer_n {rspread} noisy={noisy}
cdouble_n layer_n board_n 100n
rdouble_n layer_n board_n 1meg noisy={noisy}
cblock_n board_n PAD_N 1u
rbias_n PAD_N BIAS 1meg noisy={noisy}
cpad_n PAD_N 0 2p
.ends probe
