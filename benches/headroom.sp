Nosvel core headroom at 18 dB and in calibration mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/trim_dac.spice
.include ../ip/bias.spice
.include ../ip/vga_core.spice
.include ../ip/vga_fb.spice
.include ../ip/vcm_ref.spice
.include ../ip/sa_comp.spice
.include ../ip/vga.spice
.param vdd=1.8
.options num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib18 vdd ib18 10u
Ibc vdd ibc 10u

* INPUT
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
R18p sp i18p 50
R18n sn i18n 50
Rcp sp icp 50
Rcn sn icn 50

* VGA AT 18 DB AND IN CALIBRATION MODE
* Trim at mid-scale, comparator clock low.
X18 i18p i18n o18p o18n ib18 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 c18 vdd 0 vga
Xc icp icn ocp ocn ibc vdd 0 0 0 vdd vdd 0 0 0 0 0 vdd 0 cc vdd 0 vga
C18p o18p 0 2p
C18n o18n 0 2p
Ccp ocp 0 2p
Ccn ocn 0 2p
.nodeset v(o18p)={vdd/2} v(o18n)={vdd/2} v(ocp)={vdd/2} v(ocn)={vdd/2}
+ v(x18.xp)={vdd/2} v(x18.xn)={vdd/2} v(xc.xp)={vdd/2} v(xc.xn)={vdd/2}

.control
op
let vhalf = v(vdd) / 2

* DRAIN-SOURCE VOLTAGES
* Node voltages only, so the bench reads an extracted core as well.
let tail_vds = min(v(x18.xcore.xota.tail), v(xc.xcore.xota.tail))
let cmfb_tail_vds = min(v(x18.xcore.xcmfb.tcm), v(xc.xcore.xcmfb.tcm))
let sense_18 = v(x18.xcore.vctrl) - v(x18.xcore.xcmfb.tcm)
let ref_18 = v(x18.xcore.xcmfb.dcm) - v(x18.xcore.xcmfb.tcm)
let sense_c = v(xc.xcore.vctrl) - v(xc.xcore.xcmfb.tcm)
let ref_c = v(xc.xcore.xcmfb.dcm) - v(xc.xcore.xcmfb.tcm)
let cmfb_pair_vds = min(min(sense_18, ref_18), min(sense_c, ref_c))

* OUTPUT COMMON MODE
let cm_18 = (v(o18p) + v(o18n)) / 2 - vhalf
let cm_c = (v(ocp) + v(ocn)) / 2 - vhalf
let cm_error_mv = cm_18 * 1000
if abs(cm_c) gt abs(cm_18)
  let cm_error_mv = cm_c * 1000
end

echo "tail_vds = $&tail_vds"
echo "cmfb_tail_vds = $&cmfb_tail_vds"
echo "cmfb_pair_vds = $&cmfb_pair_vds"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
