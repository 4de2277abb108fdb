* Coquia ac bench: differential gain and bandwidth through the probe
.include netlists.spice

.param vcm=0.4 rspread=1k
vsupply supply 0 {vdd}
vcm vcm_src 0 {vcm}
vdiff tissue_p tissue_n dc 0 ac 1
vtissue tissue_n 0 dc 0
vtone_p tone_p 0 {vcm}
vtone_n tone_n 0 {vcm}
vtest test 0 0
vtck tck 0 0
xrig supply tissue_p tissue_n tone_p tone_n test tck vcm_src outp outn rig rspread={rspread}

.control
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

let vg_cm = (v(xrig.xdut.vgp) + v(xrig.xdut.vgn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let replica_drain_mv = 1e3 * max(abs(v(xrig.xdut.xcore.xout.srp) - v(xrig.xdut.xcore.xin.s2)), abs(v(xrig.xdut.xcore.xout.srn) - v(xrig.xdut.xcore.xin.s1)))
print vg_cm out_cm replica_drain_mv

* Saturation of the bias devices that must be saturated, as "saturation DEVICE |Vds|
* vdss" lines for measure.saturation. The drawn blocks' devices are renumbered by the
* extraction, so their margins come from the margins bench, run with --schematic.
foreach name xm2 xm7
  set device = "@n.xrig.xdut.xcore.xbias.{$name}.nsg13_lv_nmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xbias.$name $&vds $&vdss"
end
foreach name xm3 xm5
  set device = "@n.xrig.xdut.xcore.xbias.{$name}.nsg13_lv_pmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xbias.$name $&vds $&vdss"
end

ac dec 40 100 100meg
let gdiff = mag(v(outp) - v(outn))
meas ac gain_10k find gdiff at=10k
let corner_gain = gain_10k * 0.70711
meas ac f3db when gdiff = corner_gain fall=1
let bw_mhz = f3db / 1e6
meas ac gain_max max gdiff
let peaking_db = 20 * log10(gain_max / gain_10k)
print bw_mhz peaking_db
.endc
