* Channel response with LO_I and LO_Q held high
set wr_singlescale
set wr_vecnames
let demod_amplitude = amp
let demod_frequency = f
print demod_amplitude demod_frequency
op
let demod_supply_ua = -1e6 * i(vsupply)
let demod_i_cm_error_mv = 1e3 * ((v(ioutp) + v(ioutn)) / 2 - v(vcm))
let demod_q_cm_error_mv = 1e3 * ((v(qoutp) + v(qoutn)) / 2 - v(vcm))
print demod_supply_ua demod_i_cm_error_mv demod_q_cm_error_mv
ac dec 20 10k 10meg
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let v_in = v(outp) - v(outn)
wrdata @PREFIX@demod_ac.txt i_out q_out v_in
destroy all

* 1 MHz reads: tone phase 0 and 90 deg, each with POL low and high. Each read
* waits eight filter time constants and then averages two whole LO periods.
alter vhold = 0
save ioutp ioutn qoutp qoutn
tran 1n 36.625u 0 @MAX_STEP@
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
meas tran i_a0 avg i_out from=8.625u to=10.625u
meas tran q_a0 avg q_out from=8.625u to=10.625u
meas tran i_a1 avg i_out from=17.125u to=19.125u
meas tran q_a1 avg q_out from=17.125u to=19.125u
meas tran i_b0 avg i_out from=25.625u to=27.625u
meas tran q_b0 avg q_out from=25.625u to=27.625u
meas tran i_b1 avg i_out from=34.625u to=36.625u
meas tran q_b1 avg q_out from=34.625u to=36.625u
echo "demod_read $&i_a0 $&q_a0 $&i_a1 $&q_a1 $&i_b0 $&q_b0 $&i_b1 $&q_b1"
