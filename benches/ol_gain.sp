Nosvel core open-loop gain with the 0 dB load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/trim_dac.spice
.include ../ip/bias.spice
.include ../ip/vga_core.spice
.param vdd=1.8
.options num_threads=1

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 20k

* INPUT
* The loop is closed for DC through 100 MOhm, so the operating point is the working one,
* and opened above a few mHz by the 1 F couplings.
Vsp sp 0 {vdd/2} ac 0.5
Vsn sn 0 {vdd/2} ac 0.5 180
Cip sp inp 1
Cin sn inn 1
Rfp outp inn 100Meg
Rfn outn inp 100Meg

* CORE AT MID-SCALE TRIM
Xcore inp inn outp outn vcm ibias vdd 0 0 0 0 0 vdd vdd vdd 0 vga_core

* The outputs, inputs and stage-1 outputs start near mid-supply, away from the dead state with
* the outputs at 0 V (startup.sp); without them the operating point at tt needs ngspice's
* transient fallback.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
+ v(xcore.o1p)={vdd/2} v(xcore.o1n)={vdd/2}

* 0 DB LOAD
* One feedback unit from each output to the virtual ground, and the 2 pF sampling capacitor.
XRlp outp vcm_s 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRln outn vcm_s 0 sky130_fd_pr__res_high_po w=3 l=21.8
Clp outp 0 2p
Cln outn 0 2p

.control
ac dec 10 1 1G
let a = v(outp, outn) / v(inp, inn)
let adb = db(a)
meas ac dc_gain_db find adb at=10


echo "dc_gain_db = $&dc_gain_db"

.endc
.end
