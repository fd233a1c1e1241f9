Nosvel VGA input switch on-resistance at ss, 1.62 V, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.options num_threads=1

* The devices copy the input switch and the 18 dB switch of vga_fb, with their drivers
* settled (N gate at vdd, P gate at vss). A 1 uA probe current keeps the drop near 0.1 mV.
* The sweep steps 10 mV, so that VDD/2 and the input CM range's edges fall on its points;
* at 50 mV a step, find at 0.81 V interpolated 65.0 Ohm against 61.1 Ohm.
Vdd vdd 0 {vdd}
Vnode node 0 {vdd/2}
Iin in_out 0 1u
Xinn node vdd in_out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22
Xinp node 0 in_out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
Rin_load in_out node 1G
I8 tap_out 0 1u
X8n node vdd tap_out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
X8p node 0 tap_out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
R8_load tap_out node 1G

.control
dc vnode 0.3 1.3 0.01
let ron_in = (v(node) - v(in_out)) / 1u
let ron_8 = (v(node) - v(tap_out)) / 1u
let ratio = ron_8 / ron_in
meas dc ron_in_vcm_ohm find ron_in at=0.81
meas dc ron_tap8_vcm_ohm find ron_8 at=0.81
meas dc tap8_ratio find ratio at=0.81
meas dc ron_in_cm_low_ohm find ron_in at=0.76
meas dc ron_in_cm_high_ohm find ron_in at=0.86
meas dc ron_in_max_ohm max ron_in from=0.6 to=1.0
meas dc ron_in_min_ohm min ron_in from=0.6 to=1.0
print v(node) ron_in ratio
.endc
.end
