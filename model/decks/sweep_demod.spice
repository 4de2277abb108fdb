* Coquia spectroscopy sweep through the model's demodulator

* The excitation runs at half its amplitude for its first half period, so that the
* tissue's capacitors swing about zero from then on and the probe's blocking
* capacitors see no step. LO_I is high while the excitation is positive, and LO_Q
* lags it by a quarter period.

* The calibration resistor shorts each capacitor through r_bypass instead of taking
* a huge capacitor as the AC sweep does, because a farad in a transient run leaves
* the matrix so ill-conditioned that the resistor's voltage comes out 0.4% low.
.include @HEADER@
.include @ROOT@/benches/probe.spice
.param vcm=0.4 excitation=@EXCITATION@ f=1k r_load=1k c_load=1n r_bypass=1t

vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100

bexcite 0 drive i = {excitation} * sin({2 * pi * f} * time) * (time < {0.5 / f} ? 0.5 : 1)
rnear drive near {r_load}
cnear near tissue_p {c_load}
rgap tissue_p gap {r_load}
cgap gap tissue_n {c_load}
rfar tissue_n far {r_load}
cfar far 0 {c_load}
rbypass_near near tissue_p {r_bypass} noisy=0
rbypass_gap gap tissue_n {r_bypass} noisy=0
rbypass_far far 0 {r_bypass} noisy=0
rleak_drive drive 0 1g noisy=0
rleak_p tissue_p 0 1g noisy=0
rleak_n tissue_n 0 1g noisy=0
xprobe tissue_p tissue_n inp_pad inn_pad vcm probe noisy=0

vlo_i lo_i 0 pulse({vdd} 0 {0.5 / f - 0.5n} 1n 1n {0.5 / f - 1n} {1 / f})
vlo_q lo_q 0 pulse(0 {vdd} {0.25 / f - 0.5n} 1n 1n {0.5 / f - 1n} {1 / f})

nmacro supply 0 inp_pad inn_pad vcm outp outn lo_i lo_q ioutp ioutn qoutp qoutn coquia_fitted
.model coquia_fitted coquia @PARAMETERS@
cload_p outp 0 2p
cload_n outn 0 2p
cload_ip ioutp 0 2p
cload_in ioutn 0 2p
cload_qp qoutp 0 2p
cload_qn qoutn 0 2p

.control
pre_osdi @OSDI@
save ioutp ioutn qoutp qoutn
@POINTS@
.endc
.end
