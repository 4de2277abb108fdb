* Coquia model fit: drive of the demodulator block runs, as in benches/demod_block.spice

* The output tone is an ideal differential sine around VCM, with its phase given
* against tref, the middle of LO_I's first rising edge. It steps to phase_b at
* tphase. The AC sources sit in series with it for the run with the LOs held.
.param vcm=0.4 amp=0.05 f=1meg
.param tdemod=1u tlo=2u tref={tlo + 0.5n}
.param phase_b=90 tphase=19.125u tpol1=10.625u tpol2=19.125u tpol3=27.625u
.csparam amp={amp} f={f}

vsupply vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100

vtone_a tone_a 0 sin(0 {amp} {f} 0 0 {-360 * f * tref})
vtone_b tone_b 0 sin(0 {amp} {f} 0 0 {phase_b - 360 * f * tref})
vselect_b select_b 0 pwl(0 0 {tphase} 0 {tphase + 1n} 1)
bout_p tone_p 0 v = {vcm} + 0.5 * ((1 - v(select_b)) * v(tone_a) + v(select_b) * v(tone_b))
bout_n tone_n 0 v = {vcm} - 0.5 * ((1 - v(select_b)) * v(tone_a) + v(select_b) * v(tone_b))
vac_p outp tone_p dc 0 ac 0.5
vac_n tone_n outn dc 0 ac 0.5

* DEMOD and LO timing. hold at 1 keeps DEMOD, LO_I and LO_Q high for the AC run.
vhold hold 0 dc 1
vdemod_step demod_step 0 pwl(0 0 {tdemod} 0 {tdemod + 1n} 1)
bdemod demod_src 0 v = {vdd} * (v(hold) + (1 - v(hold)) * v(demod_step))
rdemod demod_src demod 1k
venable enable 0 pwl(0 0 {tlo} 0 {tlo + 1n} 1)
vphase_i phase_i 0 pulse(0 1 {tlo} 1n 1n {0.5 / f - 1n} {1 / f})
vphase_q phase_q 0 pulse(0 1 {tlo + 0.25 / f} 1n 1n {0.5 / f - 1n} {1 / f})
vpol pol 0 pwl(0 0 {tpol1} 0 {tpol1 + 1n} 1 {tpol2} 1 {tpol2 + 1n} 0 {tpol3} 0 {tpol3 + 1n} 1)
blo_i lo_i_drive 0 v = {vdd} * (v(hold) + (1 - v(hold)) * v(enable) * ((1 - v(pol)) * v(phase_i) + v(pol) * (1 - v(phase_i))))
blo_ib lo_ib_drive 0 v = {vdd} * (1 - v(hold)) * v(enable) * ((1 - v(pol)) * (1 - v(phase_i)) + v(pol) * v(phase_i))
blo_q lo_q_drive 0 v = {vdd} * (v(hold) + (1 - v(hold)) * v(enable) * ((1 - v(pol)) * v(phase_q) + v(pol) * (1 - v(phase_q))))
blo_qb lo_qb_drive 0 v = {vdd} * (1 - v(hold)) * v(enable) * ((1 - v(pol)) * (1 - v(phase_q)) + v(pol) * v(phase_q))

* flip-flop drive and wire
rlo_i lo_i_drive lo_i 1k
rlo_ib lo_ib_drive lo_ib 1k
rlo_q lo_q_drive lo_q 1k
rlo_qb lo_qb_drive lo_qb 1k
cwire_i lo_i 0 20f
cwire_ib lo_ib 0 20f
cwire_q lo_q 0 20f
cwire_qb lo_qb 0 20f

cload_ip ioutp 0 2p
cload_in ioutn 0 2p
cload_qp qoutp 0 2p
cload_qn qoutn 0 2p
