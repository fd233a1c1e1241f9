Nosvel OTA first-stage transconductance against differential input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/ota.spice
.include ../../ip/cmfb.spice
.include ../../ip/trim_dac.spice
.include ../../ip/bias.spice
.param vdd=1.8
.options num_threads=1 reltol=1e-6 abstol=1e-14

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Vcm vcm 0 {vdd/2}

* INPUT
Vd d 0 0
Bp inp 0 v={vdd/2 + 0.5*v(d)}
Bn inn 0 v={vdd/2 - 0.5*v(d)}

* CORE CELLS
* The stage-1 outputs are held at mid-supply, so the differential current is the pair's alone;
* the cascodes keep it from depending on the held voltage.
Xbias ibias vdd en_b nb pb pbd vdd 0 bias
Xota inp inn outp outn o1p o1n vctrl nb pb vdd 0 ota
Xcmfb outp outn vcm vctrl o1p o1n nb pb vdd en_b vdd 0 cmfb
Xdac 0 0 0 0 0 vdd vdd o1p o1n pbd vdd 0 trim_dac
Vhp o1p hold 0
Vhn o1n hold 0
Vhold hold 0 {vdd/2}

.control
set numdgt=12
dc vd -0.02 0.02 0.0005
let i1 = i(vhp) - i(vhn)
wrdata stage1_out.txt i1
let points = length(i1)
echo "stage1_points = $&points"
.endc
.end
