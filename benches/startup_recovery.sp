Nosvel VGA at 0 dB from 0 V outputs, recovery when a dead mixer comes up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
* KLU gives the default solver's figures to the printed digits in about 60% of its time.
.options num_threads=1 klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibr vdd ibr 10u

* ENABLE
* The operating point is solved with en low and both outputs discharged, en rises at 100 ns,
* as in startup.sp.
Ven en_s 0 PWL(0 0 100n 0 100.5n {vdd})
Ren en_s en_r 1k
Xben en_r 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Vdig vdig 0 {vdd}

* INPUTS
* The mixer is still at 0 V when the VGA is enabled and reaches VDD/2 between 1.5 and 2 us.
Vlow sl 0 PWL(0 0 1.5u 0 2u {vdd/2})
Rrp sl irp 50
Rrn sl irn 50

* VGA AT 0 DB, RECOVERY FROM A DEAD MIXER
Xr irp irn orp orn ibr en vdd 0 0 0 0 0 0 0 0 0 vdd vdd 0 cr vdd 0 vga
Crp orp 0 2p
Crn orn 0 2p
.ic v(orp)=0 v(orn)=0

.control
save v(orp) v(orn) v(vdd)
tran 1n 4u
let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
let cmr = (v(orp) + v(orn)) / 2
meas tran finalr avg cmr from=3.5u to=4u
let recover_error_mv = abs(finalr - vhalf) * 1000
let recover_0db = recover_error_mv lt 50
echo "recover_cm_error_mv = $&recover_error_mv"
echo "recover_0db = $&recover_0db"
.endc
.end
