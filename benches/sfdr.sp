Nosvel VGA SFDR at 18 dB, 1.0 Vppd output at 332.03125 kHz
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
.param fin=332.03125k
.param amp=32.1m
.param cm_shift=0
.options num_threads=1 reltol=1e-5 vntol=1e-7 abstol=1e-13

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* INPUT
* 0.1284 Vppd behind 50 Ohm a side puts 0.1259 Vppd on the pins and 1.0 Vppd at the output.
* cm_shift moves the mixer's common mode from VDD/2.
Vsp sp 0 SIN({vdd/2+cm_shift} {amp} {fin})
Vsn sn 0 SIN({vdd/2+cm_shift} {-amp} {fin})
Rsp sp vinp 50
Rsn sn vinn 50

* VGA AT 18 DB
* Trim pins tied to 100000, calibration off, comparator clock low.
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd 0
+ 0 0 0 0 0 vdd vdd 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p

.control
set numdgt=12
save v(voutp) v(voutn)
tran 50n 56.15u 5u 5n
linearize v(voutp) v(voutn)
let vd = v(voutp) - v(voutn)
wrdata sfdr_out.txt vd
.endc
.end
