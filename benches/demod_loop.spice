* Coquia demodulator loop bench: differential and common-mode loops of both op-amps
.include ../build/cells/cfia_bias.spice
.include ../build/cells/cfia_demod.spice

.param vcm=0.4 cload=2p
vsupply vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vdemod demod 0 {vdd}
xbias vdd 0 vbn vbp cfia_bias
xdemod vdd 0 outp outn vcm vbn vbp demod lo_i lo_ib lo_q lo_qb ioutp ioutn qoutp qoutn cfia_demod
cload_ip ioutp 0 {cload}
cload_in ioutn 0 {cload}
cload_qp qoutp 0 {cload}
cload_qn qoutn 0 {cload}

* LO_I and LO_Q high, so Rin joins the virtual grounds as in a read
vlo_i lo_i 0 {vdd}
vlo_ib lo_ib 0 0
vlo_q lo_q 0 {vdd}
vlo_qb lo_qb 0 0

* Each loop is opened at the rsil links between the virtual grounds and the
* op-amp gates: a series voltage run, then a shunt current run, op-amp side
* positive. The links carry no current, so the sources shunt them at DC.
vbreak_ip xdemod.igp xdemod.ivgp dc 0 ac 0
vbreak_in xdemod.ign xdemod.ivgn dc 0 ac 0
iinject_ip 0 xdemod.ivgp dc 0 ac 0
iinject_in 0 xdemod.ivgn dc 0 ac 0
vbreak_qp xdemod.qgp xdemod.qvgp dc 0 ac 0
vbreak_qn xdemod.qgn xdemod.qvgn dc 0 ac 0
iinject_qp 0 xdemod.qvgp dc 0 ac 0
iinject_qn 0 xdemod.qvgn dc 0 ac 0

.control
op

* operating point
let out_cm_i_mv = 1e3 * ((v(ioutp) + v(ioutn)) / 2 - v(vcm))
let out_cm_q_mv = 1e3 * ((v(qoutp) + v(qoutn)) / 2 - v(vcm))
print out_cm_i_mv out_cm_q_mv

* The halves of each op-amp are equal, so an equal and opposite drive at both
* breaks opens the differential loop and an equal drive the common-mode loop.

* I channel, differential
alter @vbreak_ip[acmag] = 1
alter @vbreak_in[acmag] = 1
alter @vbreak_in[acphase] = 180
ac dec 40 1k 1g
let tv = -(v(xdemod.ivgp) - v(xdemod.ivgn)) / (v(xdemod.igp) - v(xdemod.ign))
set voltage_run = $curplot
alter @vbreak_ip[acmag] = 0
alter @vbreak_in[acmag] = 0
alter @iinject_ip[acmag] = 1
alter @iinject_in[acmag] = 1
alter @iinject_in[acphase] = 180
ac dec 40 1k 1g
let ti = (2 + i(vbreak_ip) - i(vbreak_in)) / -(i(vbreak_ip) - i(vbreak_in))
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_i_diff when loop_db = 0
meas ac phase_i_diff find loop_deg when loop_db = 0
meas ac gain_i_diff_db find loop_db at=1k
let pm_i_diff_deg = 180 + phase_i_diff
print pm_i_diff_deg
set i_diff = $curplot
alter @iinject_ip[acmag] = 0
alter @iinject_in[acmag] = 0

* I channel, common mode
alter @vbreak_ip[acmag] = 1
alter @vbreak_in[acmag] = 1
alter @vbreak_in[acphase] = 0
ac dec 40 1k 1g
let tv = -(v(xdemod.ivgp) + v(xdemod.ivgn)) / (v(xdemod.igp) + v(xdemod.ign))
set voltage_run = $curplot
alter @vbreak_ip[acmag] = 0
alter @vbreak_in[acmag] = 0
alter @iinject_ip[acmag] = 1
alter @iinject_in[acmag] = 1
alter @iinject_in[acphase] = 0
ac dec 40 1k 1g
let ti = (2 + i(vbreak_ip) + i(vbreak_in)) / -(i(vbreak_ip) + i(vbreak_in))
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_i_cm when loop_db = 0
meas ac phase_i_cm find loop_deg when loop_db = 0
meas ac gain_i_cm_db find loop_db at=1k
let pm_i_cm_deg = 180 + phase_i_cm
print pm_i_cm_deg
set i_cm = $curplot
alter @iinject_ip[acmag] = 0
alter @iinject_in[acmag] = 0

* Q channel, differential
alter @vbreak_qp[acmag] = 1
alter @vbreak_qn[acmag] = 1
alter @vbreak_qn[acphase] = 180
ac dec 40 1k 1g
let tv = -(v(xdemod.qvgp) - v(xdemod.qvgn)) / (v(xdemod.qgp) - v(xdemod.qgn))
set voltage_run = $curplot
alter @vbreak_qp[acmag] = 0
alter @vbreak_qn[acmag] = 0
alter @iinject_qp[acmag] = 1
alter @iinject_qn[acmag] = 1
alter @iinject_qn[acphase] = 180
ac dec 40 1k 1g
let ti = (2 + i(vbreak_qp) - i(vbreak_qn)) / -(i(vbreak_qp) - i(vbreak_qn))
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_q_diff when loop_db = 0
meas ac phase_q_diff find loop_deg when loop_db = 0
meas ac gain_q_diff_db find loop_db at=1k
let pm_q_diff_deg = 180 + phase_q_diff
print pm_q_diff_deg
set q_diff = $curplot
alter @iinject_qp[acmag] = 0
alter @iinject_qn[acmag] = 0

* Q channel, common mode
alter @vbreak_qp[acmag] = 1
alter @vbreak_qn[acmag] = 1
alter @vbreak_qn[acphase] = 0
ac dec 40 1k 1g
let tv = -(v(xdemod.qvgp) + v(xdemod.qvgn)) / (v(xdemod.qgp) + v(xdemod.qgn))
set voltage_run = $curplot
alter @vbreak_qp[acmag] = 0
alter @vbreak_qn[acmag] = 0
alter @iinject_qp[acmag] = 1
alter @iinject_qn[acmag] = 1
alter @iinject_qn[acphase] = 0
ac dec 40 1k 1g
let ti = (2 + i(vbreak_qp) + i(vbreak_qn)) / -(i(vbreak_qp) + i(vbreak_qn))
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_q_cm when loop_db = 0
meas ac phase_q_cm find loop_deg when loop_db = 0
meas ac gain_q_cm_db find loop_db at=1k
let pm_q_cm_deg = 180 + phase_q_cm
print pm_q_cm_deg
set q_cm = $curplot
alter @iinject_qp[acmag] = 0
alter @iinject_qn[acmag] = 0

* worst of the two channels
let pm_diff_deg = {$i_diff}.pm_i_diff_deg
let pm_other = {$q_diff}.pm_q_diff_deg
if pm_other < pm_diff_deg
  let pm_diff_deg = pm_other
end
let pm_cm_deg = {$i_cm}.pm_i_cm_deg
let pm_other = {$q_cm}.pm_q_cm_deg
if pm_other < pm_cm_deg
  let pm_cm_deg = pm_other
end
print pm_diff_deg pm_cm_deg
.endc
