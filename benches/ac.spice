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
let replica_n_ua = 1e6 * abs(@n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[ids])
let replica_p_ua = 1e6 * abs(@n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[ids])
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_ua replica_p_ua out_cm_error_mv in_cm_error_mv

let vg_cm = (v(xrig.xdut.vgp) + v(xrig.xdut.vgn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let replica_drain_mv = 1e3 * max(abs(v(xrig.xdut.xcore.xout.srp) - v(xrig.xdut.xcore.xin.s2)), abs(v(xrig.xdut.xcore.xout.srn) - v(xrig.xdut.xcore.xin.s1)))
print vg_cm out_cm replica_drain_mv

* Saturation of every device that must be saturated, as "saturation DEVICE |Vds| vdss"
* lines for measure.saturation. Diodes (bias M1 M4 M6 M8, output M22 M29 MA3, CMFB
* M44 M45 M47) are saturated by construction, and the start-up devices (bias M9 to
* M11) are meant to sit off or in triode, so neither is listed. The input stage is
* probed only at its labelled nets, because its devices are renumbered once it is
* extracted: Ms1 and Ms2 are judged by VDD - S1 and VDD - S2 against the vdss of
* their replicas M13 and M16, which carry the same current in the same unit.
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
foreach name xm23 xm24 xm30 xm34 xm35 xm34b xm35b xm38 xm39 xma1 xma2 xmat xmf xmfs
  set device = "@n.xrig.xdut.xcore.xout.{$name}.nsg13_lv_nmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xout.$name $&vds $&vdss"
end
foreach name xm13 xm14 xm16 xm17 xm19 xm20 xm21 xm27 xm28 xm31 xm32 xm33 xm36 xm37 xma4
  set device = "@n.xrig.xdut.xcore.xout.{$name}.nsg13_lv_pmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xout.$name $&vds $&vdss"
end
foreach name xm46
  set device = "@n.xrig.xdut.xcore.xcmfb.{$name}.nsg13_lv_nmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xcmfb.$name $&vds $&vdss"
end
foreach name xm41 xm42 xm43
  set device = "@n.xrig.xdut.xcore.xcmfb.{$name}.nsg13_lv_pmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xcmfb.$name $&vds $&vdss"
end
let vds = v(xrig.vdd) - v(xrig.xdut.xcore.xin.s1)
let vdss = abs(@n.xrig.xdut.xcore.xout.xm13.nsg13_lv_pmos[vdss])
echo "saturation xin.xms1/xout.xm13 $&vds $&vdss"
let vds = v(xrig.vdd) - v(xrig.xdut.xcore.xin.s2)
let vdss = abs(@n.xrig.xdut.xcore.xout.xm16.nsg13_lv_pmos[vdss])
echo "saturation xin.xms2/xout.xm16 $&vds $&vdss"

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
