Nosvel vcm_ref start-up, accuracy and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/vcm_ref.spice
.options num_threads=1
.param vdd=1.8

* SUPPLY AND ENABLE
* en rises at 100 ns and falls at 1.5 us.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 100.2n {vdd} 1.5u {vdd} 1.5002u 0)

* DEVICE UNDER TEST
xdut en vcm vdd 0 vcm_ref
* The CMFB reference gates (XMc2, W=80 L=0.5) read 150 fF in saturation at tt, and the core's
* vcm wiring adds 18 fF in its extraction.
cgate vcm 0 170f ; CMFB reference gates and core wiring

* NORMALIZED PROBES
ben en_norm 0 v=v(en)/v(vdd)

.tran 0.1n 2u

.control
save vcm en_norm vdd vdd#branch
run

meas tran vdd_value find v(vdd) at=1.4u
meas tran vcm_final find v(vcm) at=1.45u
meas tran t_enable when v(en_norm)=0.5 rise=1
let vcm_low = vcm_final - 5m
meas tran t_settled when v(vcm)=vcm_low rise=1
meas tran i_on avg vdd#branch from=1.2u to=1.45u
meas tran i_off avg vdd#branch from=1.8u to=2u

let vcm_v = vcm_final
let vcm_error_mv = 1e3 * (vcm_final - vdd_value / 2)
let settle_ns = 1e9 * (t_settled - t_enable)
let i_ua = -1e6 * i_on
let i_off_ua = -1e6 * i_off

echo "vcm_v = $&vcm_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "settle_ns = $&settle_ns"
echo "i_ua = $&i_ua"
echo "i_off_ua = $&i_off_ua"
.endc

.end
