Nosvel core headroom at 18 dB and in calibration mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/trim_dac.spice
.include ../ip/bias.spice
.include ../ip/vga_core.spice
.include ../ip/vga_fb.spice
.include ../ip/vcm_ref.spice
.param vdd=1.8
.param cm_shift=0
.options num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib18 vdd ib18 10u
Ibc vdd ibc 10u

* INPUT
* cm_shift moves the mixer's common mode from VDD/2.
Vsp sp 0 {vdd/2+cm_shift}
Vsn sn 0 {vdd/2+cm_shift}
R18p sp i18p 50
R18n sn i18n 50
Rcp sp icp 50
Rcn sn icn 50

* VGA AT 18 DB AND IN CALIBRATION MODE
* Trim at mid-scale. The cells are placed one by one, so that the probes below reach into
* vga_core by its instance name on the schematic and on the extracted core alike. The
* comparator draws no DC current and is left out.
Xcore18 x18p x18n o18p o18n vcm18 ib18 vdd 0 0 0 0 0 vdd vdd vdd 0 vga_core
Xfb18 i18p i18n x18p x18n o18p o18n 0 0 0 vdd 0 vdd 0 vga_fb
Xref18 vdd vcm18 vdd 0 vcm_ref
Xcorec xcp xcn ocp ocn vcmc ibc vdd 0 0 0 0 0 vdd 0 vdd 0 vga_core
Xfbc icp icn xcp xcn ocp ocn 0 0 0 vdd vdd vdd 0 vga_fb
Xrefc vdd vcmc vdd 0 vcm_ref
C18p o18p 0 2p
C18n o18n 0 2p
Ccp ocp 0 2p
Ccn ocn 0 2p
* The outputs and the stage-1 outputs start near mid-supply, away from the dead state with
* the outputs at 0 V (startup.sp); without the stage-1 outputs the operating point at ss_cold
* needs ngspice's transient fallback.
.nodeset v(o18p)={vdd/2} v(o18n)={vdd/2} v(ocp)={vdd/2} v(ocn)={vdd/2}
+ v(x18p)={vdd/2} v(x18n)={vdd/2} v(xcp)={vdd/2} v(xcn)={vdd/2}
+ v(xcore18.o1p)={vdd/2} v(xcore18.o1n)={vdd/2} v(xcorec.o1p)={vdd/2} v(xcorec.o1n)={vdd/2}

.control
op
let vhalf = v(vdd) / 2

* DRAIN-SOURCE VOLTAGES
* Node voltages only, so the bench reads an extracted core as well.
let tail_vds = min(v(xcore18.xota.tail), v(xcorec.xota.tail))
let cmfb_tail_vds = min(v(xcore18.xcmfb.tcm), v(xcorec.xcmfb.tcm))
let sense_18 = v(xcore18.vctrl) - v(xcore18.xcmfb.tcm)
let ref_18 = v(xcore18.xcmfb.dcm) - v(xcore18.xcmfb.tcm)
let sense_c = v(xcorec.vctrl) - v(xcorec.xcmfb.tcm)
let ref_c = v(xcorec.xcmfb.dcm) - v(xcorec.xcmfb.tcm)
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
