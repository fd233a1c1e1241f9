Nosvel VGA input-referred noise at 18 dB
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
Ib vdd ibias 10u

* INPUT
* One source drives both pins in antiphase about VDD/2 + cm_shift. The 50 Ohm source
* resistors are noiseless, so the figure holds the VGA alone.
Vin sp 0 {vdd/2+cm_shift} ac 1
Eneg sn 0 vcmref sp 1
Vref vcmref 0 {vdd+2*cm_shift}
Rsp sp vinp 50 noisy=0
Rsn sn vinn 50 noisy=0

* VGA AT 18 DB
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd 0
+ 0 0 0 0 0 vdd vdd 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p

* POLY NOISE CHECK
* One R_u unit and a plain 2.5 kOhm resistor, each seen through 1 GOhm of noiseless source.
Vru ru_s 0 dc 0 ac 1
Rru ru_s ru 1G noisy=0
Xru ru 0 0 sky130_fd_pr__res_high_po w=3 l=21.8
Vrr rr_s 0 dc 0 ac 1
Rrr rr_s rr 1G noisy=0
Rref rr 0 2.5k

.control
noise v(voutp,voutn) vin dec 20 100k 10Meg
setplot noise1
let vn_in_nv = inoise_spectrum[20] * 1e9 * 2
let f_check = frequency[20]
noise v(ru) vru dec 20 100k 10Meg
setplot noise3
let vn_poly = onoise_spectrum[20]
noise v(rr) vrr dec 20 100k 10Meg
setplot noise5
let vn_plain = onoise_spectrum[20]
let poly_noise_ratio = noise3.vn_poly / vn_plain
let f_mhz = noise1.f_check / 1e6
echo "vn_in_nv = $&noise1.vn_in_nv"
echo "noise_freq_mhz = $&f_mhz"
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
