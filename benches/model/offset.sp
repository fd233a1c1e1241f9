Nosvel VGA output offset at mid-scale trim, calibration and normal mode, 18 dB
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

* VGA AT 18 DB, TRIM 100000
Vcal cal 0 {vdd}
Bhalf trim_half 0 v={vdd}-v(cal)
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd cal
+ 0 0 0 0 0 vdd trim_half 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xvga.xcore.o1p)={vdd/2} v(xvga.xcore.o1n)={vdd/2}

.control
op
let out_cal_mv = (v(voutp) - v(voutn)) * 1000
echo "out_cal_mv = $&out_cal_mv"
alter vcal dc = 0
op
let out_normal_mv = (v(voutp) - v(voutn)) * 1000
echo "out_normal_mv = $&out_normal_mv"
.endc
.end
