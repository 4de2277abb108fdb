* Coquia demod bench: I and Q of the synchronous demodulator behind the whole macro
.include netlists.spice

* The macro powers up once with DEMOD low. The first DEMOD session runs DCLK at
* 8 MHz and reads a 1 MHz tone at two phases 90 deg apart and a 3 MHz tone, the
* second runs DCLK at 800 kHz and reads a 100 kHz tone, each read with POL low and
* high. DCLK is still while DEMOD rises and changes only while DEMOD is low.
.param vcm=0.4 tone=1m edge=2n
.param fast=125n slow=1.25u

* DCLK is high for 40% of its period, so DEMOD and POL can change while it is low
* and still half a period before its next rising edge.
.param high=0.4 change=0.45

* Each read starts FIRST DCLK periods after its session's first edge. After a POL
* change, LAG periods pass before a read counts, for the LO to invert.
.param first_a=4 first_b=4 lag=3 length_a=64 length_b=14

* schedule
.param demod_a=0.5u clock_a=2.5u
.param part_a={(lag + length_a) * fast}
.param a0={clock_a + (first_a + change) * fast}
.param a1={a0 + part_a} a2={a0 + 2 * part_a} a3={a0 + 3 * part_a}
.param a4={a0 + 4 * part_a} a5={a0 + 5 * part_a} a6={a0 + 6 * part_a}
.param edges_a={first_a + 6 * (lag + length_a) + 1}
.param demod_b={a6 + 0.2u} clock_b={a6 + 1u}
.param part_b={(lag + length_b) * slow}
.param b0={clock_b + (first_b + change) * slow}
.param b1={b0 + part_b} b2={b0 + 2 * part_b}
.param ref_a={clock_a + 2 * fast} ref_b={clock_b + 2 * slow}
.param skip_a={lag * fast} skip_b={lag * slow}
.csparam stop={b2}

vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
vtissue tissue_n 0 0

* the tone, phased against each session's reference DCLK edge
bsignal tissue_p tissue_n v = 'tone * (sin(2 * pi / (8 * fast) * (time - ref_a)) * (time < a2)
+ + cos(2 * pi / (8 * fast) * (time - ref_a)) * (time >= a2) * (time < a4)
+ + sin(6 * pi / (8 * fast) * (time - ref_a)) * (time >= a4) * (time < a6)
+ + sin(2 * pi / (8 * slow) * (time - ref_b)) * (time >= a6))'

* DCLK, one source a session
vdclk_a dclk_src dclk_b pulse(0 {vdd} {clock_a - edge / 2} {edge} {edge} {high * fast - edge} {fast} {edges_a})
vdclk_b dclk_b 0 pulse(0 {vdd} {clock_b - edge / 2} {edge} {edge} {high * slow - edge} {slow})

vdemod demod_src 0 pwl(0 0 {demod_a} 0 {demod_a + edge} {vdd} {a6} {vdd} {a6 + edge} 0 {demod_b} 0 {demod_b + edge} {vdd})
vpol pol_src 0 pwl(0 0 {a1} 0 {a1 + edge} {vdd} {a3} {vdd} {a3 + edge} 0 {a5} 0 {a5 + edge} {vdd}
+ {a6} {vdd} {a6 + edge} 0 {b1} 0 {b1 + edge} {vdd})

* Schedule records: the read under way (0 between reads and while the LO
* inverts) and the tone's frequency in MHz.
vread read 0 pwl(0 0 {a0} 0 {a0 + edge} 1 {a1 - edge} 1 {a1} 0
+ {a1 + skip_a} 0 {a1 + skip_a + edge} 1 {a2 - edge} 1 {a2} 0
+ {a2 + skip_a} 0 {a2 + skip_a + edge} 2 {a3 - edge} 2 {a3} 0
+ {a3 + skip_a} 0 {a3 + skip_a + edge} 2 {a4 - edge} 2 {a4} 0
+ {a4 + skip_a} 0 {a4 + skip_a + edge} 3 {a5 - edge} 3 {a5} 0
+ {a5 + skip_a} 0 {a5 + skip_a + edge} 3 {a6 - edge} 3 {a6} 0
+ {b0} 0 {b0 + edge} 4 {b1 - edge} 4 {b1} 0
+ {b1 + skip_b} 0 {b1 + skip_b + edge} 4 {b2 - edge} 4 {b2} 0)
vtone_mhz tone_mhz 0 pwl(0 {1u / (8 * fast)} {a4} {1u / (8 * fast)} {a4 + edge} {3u / (8 * fast)}
+ {a6} {3u / (8 * fast)} {a6 + edge} {1u / (8 * slow)})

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

save v(outp) v(outn) v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(dclk_src) v(demod_src) v(pol_src) v(read) v(tone_mhz)
tran 10n $&stop 0 10n
wrdata demod.txt v(outp) v(outn) v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(dclk_src) v(demod_src) v(pol_src) v(read) v(tone_mhz)
.endc
