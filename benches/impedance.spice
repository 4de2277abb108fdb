* Coquia impedance bench: Cole tissue read against a calibration resistor through the demodulator
.include netlists.spice

* A bench current source drives the calibration resistor and the tissue in series
* between the drive electrodes, on a 50 mV common-mode drive. The sense electrodes
* read the resistor in one DEMOD session and the tissue in the next, each with POL
* low and high. The tissue is the healthy Cole model at 100 kHz as its series R and
* C, which equal the Cole impedance exactly at that frequency.
.param vcm=0.4 edge=2n
.param excitation_hz=100e3 tissue_r=899.7902 tissue_c=3.763904e-09 calibration_r=1000
.param sensed=1m common_mode=50m
.param current={sensed / sqrt(tissue_r ** 2 + (1 / (6.283185307179586 * excitation_hz * tissue_c)) ** 2)}

* DCLK runs throughout, high for 40% of its period, so DEMOD and POL can change
* while it is low and still half a period before its next rising edge.
.param period={1 / (8 * excitation_hz)} high=0.4 change=0.45

* Each read starts FIRST DCLK periods after the session's first edge. After a POL
* change, LAG periods pass before a read counts, for the LO to invert. DEMOD rises
* again a whole number of excitation periods (RESTART) after its first rise, as the
* system must, so that the LO keeps its phase against the current.
.param first=4 lag=3 length=14 restart=5

* schedule
.param clock={period} demod_1={clock - (1 - change) * period}
.param part={(lag + length) * period} skip={lag * period} shift={restart * 8 * period}
.param c0={clock + (first + change) * period} c1={c0 + part} c2={c0 + 2 * part}
.param demod_2={demod_1 + shift} d0={c0 + shift} d1={d0 + part} d2={d0 + 2 * part}
.param switch={c2 + period}
.csparam stop={d2}

vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0

* Drive, calibration resistor and tissue. The current starts at its peak after the
* operating point, so the tissue's capacitor carries no DC. A current there at the
* operating point would charge the drive nodes through the leaks to hundreds of volts.
vbody body 0 sin(0 {common_mode} {excitation_hz})
bexcite body drive i = 'current * cos(2 * pi * excitation_hz * time) * (time > 0)'
rcal drive mid {calibration_r}
rtissue mid gap {tissue_r}
ctissue gap body {tissue_c}
rleak_drive drive body 1g
rleak_mid mid body 1g
rleak_gap gap body 1g

* sense electrodes on the resistor while SENSE is low, on the tissue while it is high
.model closed_low sw(vt={-vdd / 2} ron=1m roff=1t)
.model closed_high sw(vt={vdd / 2} ron=1m roff=1t)
scal_p tissue_p drive 0 sense closed_low
scal_n tissue_n mid 0 sense closed_low
stissue_p tissue_p mid sense 0 closed_high
stissue_n tissue_n body sense 0 closed_high
vsense sense 0 pwl(0 0 {switch} 0 {switch + edge} {vdd})

vdclk dclk_src 0 pulse(0 {vdd} {clock - edge / 2} {edge} {edge} {high * period - edge} {period})
vdemod demod_src 0 pwl(0 0 {demod_1} 0 {demod_1 + edge} {vdd} {c2} {vdd} {c2 + edge} 0 {demod_2} 0 {demod_2 + edge} {vdd})
vpol pol_src 0 pwl(0 0 {c1} 0 {c1 + edge} {vdd} {c2} {vdd} {c2 + edge} 0 {d1} 0 {d1 + edge} {vdd})

* schedule record: the read under way, 0 between reads and while the LO inverts
vread read 0 pwl(0 0 {c0} 0 {c0 + edge} 1 {c1 - edge} 1 {c1} 0
+ {c1 + skip} 0 {c1 + skip + edge} 1 {c2 - edge} 1 {c2} 0
+ {d0} 0 {d0 + edge} 2 {d1 - edge} 2 {d1} 0
+ {d1 + skip} 0 {d1 + skip + edge} 2 {d2 - edge} 2 {d2} 0)

xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn dclk_src demod_src pol_src
+ ioutp ioutn qoutp qoutn rig_demod

.control
set wr_singlescale
set wr_vecnames
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(dclk_src) v(demod_src) v(pol_src) v(read) v(sense)
tran 10n $&stop 0 10n
wrdata impedance.txt v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(dclk_src) v(demod_src) v(pol_src) v(read) v(sense)
.endc
