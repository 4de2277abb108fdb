* Coquia model fit: transconductance and transresistance of the two stages

* The macro's loops are joined as in netlist/coquia.spice, but the output stage's
* virtual grounds come out as ports, so that they can be held or driven. The instance
* names follow the rig's, so the nodesets of the whole circuit apply.
.include @HEADER@
.include netlists.sp
.include @NODESET@

.subckt coquia_open VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN VGP VGN
xcore VDD VSS INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN
+ DCLK DEMOD POL IOUTP IOUTN QOUTP QOUTN
+ O1 O2 O2 O1 VGP VGN VGP VGN CMC CMC CMD CMD CAS CAS coquia_core
.ends coquia_open

.subckt rig_open SUPPLY TISSUE_P TISSUE_N TONE_P_SRC TONE_N_SRC TEST_SRC TCK_SRC VCM_SRC OUTP OUTN VGP VGN
rsupply SUPPLY VDD 0.2 noisy=0
rvcm VCM_SRC VCM 100 noisy=0
rtone_p TONE_P_SRC TONE_P 50 noisy=0
rtone_n TONE_N_SRC TONE_N 50 noisy=0
rtest TEST_SRC TEST 50 noisy=0
rtck TCK_SRC TCK 50 noisy=0
xprobe TISSUE_P TISSUE_N INP_PAD INN_PAD VCM probe noisy=0
xdut VDD 0 INP_PAD INN_PAD VCM TONE_P TONE_N TEST TCK OUTP OUTN 0 0 0 IOUTP IOUTN QOUTP QOUTN VGP VGN coquia_open
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload_ip IOUTP 0 2p
cload_in IOUTN 0 2p
cload_qp QOUTP 0 2p
cload_qn QOUTN 0 2p
.ends rig_open

.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vdiff tissue_p tissue_n dc 0 ac 0
vtissue tissue_n 0 dc 0 ac 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn vgp vgn rig_open

* injection into the virtual grounds, +1/2 A and -1/2 A
iinject_p 0 vgp dc 0 ac 0.5
iinject_n vgn 0 dc 0 ac 0.5

* The hold is an ammeter and a resistor to the output common mode. The resistor is
* open for the transresistance run and 1 mohm for the transconductance run.
vsense_p vgp hold_p dc 0
vsense_n vgn hold_n dc 0
rhold_p hold_p held 1e12 noisy=0
rhold_n hold_n held 1e12 noisy=0
vheld held 0 dc @HELD@

.control
set wr_singlescale
set wr_vecnames

* transresistance: current into the virtual grounds, inputs at rest
op
@STATE@
save outp outn vgp vgn
ac dec 20 1k 30meg
let vout = v(outp) - v(outn)
let vground = v(vgp) - v(vgn)
wrdata transresistance.txt vout vground

* transconductance: the input stage driven through the probe, grounds held
alter rhold_p = 1e-3
alter rhold_n = 1e-3
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0
alter @vdiff[acmag] = 1
delete all
op
@STATE@
save outp outn xrig.inp_pad xrig.inn_pad vsense_p#branch vsense_n#branch
ac dec 20 1k 30meg
let current = i(vsense_p) - i(vsense_n)
let vpads = v(xrig.inp_pad) - v(xrig.inn_pad)
let vout = v(outp) - v(outn)
wrdata transconductance.txt current vpads vout
.endc
.end
