Nosvel VGA gain error at 100 kHz and bandwidth at 18 dB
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
.param cm_shift=0
.options num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib0 vdd ib0 10u
Ib6 vdd ib6 10u
Ib12 vdd ib12 10u
Ib18 vdd ib18 10u

* INPUT
* Mixer output, 50 Ohm a side, common mode VDD/2. cm_shift moves the common mode.
Vsp sp 0 {vdd/2+cm_shift} ac 0.5
Vsn sn 0 {vdd/2+cm_shift} ac 0.5 180
Rsp0 sp in0p 50
Rsn0 sn in0n 50
Rsp6 sp in6p 50
Rsn6 sn in6n 50
Rsp12 sp in12p 50
Rsn12 sn in12n 50
Rsp18 sp in18p 50
Rsn18 sn in18n 50

* ONE VGA A GAIN
* Trim at mid-scale, comparator clock tied low.
X0 in0p in0n o0p o0n ib0 vdd vdd 0 0 0 0 0 0 0 0 0 vdd vdd 0 c0 vdd 0 vga
X6 in6p in6n o6p o6n ib6 vdd 0 vdd 0 0 0 0 0 0 0 0 vdd vdd 0 c6 vdd 0 vga
X12 in12p in12n o12p o12n ib12 vdd 0 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 c12 vdd 0 vga
X18 in18p in18n o18p o18n ib18 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0 c18 vdd 0 vga

* LOADS
C0p o0p 0 2p
C0n o0n 0 2p
C6p o6p 0 2p
C6n o6n 0 2p
C12p o12p 0 2p
C12n o12n 0 2p
C18p o18p 0 2p
C18n o18n 0 2p

* The outputs and the stage-1 outputs start near mid-supply, away from the dead state with
* the outputs at 0 V (startup.sp); without them the operating point at ss_cold needs
* ngspice's transient fallback.
.nodeset v(o0p)={vdd/2} v(o0n)={vdd/2} v(o6p)={vdd/2} v(o6n)={vdd/2}
+ v(o12p)={vdd/2} v(o12n)={vdd/2} v(o18p)={vdd/2} v(o18n)={vdd/2}
+ v(x0.xcore.o1p)={vdd/2} v(x0.xcore.o1n)={vdd/2} v(x6.xcore.o1p)={vdd/2} v(x6.xcore.o1n)={vdd/2}
+ v(x12.xcore.o1p)={vdd/2} v(x12.xcore.o1n)={vdd/2} v(x18.xcore.o1p)={vdd/2} v(x18.xcore.o1n)={vdd/2}

.control
ac dec 40 10k 100Meg
let g0 = db(v(o0p,o0n)/v(in0p,in0n))
let g6 = db(v(o6p,o6n)/v(in6p,in6n))
let g12 = db(v(o12p,o12n)/v(in12p,in12n))
let g18 = db(v(o18p,o18n)/v(in18p,in18n))
set numdgt=8
wrdata ac_out.txt g0 g6 g12 g18
meas ac gain_0db find g0 at=100k
meas ac gain_6db find g6 at=100k
meas ac gain_12db find g12 at=100k
meas ac gain_18db find g18 at=100k
let g18_3db = gain_18db - 3
meas ac bw18 when g18=g18_3db fall=1
let gain_error_0db = gain_0db - 0
let gain_error_6db = gain_6db - 6
let gain_error_12db = gain_12db - 12
let gain_error_18db = gain_18db - 18
let bw_18db_mhz = bw18 / 1e6
echo "gain_error_0db = $&gain_error_0db"
echo "gain_error_6db = $&gain_error_6db"
echo "gain_error_12db = $&gain_error_12db"
echo "gain_error_18db = $&gain_error_18db"
echo "bw_18db_mhz = $&bw_18db_mhz"
.endc
.end
