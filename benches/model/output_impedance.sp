Nosvel VGA closed-loop output impedance at 18 dB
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
.options num_threads=1 reltol=1e-6

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* INPUT
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp vinp 50
Rsn sn vinn 50

* VGA AT 18 DB
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd 0
+ 0 0 0 0 0 vdd vdd 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xvga.xcore.o1p)={vdd/2} v(xvga.xcore.o1n)={vdd/2}

* TEST CURRENT
* 1 A differential, so the output voltage reads as the impedance.
Iop 0 voutp dc 0 ac 0.5
Ion 0 voutn dc 0 ac -0.5

.control
set numdgt=12
ac dec 20 1 100Meg
let z = v(voutp, voutn)
let z_re = real(z)
let z_im = imag(z)
wrdata output_impedance_out.txt z_re z_im
let z_dc = z_re[0]
echo "z_dc = $&z_dc"
.endc
.end
