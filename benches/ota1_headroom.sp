ota1_headroom: every OTA1 device's vds above vdsat at the swing and input-range ends
.include blocks/ota1.sp
.include blocks/bias.sp

* dc only, outside ci: ota1 biased by the bias block; a servo sets the differential output to
* +-1.7 FS (+-0.34 V a side) and the output common mode to vcm through cmc, and the input
* common mode sits at vcmi - 50 mV and vcmi + 50 mV (review R6). the servos are ideal: they
* stand in for the integrator's feedback, not for a block of the modulator
.param vcm_v={vdd/2} sw=0.68 dcm=0
vdd vdd 0 {vdd}
xbias vdd 0 ib ib2 vcmi bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
vtg tgt 0 0
* inputs: inp = vcmi + dcm + vid/2, inn = vcmi + dcm - vid/2
ecm icm 0 vcmi 0 1
vdcm ic icm {dcm}
* bounded servos with a modest gain: the ota's own gain closes each loop
bid vid 0 v=0.05*tanh(20*(v(tgt) - v(od)))
eip inp ic vid 0 0.5
ein inn ic vid 0 -0.5
eod od 0 outp outn 1
* cmc = vbcm + gain x (output common mode - vcm): cmc up pulls the outputs down
bcmc cmc 0 v=v(vbcm) + 0.5*tanh(100*v(ocm))
eoc ocm 0 value={(v(outp) + v(outn))/2 - vcm_v}
xdut vdd 0 inp inn outp outn ib cmc vbcm vdd 0 0 vdd ota1
cop outp 0 1p
con outn 0 1p

.options gmin=1e-15
.nodeset v(outp)={vcm_v} v(outn)={vcm_v} v(cmc)=0.33 v(xdut.d1n)=0.5 v(xdut.d1p)=0.5
.csparam vcmv={vcm_v}
.csparam swing={sw}
.control
let xm1_mv = 1e3
let xm2_mv = 1e3
let xm3_mv = 1e3
let xm4_mv = 1e3
let xm6_mv = 1e3
let xm7_mv = 1e3
let xm9_mv = 1e3
let fail = 0
foreach side -1 1
  foreach shift -0.05 0.05
    let tg = $side * swing
    alter vtg dc = $&tg
    alterparam dcm = $shift
    reset
    alter vtg dc = $&tg
    op
    let od_v = v(outp) - v(outn)
    let d1_v = v(xdut.d1n)
    echo "out $&tg shift $shift d1n_v = $&d1_v"
    if abs(od_v - tg) > 5m
      echo "ota1_headroom: output $&od_v V, not $&tg V"
      let fail = 1
    end
    let ocm_v = (v(outp) + v(outn))/2
    if abs(ocm_v - vcmv) > 5m
      echo "ota1_headroom: output common mode $&ocm_v V"
      let fail = 1
    end
    let m = (abs(@n.xdut.xm3a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm3a.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm3a: margin_mv = $&m"
    let xm3_mv = min(xm3_mv, m)
    let m = (abs(@n.xdut.xm3b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm3b.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm3b: margin_mv = $&m"
    let xm3_mv = min(xm3_mv, m)
    let m = (abs(@n.xdut.xm4a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm4a.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm4a: margin_mv = $&m"
    let xm4_mv = min(xm4_mv, m)
    let m = (abs(@n.xdut.xm4b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm4b.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm4b: margin_mv = $&m"
    let xm4_mv = min(xm4_mv, m)
    let m = (abs(@n.xdut.xm6a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm6a.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm6a: margin_mv = $&m"
    let xm6_mv = min(xm6_mv, m)
    let m = (abs(@n.xdut.xm6b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm6b.nsg13_lv_nmos[vdss]))*1e3
    echo "out $&tg shift $shift xm6b: margin_mv = $&m"
    let xm6_mv = min(xm6_mv, m)
    let m = (abs(@n.xdut.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm1: margin_mv = $&m"
    let xm1_mv = min(xm1_mv, m)
    let m = (abs(@n.xdut.xm2a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm2a.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm2a: margin_mv = $&m"
    let xm2_mv = min(xm2_mv, m)
    let m = (abs(@n.xdut.xm2b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm2b.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm2b: margin_mv = $&m"
    let xm2_mv = min(xm2_mv, m)
    let m = (abs(@n.xdut.xm7a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm7a.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm7a: margin_mv = $&m"
    let xm7_mv = min(xm7_mv, m)
    let m = (abs(@n.xdut.xm7b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm7b.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm7b: margin_mv = $&m"
    let xm7_mv = min(xm7_mv, m)
    let m = (abs(@n.xdut.xm9a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm9a.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm9a: margin_mv = $&m"
    let xm9_mv = min(xm9_mv, m)
    let m = (abs(@n.xdut.xm9b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm9b.nsg13_lv_pmos[vdss]))*1e3
    echo "out $&tg shift $shift xm9b: margin_mv = $&m"
    let xm9_mv = min(xm9_mv, m)
  end
end
let least_mv = min(min(min(xm1_mv, xm2_mv), min(xm3_mv, xm4_mv)), min(min(xm6_mv, xm7_mv), xm9_mv))
echo "xm1_mv = $&xm1_mv"
echo "xm2_mv = $&xm2_mv"
echo "xm3_mv = $&xm3_mv"
echo "xm4_mv = $&xm4_mv"
echo "xm6_mv = $&xm6_mv"
echo "xm7_mv = $&xm7_mv"
echo "xm9_mv = $&xm9_mv"
echo "least_mv = $&least_mv"
if fail > 0
  quit 1
end
quit 0
.endc
.end
