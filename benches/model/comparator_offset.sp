Nosvel sa_comp input offset from a slow ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/sa_comp.spice
.param vdd=1.8
.options num_threads=1

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* 10 MHz, rising edges at 50 ns + k 100 ns.
Vclk clk_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* INPUT RAMP
* -6 mV to +6 mV in 4.8 us, 0.25 mV a decision, behind the VGA's 2 pF loads.
Vramp ramp 0 PWL(0 -6m 4.8u 6m)
Bsp sp 0 v={vdd/2 + 0.5*v(ramp)}
Bsn sn 0 v={vdd/2 - 0.5*v(ramp)}
Rsp sp inp 100
Rsn sn inn 100
Cinp inp 0 2p
Cinn inn 0 2p

* COMPARATOR
Xcmp inp inn clk cmp vdd 0 sa_comp
Cload cmp 0 5f

.control
save v(cmp) v(vdd)
tran 1n 4.8u
let vhalf = v(vdd)[0] / 2

* DECISIONS
* Each decision is read 40 ns after its clock edge, because cmp can dip for a moment as the
* next evaluation starts. The threshold lies half a ramp step below the first edge after the
* last low decision.
let last_low = -1
let k = 0
while k < 48
  let t_read = 50n + k * 100n + 40n
  meas tran decision find v(cmp) at=$&t_read
  if decision lt vhalf
    let last_low = k
  end
  let k = k + 1
end
if last_low ge 47
  echo "comparator_offset: no high decision on the ramp"
  quit 1
end
let edge = 50.25n + (last_low + 1) * 100n
let offset_mv = (-6m + 12m * edge / 4.8u - 0.125m) * 1000
meas tran t_high when v(cmp)=$&vhalf rise=1 td=$&edge
let decide_ns = (t_high - edge) * 1e9
echo "offset_mv = $&offset_mv"
echo "decide_ns = $&decide_ns"
.endc
.end
