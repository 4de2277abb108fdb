* Coquia margins bench: saturation margin of every device, input stage included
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

* This bench probes devices inside cfia_input, which the extraction renumbers, so it
* runs with --schematic only and sits in no configuration under signoff/.
.control
op

* powered-up state
let replica_n_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o2))
let replica_p_vsg_mv = 1e3 * (v(xrig.vdd) - v(xrig.xdut.o1))
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_src))
let in_cm_error_mv = 1e3 * ((v(xrig.xdut.xcore.inp) + v(xrig.xdut.xcore.inn)) / 2 - v(vcm_src))
print replica_n_vsg_mv replica_p_vsg_mv out_cm_error_mv in_cm_error_mv

* Saturation of every device that must be saturated, as in the ac bench, with the
* input stage's own devices in place of the replicas. Md1, M5 and M6 are diodes, CN
* is a gate capacitor and MK1 to MK5 are start-up devices, so they are not listed.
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
foreach name xmd2 xm3 xm4 xmt
  set device = "@n.xrig.xdut.xcore.xin.{$name}.nsg13_lv_nmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xin.$name $&vds $&vdss"
end
foreach name xmi1 xmi2 xms1 xms2
  set device = "@n.xrig.xdut.xcore.xin.{$name}.nsg13_lv_pmos"
  let vds = abs({$device}[vds])
  let vdss = abs({$device}[vdss])
  echo "saturation xin.$name $&vds $&vdss"
end
.endc
