Nosvel VGA output common-mode start-up from enable, at 0 dB and in calibration mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
* KLU gives the default solver's figures to the printed digits in about 60% of its time.
.options num_threads=1 klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib0 vdd ib0 10u
Ibc vdd ibc 10u

* ENABLE
* The operating point is solved with en low and both outputs discharged, en rises at 100 ns.
Ven en_s 0 PWL(0 0 100n 0 100.5n {vdd})
Ren en_s en_r 1k
Xben en_r 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Vdig vdig 0 {vdd}

* INPUTS
* Both cases see the mixer at VDD/2. The recovery from a dead mixer is its own bench,
* startup_recovery.sp, so that the two run side by side.
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
R0p sp i0p 50
R0n sn i0n 50
Rcp sp icp 50
Rcn sn icn 50

* VGA AT 0 DB
X0 i0p i0n o0p o0n ib0 en vdd 0 0 0 0 0 0 0 0 0 vdd vdd 0 c0 vdd 0 vga
* VGA IN CALIBRATION MODE
Xc icp icn ocp ocn ibc en 0 0 0 vdd vdd 0 0 0 0 0 vdd 0 0 cc vdd 0 vga
C0p o0p 0 2p
C0n o0n 0 2p
Ccp ocp 0 2p
Ccn ocn 0 2p
.ic v(o0p)=0 v(o0n)=0 v(ocp)=0 v(ocn)=0

.control
save v(o0p) v(o0n) v(ocp) v(ocn) v(en) v(vdd)
tran 1n 4u
let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
let cm0 = (v(o0p) + v(o0n)) / 2
let cmc = (v(ocp) + v(ocn)) / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran final0 avg cm0 from=3.5u to=4u
meas tran finalc avg cmc from=3.5u to=4u
let err0 = abs(cm0 - final0)
let errc = abs(cmc - finalc)
meas tran t0 when err0=5m cross=last
meas tran tc when errc=5m cross=last
let settle0_us = (t0 - t_en) / 1u
let settlec_us = (tc - t_en) / 1u
let cm_settle_us = settle0_us
if settlec_us > cm_settle_us
  let cm_settle_us = settlec_us
end
let final_error_mv = abs(final0 - vhalf) * 1000
let final_errorc_mv = abs(finalc - vhalf) * 1000
if final_errorc_mv > final_error_mv
  let final_error_mv = final_errorc_mv
end
echo "final_cm_error_mv = $&final_error_mv"
echo "settle_0db_us = $&settle0_us"
echo "settle_cal_us = $&settlec_us"
if final_error_mv lt 50
  echo "cm_settle_us = $&cm_settle_us"
end
.endc
.end
