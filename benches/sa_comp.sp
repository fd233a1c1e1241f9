Nosvel sa_comp decision, kickback and idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/sa_comp.spice
.options num_threads=1
.param vdd=1.8
.param vcm={vdd/2}
.param vhalf=0.5m

* SUPPLIES
* The kit buffers sit on their own supply, so that i(vdd) is the comparator alone.
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* CLOCK
* Four 10 MHz cycles from 20 ns, then the clock stays low.
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 50n 100n 4)
rclk clk_src clk_in 100
xclkbuf clk_in 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* INPUTS
* The sign alternates every cycle, +1 mV first, so cmp must change on every decision.
* It changes 20 ns after each falling clock edge, away from the kickback windows.
vinp src_p 0 pwl(0 {vcm+vhalf} 90n {vcm+vhalf} 91n {vcm-vhalf} 190n {vcm-vhalf} 191n {vcm+vhalf} 290n {vcm+vhalf} 291n {vcm-vhalf})
vinn src_n 0 pwl(0 {vcm-vhalf} 90n {vcm-vhalf} 91n {vcm+vhalf} 190n {vcm+vhalf} 191n {vcm-vhalf} 290n {vcm-vhalf} 291n {vcm+vhalf})
rinp src_p inp 1k
rinn src_n inn 1k
cinp inp 0 2p
cinn inn 0 2p

* DEVICE UNDER TEST
xdut inp inn clk cmp vdd 0 sa_comp
xload cmp 0 0 vdig vdig cmp_load sky130_fd_sc_hd__buf_2

* NORMALIZED PROBES
bclk clk_norm 0 v=v(clk)/v(vdd)
bcmp cmp_norm 0 v=v(cmp)/v(vdd)
bkick kick 0 v=max(abs(v(inp)-v(src_p)),abs(v(inn)-v(src_n)))
bkickd kick_diff 0 v=abs(v(inp)-v(inn)-v(src_p)+v(src_n))

.tran 10p 1u

.control
save clk_norm cmp_norm kick kick_diff vdd#branch
run

* Cycle 3 is the last +1 mV decision and cycle 4 the last -1 mV one.
meas tran t_clk3 when v(clk_norm)=0.5 rise=3
meas tran t_clk4 when v(clk_norm)=0.5 rise=4
meas tran t_pos when v(cmp_norm)=0.9 rise=last
meas tran t_neg when v(cmp_norm)=0.1 fall=last
meas tran cmp_c1 find v(cmp_norm) at=115n
meas tran cmp_c2 find v(cmp_norm) at=215n
meas tran cmp_c3 find v(cmp_norm) at=315n
meas tran cmp_c4 find v(cmp_norm) at=415n
meas tran kick_peak max v(kick) from=210n to=285n
meas tran kick_diff_peak max v(kick_diff) from=210n to=285n
meas tran kick_left max v(kick_diff) from=315n to=319n
meas tran i_idle avg vdd#branch from=600n to=1u

let delay_pos = t_pos - t_clk3
let delay_neg = t_neg - t_clk4
let t_decide_ns = 1e9 * max(delay_pos, delay_neg)
let ok_pos = (cmp_c1 gt 0.5) & (cmp_c3 gt 0.5) & (delay_pos gt 0) & (delay_pos lt 50n)
let ok_neg = (cmp_c2 lt 0.5) & (cmp_c4 lt 0.5) & (delay_neg gt 0) & (delay_neg lt 50n)
let kick_mv = 1e3 * kick_peak
let kick_diff_mv = 1e3 * kick_diff_peak
let kick_left_uv = 1e6 * kick_left
let i_static_ua = -1e6 * i_idle

echo "t_decide_ns = $&t_decide_ns"
echo "ok_pos = $&ok_pos"
echo "ok_neg = $&ok_neg"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_left_uv = $&kick_left_uv"
echo "i_static_ua = $&i_static_ua"
.endc

.end
