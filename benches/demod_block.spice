* Coquia demodulator block bench: conversion, phase and I/Q match at 1 MHz and 100 kHz, supply current and park
.include ../build/cells/cfia_bias.spice
.include ../build/cells/cfia_demod.spice

.param vcm=0.4 amp=0.05 f=1meg
.param tdemod=1u tlo=2u tref={tlo + 0.5n}
.param phase_b=90 tphase=19.125u tpol1=10.625u tpol2=19.125u tpol3=27.625u

* the demodulator has a supply of its own, so its current is read alone
vsupply vdd 0 {vdd}
vsupply_demod vdd_demod 0 {vdd}
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
xbias vdd 0 vbn vbp cfia_bias
xdemod vdd_demod 0 outp outn vcm vbn vbp demod lo_i lo_ib lo_q lo_qb ioutp ioutn qoutp qoutn cfia_demod
cload_ip ioutp 0 2p
cload_in ioutn 0 2p
cload_qp qoutp 0 2p
cload_qn qoutn 0 2p

* Differential tone around VCM. Its phase is given against tref, the middle of
* LO_I's first rising edge, and it steps to phase_b at tphase.
vtone_a tone_a 0 sin(0 {amp} {f} 0 0 {-360 * f * tref})
vtone_b tone_b 0 sin(0 {amp} {f} 0 0 {phase_b - 360 * f * tref})
vselect_b select_b 0 pwl(0 0 {tphase} 0 {tphase + 1n} 1)
bout_p outp 0 v = {vcm} + 0.5 * ((1 - v(select_b)) * v(tone_a) + v(select_b) * v(tone_b))
bout_n outn 0 v = {vcm} - 0.5 * ((1 - v(select_b)) * v(tone_a) + v(select_b) * v(tone_b))

* DEMOD and LO timing
vdemod demod_src 0 pwl(0 0 {tdemod} 0 {tdemod + 1n} {vdd})
rdemod demod_src demod 1k
venable enable 0 pwl(0 0 {tlo} 0 {tlo + 1n} 1)
vphase_i phase_i 0 pulse(0 1 {tlo} 1n 1n {0.5 / f - 1n} {1 / f})
vphase_q phase_q 0 pulse(0 1 {tlo + 0.25 / f} 1n 1n {0.5 / f - 1n} {1 / f})

* The logic holds all four LOs low until it starts. pol inverts both LOs for the
* second read of each pair, as POL does.
vpol pol 0 pwl(0 0 {tpol1} 0 {tpol1 + 1n} 1 {tpol2} 1 {tpol2 + 1n} 0 {tpol3} 0 {tpol3 + 1n} 1)
blo_i lo_i_drive 0 v = {vdd} * v(enable) * ((1 - v(pol)) * v(phase_i) + v(pol) * (1 - v(phase_i)))
blo_ib lo_ib_drive 0 v = {vdd} * v(enable) * ((1 - v(pol)) * (1 - v(phase_i)) + v(pol) * v(phase_i))
blo_q lo_q_drive 0 v = {vdd} * v(enable) * ((1 - v(pol)) * v(phase_q) + v(pol) * (1 - v(phase_q)))
blo_qb lo_qb_drive 0 v = {vdd} * v(enable) * ((1 - v(pol)) * (1 - v(phase_q)) + v(pol) * v(phase_q))

* flip-flop drive and wire
rlo_i lo_i_drive lo_i 1k
rlo_ib lo_ib_drive lo_ib 1k
rlo_q lo_q_drive lo_q 1k
rlo_qb lo_qb_drive lo_qb 1k
cwire_i lo_i 0 20f
cwire_ib lo_ib 0 20f
cwire_q lo_q 0 20f
cwire_qb lo_qb 0 20f

.csparam amp={amp}

* Each read waits eight filter time constants (6.4 us) and then averages whole
* LO periods. Every switch of the schedule falls between LO edges.
.control
save ioutp ioutn qoutp qoutn vcm i(vsupply_demod) i(bout_p)

* 1 MHz: DEMOD low, then tone phase 0 and 90 deg, each read twice
tran 1n 36.625u 0 5n
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let park_ioutp = v(ioutp) - v(vcm)
let park_ioutn = v(ioutn) - v(vcm)
let park_qoutp = v(qoutp) - v(vcm)
let park_qoutn = v(qoutn) - v(vcm)
meas tran idd_off avg i(vsupply_demod) from=0.5u to=1u
meas tran input_off avg i(bout_p) from=0 to=1u
meas tran park_ip avg park_ioutp from=0.5u to=1u
meas tran park_in avg park_ioutn from=0.5u to=1u
meas tran park_qp avg park_qoutp from=0.5u to=1u
meas tran park_qn avg park_qoutn from=0.5u to=1u
meas tran i_a0 avg i_out from=8.625u to=10.625u
meas tran q_a0 avg q_out from=8.625u to=10.625u
meas tran i_a1 avg i_out from=17.125u to=19.125u
meas tran q_a1 avg q_out from=17.125u to=19.125u
meas tran i_b0 avg i_out from=25.625u to=27.625u
meas tran q_b0 avg q_out from=25.625u to=27.625u
meas tran i_b1 avg i_out from=34.625u to=36.625u
meas tran q_b1 avg q_out from=34.625u to=36.625u
meas tran idd_on avg i(vsupply_demod) from=34.625u to=36.625u
set fast = $curplot

* 100 kHz: tone phase 0, read twice
alterparam f=100k
alterparam tphase=100u
alterparam tpol1=19.25u
alterparam tpol2=100u
alterparam tpol3=200u
reset
tran 1n 36.25u 0 5n
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
meas tran i_s0 avg i_out from=9.25u to=19.25u
meas tran q_s0 avg q_out from=9.25u to=19.25u
meas tran i_s1 avg i_out from=26.25u to=36.25u
meas tran q_s1 avg q_out from=26.25u to=36.25u

* I - jQ of each read pair
let full = 2 / pi * amp
let z_a = ({$fast}.i_a0 - {$fast}.i_a1) / 2 - j(({$fast}.q_a0 - {$fast}.q_a1) / 2)
let z_b = ({$fast}.i_b0 - {$fast}.i_b1) / 2 - j(({$fast}.q_b0 - {$fast}.q_b1) / 2)
let z_s = (i_s0 - i_s1) / 2 - j((q_s0 - q_s1) / 2)

* conversion and phase
let conversion_1m = mag(z_a) / full
let conversion_100k = mag(z_s) / full
let conversion_ratio = conversion_1m / conversion_100k
let phase_error_0_deg = 180 / pi * ph(z_a)
let phase_error_90_deg = 180 / pi * ph(z_b * (0 - j(1)))
let phase_error_deg = abs(phase_error_0_deg)
if abs(phase_error_90_deg) > phase_error_deg
  let phase_error_deg = abs(phase_error_90_deg)
end

* The two tone phases 90 deg apart put all of the tone on I in one read and on Q
* in the other, so each channel's gain is the length of its two readings.
let gain_i = sqrt(real(z_a)^2 + real(z_b)^2)
let gain_q = sqrt(imag(z_a)^2 + imag(z_b)^2)
let iq_mismatch_pct = 100 * (gain_i / gain_q - 1)

* supply, input and park with DEMOD low
let idd_on_ua = -1e6 * {$fast}.idd_on
let idd_off_ua = -1e6 * {$fast}.idd_off
let input_off_na = 1e9 * {$fast}.input_off
let park_error_mv = 1e3 * abs({$fast}.park_ip)
let park = 1e3 * abs({$fast}.park_in)
if park > park_error_mv
  let park_error_mv = park
end
let park = 1e3 * abs({$fast}.park_qp)
if park > park_error_mv
  let park_error_mv = park
end
let park = 1e3 * abs({$fast}.park_qn)
if park > park_error_mv
  let park_error_mv = park
end

print conversion_1m conversion_100k conversion_ratio
print phase_error_0_deg phase_error_90_deg phase_error_deg iq_mismatch_pct
print idd_on_ua idd_off_ua input_off_na park_error_mv
.endc
