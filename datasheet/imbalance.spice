* Coquia datasheet imbalance bench: CMRR against unequal electrode impedances
.include ../benches/netlists.spice
.include surroundings.spice

* The positive electrode's spreading resistance, double-layer resistance and
* double-layer impedance are scaled by 1 + x. The devices are altered in place,
* because a reset reloads the whole netlist. Each AC run makes a new plot, so the
* differential gains are kept as text until the line is written.
.param vcm=0.4
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vdiff tissue_p tissue_n dc 0 ac 1
vtissue tissue_n 0 dc 0 ac 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn unequal_rig

.control
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

option noopiter
foreach share -0.2 -0.1 -0.05 -0.02 -0.01 0 0.01 0.02 0.05 0.1 0.2
  let scale = 1 + $share
  let spread = 1k * scale
  let layer_r = 1meg * scale
  let layer_c = 100n / scale
  alter @r.xrig.xprobe.rspread_p[resistance] = $&spread
  alter @r.xrig.xprobe.rdouble_p[resistance] = $&layer_r
  alter @c.xrig.xprobe.cdouble_p[capacitance] = $&layer_c
  alter @vdiff[acmag] = 1
  alter @vtissue[acmag] = 0
  ac dec 1 100k 1meg
  let dm_100k = mag(v(outp)[0] - v(outn)[0])
  let dm_1m = mag(v(outp)[1] - v(outn)[1])
  set differential = "$&dm_100k $&dm_1m"
  alter @vdiff[acmag] = 0
  alter @vtissue[acmag] = 1
  ac dec 1 100k 1meg
  let cm_100k = mag(v(outp)[0] - v(outn)[0])
  let cm_1m = mag(v(outp)[1] - v(outn)[1])
  echo "imbalance_point $share $differential $&cm_100k $&cm_1m"
end
.endc
