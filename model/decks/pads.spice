* A second macro with its pads on ideal sources, for the pad currents

* Every node of this circuit starts with pad_ so that the rig's operating point can
* be taken apart from it.
vpad_supply pad_supply 0 {vdd}
rpad_supply pad_supply pad_vdd 0.2
vpad_vcm pad_vcm 0 {vcm}
vpad_c pad_c 0 dc {vcm} ac 0
vpad_p pad_p pad_c dc 0 ac 0.5
vpad_n pad_c pad_n dc 0 ac 0.5
xpad pad_vdd 0 pad_p pad_n pad_vcm pad_vcm pad_vcm 0 0 pad_outp pad_outn 0 0 0
+ pad_ioutp pad_ioutn pad_qoutp pad_qoutn coquia
cpad_load_p pad_outp 0 2p
cpad_load_n pad_outn 0 2p
cpad_load_ip pad_ioutp 0 2p
cpad_load_in pad_ioutn 0 2p
cpad_load_qp pad_qoutp 0 2p
cpad_load_qn pad_qoutn 0 2p
