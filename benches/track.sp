Nosvel VGA offset tracking after power-up, logic in the loop with a tracking count of 2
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
.param vdd=1.8
.param drift=0.89m
.param cm_shift=0
.param t_track=5.62u
.param t_release=26.62u
.param t_gain0=27.8u
.options num_threads=1 klu
.csparam t_track={t_track}
.csparam t_release={t_release}
.csparam t_gain0={t_gain0}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ib vdd ibias 10u

* MIXER
* On (50 Ohm a side) through the search, off in the idle slot while track is high (1 MOhm
* a side), and on again when track falls. cm_shift moves its common mode.
Vsp sp 0 {vdd/2+cm_shift}
Vsn sn 0 {vdd/2+cm_shift}
Rsp sp vinp 1meg
Rsn sn vinn 1meg
Vmixer mixer_on 0 PWL(0 {vdd} {t_track} {vdd} {t_track+0.5n} 0 {t_release} 0 {t_release+0.5n} {vdd})
Smp sp vinp mixer_on 0 mixer_switch
Smn sn vinn mixer_on 0 mixer_switch
.model mixer_switch sw vt={vdd/2} vh=0 ron=50 roff=1e12

* CLOCK AND CONTROL PINS
* Clock edges at 50 ns + k 100 ns, rst_n released at 220 ns, en at 320 ns, as in cal. track
* rises after done and stays high for 21 us, long enough for six fine steps and the reversal at
* the null. The gain pins hold 18 dB until t_gain0 and then select 0 dB.
Vclk clk_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Vrst rst_s 0 PWL(0 0 220n 0 220.5n {vdd})
Ven en_s 0 PWL(0 0 320n 0 320.5n {vdd})
Vtrack track_s 0 PWL(0 0 {t_track} 0 {t_track+0.5n} {vdd} {t_release} {vdd} {t_release+0.5n} 0)
Vg1 g1_s 0 PWL(0 {vdd} {t_gain0} {vdd} {t_gain0+0.5n} 0)
Vg0 g0_s 0 PWL(0 {vdd} {t_gain0} {vdd} {t_gain0+0.5n} 0)
Rclk clk_s clk_r 50
Rrst rst_s rst_r 1k
Ren en_s en_r 1k
Rtrack track_s track_r 1k
Rg1 g1_s g1_r 1k
Rg0 g0_s g0_r 1k
Xbclk clk_r 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
Xbrst rst_r 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
Xben en_r 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xbtrack track_r 0 0 vdig vdig track sky130_fd_sc_hd__buf_2
Xbg1 g1_r 0 0 vdig vdig gain1 sky130_fd_sc_hd__buf_2
Xbg0 g0_r 0 0 vdig vdig gain0 sky130_fd_sc_hd__buf_2

* LOGIC
* The library is built with a tracking count of 2, so a fine step takes two decisions.
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model cal_logic d_cosim simulation="$ROOT/build/vga_cal_cosim_t2.so"
Xbcmp cmp 0 0 vdig vdig cmp_b sky130_fd_sc_hd__buf_2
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

* VGA FROM ITS CELLS
* Vdrift stands for the drift of the core's offset since power-up. It sits between the
* feedback network and one OTA input, and steps by 0.89 mV (1.0 mV at the pins at 18 dB)
* when track rises.
Vdrift xp xp_core PWL(0 0 {t_track} 0 {t_track+10n} {drift})
Xcore xp_core xn voutp voutn vcm ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ vdd 0 vga_core
Xfb vinp vinn xp xn voutp voutn g_sel0 g_sel1 g_sel2 g_sel3 cal vdd 0 vga_fb
Xref en vcm vdd 0 vcm_ref
Xcmp voutp voutn cmp_clk cmp vdd 0 sa_comp
Cp voutp 0 2p
Cn voutn 0 2p

.control
save v(vdd) v(xp) v(xp_core) v(voutp) v(voutn) v(cmp_clk) v(cmp) v(done) v(cal) v(track)
+ v(trim0_l) v(trim1_l) v(trim2_l) v(trim3_l) v(trim4_l) v(trim5_l) v(trim_half_l)
* The windows at 18 and 0 dB are the last 200 ns before and the last 200 ns of the 800 ns after
* the gain pins select 0 dB.
let t_stop = t_gain0 + 800n
tran 1n $&t_stop 0 20n
let vsupply = v(vdd)[0]
let vhalf = vsupply / 2
let vdiff = v(voutp) - v(voutn)

* The code is read at the bridges, whose bits switch together, rather than after the buffers.
let code7 = floor(v(trim_half_l) / vsupply + 0.5) + 2 * floor(v(trim0_l) / vsupply + 0.5)
+ + 4 * floor(v(trim1_l) / vsupply + 0.5) + 8 * floor(v(trim2_l) / vsupply + 0.5)
+ + 16 * floor(v(trim3_l) / vsupply + 0.5) + 32 * floor(v(trim4_l) / vsupply + 0.5)
+ + 64 * floor(v(trim5_l) / vsupply + 0.5)
let pins_mv = vdiff / 8 * 1000
set numdgt=7
wrdata track_out.txt code7 pins_mv

* POWER-UP
let t_done = -1
meas tran t_done when v(done)=$&vhalf rise=1
if t_done lt 0 | t_done gt t_track
  echo "track: done did not rise before track"
  quit 1
end
meas tran code_done find v(code7) at=$&t_track

* DECISIONS
* cmp is read as cmp_clk falls, and the code two clocks later, once a decision is committed.
let first = -1
let flip = -1
let last_move = -1
let code_before = code_done
meas tran pulse_area integ v(cmp_clk) from=$&t_track to=$&t_release
let decisions = floor(pulse_area / (vsupply * 100n) + 0.5)
let k = 1
while k le decisions
  meas tran t_fall when v(cmp_clk)=$&vhalf fall=$&k td=$&t_track
  meas tran decision find v(cmp) at=$&t_fall
  let sign = floor(decision / vsupply + 0.5)
  let t_code = t_fall + 250n
  meas tran code_after find v(code7) at=$&t_code
  echo "decision $&k at $&t_fall: cmp $&sign, code $&code_after"
  if first lt 0
    let first = sign
  end
  if flip lt 0 & sign ne first
    let flip = k
  end
  if flip lt 0 & code_after ne code_before
    let last_move = t_code
  end
  let code_before = code_after
  let k = k + 1
end
if flip lt 0 | last_move lt 0
  echo "track: the code did not reach the null before track fell"
  quit 1
end
let decisions_to_recover = flip - 1
let recovery_clocks = ceil((last_move - t_track) / 100n)
meas tran code_end find v(code7) at=$&t_release
let steps_moved = code_end - code_done

* RESIDUAL AFTER TRACK FALLS
let t_from = t_gain0 - 200n
meas tran out18 avg vdiff from=$&t_from to=$&t_gain0
let t_from = t_stop - 200n
meas tran out0 avg vdiff from=$&t_from to=$&t_stop
let residual_18db_mv = out18 / 8 * 1000
let residual_0db_mv = out0 * 1000
let vdrift = v(xp) - v(xp_core)
meas tran drift find vdrift at=$&t_release
let drift_at_pins_mv = drift * 9 / 8 * 1000

echo "recovery_clocks = $&recovery_clocks"
echo "decisions_to_recover = $&decisions_to_recover"
echo "decisions = $&decisions"
echo "code_done = $&code_done"
echo "steps_moved = $&steps_moved"
echo "residual_18db_mv = $&residual_18db_mv"
echo "residual_0db_mv = $&residual_0db_mv"
echo "drift_at_pins_mv = $&drift_at_pins_mv"
.endc
.end
