Nosvel VGA power-up offset calibration with the SAR logic in the loop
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
.param cm_shift=0
* The library path is quoted on the .model line itself: ngspice keeps the case of a quoted
* string there, but lowercased it when it came through a .param.
.options num_threads=1 klu

* SUPPLIES
* The bench's buffers and bridges run from their own supply, so vdd carries the IP alone.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ib vdd ibias 10u

* INPUT
* Mixer outputs at VDD/2, 50 Ohm a side. cm_shift moves their common mode.
Vsp sp 0 {vdd/2+cm_shift}
Vsn sn 0 {vdd/2+cm_shift}
Rsp sp vinp 50
Rsn sn vinn 50

* CLOCK AND CONTROL PINS
* Clock edges at 50 ns + k 100 ns. rst_n is released at 220 ns after two rising edges and
* en rises at 320 ns. After done the gain pins step 18, 12, 6 and 0 dB, 600 ns each.
Vclk clk_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Vrst rst_s 0 PWL(0 0 220n 0 220.5n {vdd})
Ven en_s 0 PWL(0 0 320n 0 320.5n {vdd})
Vg1 g1_s 0 PWL(0 {vdd} 6.6u {vdd} 6.6005u {vdd} 7.2u {vdd} 7.2005u 0 7.8u 0 7.8005u 0)
Vg0 g0_s 0 PWL(0 {vdd} 6.6u {vdd} 6.6005u 0 7.2u 0 7.2005u {vdd} 7.8u {vdd} 7.8005u 0)
Rclk clk_s clk_r 50
Rrst rst_s rst_r 1k
Ren en_s en_r 1k
Rg1 g1_s g1_r 1k
Rg0 g0_s g0_r 1k
Xbclk clk_r 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
Xbrst rst_r 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
Xben en_r 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xbg1 g1_r 0 0 vdig vdig gain1 sky130_fd_sc_hd__buf_2
Xbg0 g0_r 0 0 vdig vdig gain0 sky130_fd_sc_hd__buf_2

* LOGIC
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model cal_logic d_cosim simulation="$ROOT/build/vga_cal_cosim.so"
Xbcmp cmp 0 0 vdig vdig cmp_b sky130_fd_sc_hd__buf_2
Vtrack track 0 0
a_in [clk rst_n en gain1 gain0 cmp_b track] [clk_d rst_n_d en_d gain1_d gain0_d cmp_d track_d]
+ to_digital
a_cal [track_d cmp_d gain1_d gain0_d en_d rst_n_d clk_d]
+ [trim_half_d done_d cmp_clk_d cal_d g_sel3_d g_sel2_d g_sel1_d g_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic
a_out [trim_half_d done_d cmp_clk_d cal_d g_sel3_d g_sel2_d g_sel1_d g_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [trim_half_l done cmp_clk_l cal_l g_sel3_l g_sel2_l g_sel1_l g_sel0_l
+ trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l] to_analog
Xbcc cmp_clk_l 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2
Xbcal cal_l 0 0 vdig vdig cal sky130_fd_sc_hd__buf_2
Xbs3 g_sel3_l 0 0 vdig vdig g_sel3 sky130_fd_sc_hd__buf_2
Xbs2 g_sel2_l 0 0 vdig vdig g_sel2 sky130_fd_sc_hd__buf_2
Xbs1 g_sel1_l 0 0 vdig vdig g_sel1 sky130_fd_sc_hd__buf_2
Xbs0 g_sel0_l 0 0 vdig vdig g_sel0 sky130_fd_sc_hd__buf_2
Xbt5 trim5_l 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_2
Xbt4 trim4_l 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
Xbt3 trim3_l 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
Xbt2 trim2_l 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
Xbt1 trim1_l 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
Xbt0 trim0_l 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
Xbth trim_half_l 0 0 vdig vdig trim_half sky130_fd_sc_hd__buf_2

* VGA
Xvga vinp vinn voutp voutn ibias en g_sel0 g_sel1 g_sel2 g_sel3 cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_half cmp_clk cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p

.control
save v(vdd) v(voutp) v(voutn) i(vdd) v(clk) v(rst_n) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* TMAX is raised from the 1 ns that tstep implies to 20 ns for speed. The edges of the sources
* and bridges still force their own time points.
tran 1n 8.4u 0 20n
let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
let vdiff = v(voutp) - v(voutn)

* TIMING
let t_rst = -1
let t_done = -1
meas tran t_rst when v(rst_n)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
if t_rst lt 0 | t_done lt 0 | t_done gt 6u
  echo "cal: done did not rise before the first window"
  quit 1
end
let cal_clocks = floor((t_done - t_rst) / 100n) + 1

* RAW OFFSET
* Code 100000 during the settling clocks, 18 dB referred to the pins.
meas tran raw_out avg vdiff from=1.3u to=1.5u
let raw_offset_mv = raw_out / 8 * 1000

* RESIDUAL AT THE FOUR GAINS
meas tran out18 avg vdiff from=6.4u to=6.6u
meas tran out12 avg vdiff from=7.0u to=7.2u
meas tran out6 avg vdiff from=7.6u to=7.8u
meas tran out0 avg vdiff from=8.2u to=8.4u
let res18 = out18 / 8 * 1000
let res12 = out12 / 4 * 1000
let res6 = out6 / 2 * 1000
let res0 = out0 * 1000
let residual_mv = res18
if abs(res12) gt abs(residual_mv)
  let residual_mv = res12
end
if abs(res6) gt abs(residual_mv)
  let residual_mv = res6
end
if abs(res0) gt abs(residual_mv)
  let residual_mv = res0
end
let offset_ok = abs(residual_mv) le 2
let offset_ok_1mv = abs(residual_mv) le 1

* POWER AT 18 DB, COMPARATOR CLOCK STOPPED
meas tran idd avg i(vdd) from=6.1u to=6.6u
let power_mw = -idd * $&vsupply * 1000

* FINAL CODE
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($bit) at=6.3u
  let code = code + weight * floor(level / $&vsupply + 0.5)
  let weight = weight * 2
end

echo "residual_mv = $&residual_mv"
echo "offset_ok = $&offset_ok"
echo "offset_ok_1mv = $&offset_ok_1mv"
echo "cal_clocks = $&cal_clocks"
echo "power_mw = $&power_mw"
echo "code = $&code"
echo "raw_offset_mv = $&raw_offset_mv"
echo "residual_18db_mv = $&res18"
echo "residual_12db_mv = $&res12"
echo "residual_6db_mv = $&res6"
echo "residual_0db_mv = $&res0"
.endc
.end
