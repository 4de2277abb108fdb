* Coquia datasheet response bench: gain, phase and pad admittance, and gain against VCM
.include ../benches/netlists.spice
.include surroundings.spice

* The tissue is driven differentially, half a volt each way, so both pads see the
* drive of normal use.
.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vdrive_p tissue_p 0 dc 0 ac 0.5
vdrive_n tissue_n 0 dc 0 ac 0.5 180
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn sensed_rig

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

ac dec 40 100 100meg
let gain = (v(outp) - v(outn)) / (v(tissue_p) - v(tissue_n))
let pad_p = i(v.xrig.vpad_p) / v(xrig.inp_pad)
let pad_n = i(v.xrig.vpad_n) / v(xrig.inn_pad)
wrdata response.txt gain pad_p pad_n

* Gain at 10 kHz against the electrode bias. The sources are altered in place,
* because a reset reloads the whole netlist. Each point logs its powered-up state
* after a marker line, so a point whose operating point fell back can be told from
* the others. Newton's first try from zero fails on every point here and costs
* two thirds of the time, so the loop goes straight to gmin stepping. A DC sweep
* of VCM was tried instead and lost its operating point at ss_cold. The sweep
* stops at 0.85 V, because at 0.90 V the ss_cold operating point is not a number
* and the AC run aborts.
option noopiter
foreach value 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
  echo "vcm_point $value"
  alter vcm dc = $value
  alter vtone_p dc = $value
  alter vtone_n dc = $value
  op
  let point_n = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
  let point_p = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
  let point_out = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
  let point_in = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
  echo "vcm_state $value $&point_n $&point_p $&point_out $&point_in"
  ac lin 1 10k 10k
  let point_gain = mag((v(outp) - v(outn)) / (v(tissue_p) - v(tissue_n)))
  echo "vcm_gain $value $&point_gain"
end
.endc
