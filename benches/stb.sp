Nosvel VGA loop gain of the differential loop at 0 dB and of the CMFB loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/trim_dac.spice
.include ../ip/bias.spice
.include ../ip/vga_fb.spice
.include ../ip/vcm_ref.spice
.param vdd=1.8
.options num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* INPUT
Vsp vinp 0 {vdd/2}
Vsn vinn 0 {vdd/2}

* CIRCUIT
* The cells of vga_core are placed one by one, so that probes can sit at the OTA inputs
* and at the OTA outputs. Trim at mid-scale, 0 dB.
Xbias ibias vdd en_b nb pb pbd vdd 0 bias
Xota xpo xno outpo outno o1p o1n vctrl nb pb vdd 0 ota
Xcmfb outp outn vcm vctrl o1p o1n nb pb vdd en_b vdd 0 cmfb
Xdac 0 0 0 0 0 vdd 0 o1p o1n pbd vdd 0 trim_dac
Xfb vinp vinn xp xn outp outn vdd 0 0 0 0 vdd 0 vga_fb
Xref vdd vcm vdd 0 vcm_ref
Cp outp 0 2p
Cn outn 0 2p

* The loop has a second, dead state with both outputs at 0 V (startup.sp), so the operating
* point is steered to the working one from outputs near mid-supply.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* PROBES
* Tian's method: a series voltage source and a shunt current source at each break.
Vdp xp xpo dc 0 ac 0
Vdn xn xno dc 0 ac 0
Idp 0 xp dc 0 ac 0
Idn 0 xn dc 0 ac 0
* The CM loop is broken at the OTA outputs, because the tail also feeds the output CM back
* through the input CM. A break at vctrl would read that inner loop as a sign error.
Vcp outpo outp dc 0 ac 0
Vcn outno outn dc 0 ac 0
Icp 0 outpo dc 0 ac 0
Icn 0 outno dc 0 ac 0

.control
* DIFFERENTIAL LOOP
alter vdp ac = 1
alter vdn ac = -1
ac dec 40 1k 2G
let v1 = v(xp)
let i1 = i(vdp)
alter vdp ac = 0
alter vdn ac = 0
alter idp ac = 1
alter idn ac = -1
ac dec 40 1k 2G
let td = -1/(1-1/(2*(ac1.i1*v(xp) - ac1.v1*i(vdp)) + ac1.v1 + i(vdp)))
let tdm = mag(td)
let tdp = 180/pi*cph(td)
let td_lf = real(td[0])
alter idp ac = 0
alter idn ac = 0
meas ac fc_dm when tdm=1 fall=1
meas ac ph_dm find tdp at=fc_dm
let pm_dm = 180 + ph_dm
echo "lf_dm = $&td_lf"
if td_lf > 10
  echo "pm_dm_deg = $&pm_dm"
  let fc_dm_mhz = fc_dm / 1e6
  echo "fc_dm_mhz = $&fc_dm_mhz"
end

* CMFB LOOP
alter vcp ac = 1
alter vcn ac = 1
ac dec 40 1k 2G
let v3 = v(outpo)
let i3 = i(vcp)
alter vcp ac = 0
alter vcn ac = 0
alter icp ac = 1
alter icn ac = 1
ac dec 40 1k 2G
let tc = -1/(1-1/(2*(ac3.i3*v(outpo) - ac3.v3*i(vcp)) + ac3.v3 + i(vcp)))
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
let tc_lf = real(tc[0])
meas ac fc_cm when tcm=1 fall=1
meas ac ph_cm find tcp at=fc_cm
let pm_cm = 180 + ph_cm
echo "lf_cm = $&tc_lf"
if tc_lf > 10
  echo "pm_cm_deg = $&pm_cm"
  let fc_cm_mhz = fc_cm / 1e6
  echo "fc_cm_mhz = $&fc_cm_mhz"
end
.endc
.end
