Nosvel VGA closed-loop DC transfer at 18 dB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/ota.spice
.include ../../ip/cmfb.spice
.include ../../ip/trim_dac.spice
.include ../../ip/bias.spice
.include ../../ip/vga_core.spice
.include ../../ip/vga_fb.spice
.include ../../ip/vcm_ref.spice
.include ../../ip/sa_comp.spice
.include ../../ip/vga.spice
.param vdd=1.8
* Tight tolerances, because the cubic term at the output is under 1 uV.
.options num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-14

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* INPUT
* Differential sweep about VDD/2 behind 50 Ohm a side.
Vd d 0 0
Bsp sp 0 v={vdd/2 + 0.5*v(d)}
Bsn sn 0 v={vdd/2 - 0.5*v(d)}
Rsp sp vinp 50
Rsn sn vinn 50

* VGA AT 18 DB
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd 0
+ 0 0 0 0 0 vdd vdd 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xvga.xcore.o1p)={vdd/2} v(xvga.xcore.o1n)={vdd/2}

.control
set numdgt=12
save v(voutp) v(voutn) v(vinp) v(vinn) xvga.xp xvga.xn
dc vd -0.08 0.08 0.0025
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vota = v(xvga.xp) - v(xvga.xn)
wrdata dc_transfer_out.txt vin vout vota
let points = length(vout)
echo "dc_points = $&points"
.endc
.end
