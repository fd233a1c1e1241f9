Nosvel comparator kickback onto the VGA outputs at 18 dB, and an estimate of its input-referred noise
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
* No KLU, because ngspice runs .noise only with its default solver. With the default reltol
* the peaks read 7% low (schematic, tt). At 1e-4 a TMAX of 0.1 ns moves them by 0.5%.
.options num_threads=1 reltol=1e-4

* SUPPLIES
* The kit buffers run from their own supply, so vdd carries the IP alone.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ib vdd ibias 10u

* INPUT
* A mixer that is off, 1 MOhm a side from VDD/2.
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp vinp 1meg
Rsn sn vinn 1meg

* CONTROL PINS
* 18 dB, trim at 100000 and en high. Vcal steps to 0 for the normal-mode pass.
Vcal cal 0 {vdd}
Bhalf trim_half 0 v={vdd}-v(cal)
Vg18 g18 0 {vdd}

* COMPARATOR CLOCK
* High for 100 ns every 1.6 us from 0.4 us, through a kit buffer as from the logic.
Vclk clk_s 0 PULSE(0 {vdd} 0.4u 0.5n 0.5n 99.5n 1.6u)
Rclk clk_s clk_r 50
Xbclk clk_r 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2

* VGA FROM ITS CELLS
* Connected as in the vga cell, and placed one by one so that the probes reach into the
* comparator and the core on the extracted netlists too.
Xcore xp xn voutp voutn vcm ibias vdd 0 0 0 0 0 vdd trim_half vdd 0 vga_core
Xfb vinp vinn xp xn voutp voutn 0 0 0 g18 cal vdd 0 vga_fb
Xref vdd vcm vdd 0 vcm_ref
Xcmp voutp voutn cmp_clk cmp vdd 0 sa_comp
Xbcmp cmp 0 0 vdig vdig cmp_b sky130_fd_sc_hd__buf_2
Cp voutp 0 2p
Cn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}
+ v(xcore.o1p)={vdd/2} v(xcore.o1n)={vdd/2}

* INPUT PAIR AT THE START OF EVALUATION
* A copy of the comparator's pair and tail switch with the clock high and both drains held at
* vdd by the sense sources. Hp and Hn turn the drain currents into volts, 1 V per mA. The
* gates take the output CM of the calibration pass before the noise run.
Vpair gp 0 {vdd/2} ac 1
Epair gn 0 pair_ref gp 1
Vpair_ref pair_ref 0 {vdd}
Vdrain_p vdd dp 0
Vdrain_n vdd dn 0
Xpair_p dp gp pair_tail 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
Xpair_n dn gn pair_tail 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
Xpair_tail pair_tail vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Hp ip 0 Vdrain_p 1k
Hn in 0 Vdrain_n 1k

.control
let clk_edge = 0.4u
let period = 1.6u
let decisions = 4
let stop = clk_edge + decisions * period
* 1 uV at the pins, seen at the outputs
let settled = 8u

* TWO PASSES
* Calibration mode, as the search and tracking run it, then normal mode at 18 dB. Every
* decision in a pass has the same sign, which the output offset of the code sets.
set pass = 0
foreach mode cal normal
  let pass = $pass + 1
  set pass = "$&pass"
  if $pass = 2
    alter vcal dc = 0
  end
  save voutp voutn xp xn cmp_clk xcmp.lat_n xcmp.lat_p vdd
  tran 0.1n $&stop 0 5n
  let vhalf = v(vdd)[0] / 2
  let diff = v(voutp) - v(voutn)
  let cm = (v(voutp) + v(voutn)) / 2
  let ota = v(xp) - v(xn)

* INTEGRATION TIME
* From the clock crossing VDD/2 on the first edge to the latch nodes falling 50 mV together,
* where the latch NMOS turn on as the pair drains come down.
  let lat = (v(xcmp.lat_n) + v(xcmp.lat_p)) / 2
  let lat_level = v(vdd)[0] - 50m
  meas tran t_clk when v(cmp_clk)=$&vhalf rise=1
  meas tran t_lat when lat=$&lat_level fall=1 from=$&clk_edge
  let t_int = t_lat - t_clk
  let t_decided = t_lat - clk_edge

* DECISIONS
* Each baseline is the mean over the 40 ns before a rising edge, or before the end of the run
* for the last. Residues are taken against the first baseline, so that slow tails which add up
* over the decisions are counted. Peaks are taken against the decision's own baseline.
  let index = 0
  let kick_diff = 0
  let kick_cm = 0
  let kick_ota = 0
  let kick_early = 0
  let settle = 0
  let residue = 0
  while index le decisions
    let t_before = clk_edge + index * period
    let t_from = t_before - 45n
    let t_to = t_before - 5n
    meas tran base_diff avg diff from=$&t_from to=$&t_to
    meas tran base_cm avg cm from=$&t_from to=$&t_to
    meas tran base_ota avg ota from=$&t_from to=$&t_to
    if index = 0
      let first_diff = base_diff
      let first_cm = base_cm
    else
      if abs(base_diff - first_diff) gt abs(residue)
        let residue = base_diff - first_diff
      end
    end
    if index lt decisions
      let t_end = t_before + period - 45n
      let t_early = t_before + t_decided
      let dev_diff = abs(diff - base_diff)
      let dev_cm = abs(cm - base_cm)
      let dev_ota = abs(ota - base_ota)
      meas tran peak_diff max dev_diff from=$&t_before to=$&t_end
      meas tran peak_cm max dev_cm from=$&t_before to=$&t_end
      meas tran peak_ota max dev_ota from=$&t_before to=$&t_end
      meas tran peak_early max dev_diff from=$&t_before to=$&t_early
      meas tran t_settled when dev_diff=$&settled cross=last from=$&t_before to=$&t_end
      let kick_diff = max(kick_diff, peak_diff)
      let kick_cm = max(kick_cm, peak_cm)
      let kick_ota = max(kick_ota, peak_ota)
      let kick_early = max(kick_early, peak_early)
      let settle = max(settle, t_settled - t_before)
    end
    let index = index + 1
  end

* FIGURES
* Differential figures at the outputs are referred to the pins by the gain of 8.
  let kick_diff_uv = 1e6 * kick_diff / 8
  let kick_cm_mv = 1e3 * kick_cm
  let settle_ns = 1e9 * settle
  let residue_uv = 1e6 * residue / 8
  if $pass = 1
    let kick_ota_uv = 1e6 * kick_ota
    let kick_early_uv = 1e6 * kick_early / 8
    let t_int_ps = 1e12 * t_int
    echo "kick_diff_uv = $&kick_diff_uv"
    echo "kick_cm_mv = $&kick_cm_mv"
    echo "kick_ota_uv = $&kick_ota_uv"
    echo "kick_early_uv = $&kick_early_uv"
    echo "settle_ns = $&settle_ns"
    echo "residue_uv = $&residue_uv"
    echo "t_int_ps = $&t_int_ps"
    set t_int = "$&t_int"
    set cm_pair = "$&first_cm"
  else
    echo "kick_normal_diff_uv = $&kick_diff_uv"
    echo "kick_normal_cm_mv = $&kick_cm_mv"
    echo "settle_normal_ns = $&settle_ns"
    echo "residue_normal_uv = $&residue_uv"
  end
  destroy all
end

* NOISE OF THE PAIR
* The differential input is twice vpair. The density is integrated from 1 kHz to the noise
* bandwidth of an integration over t_int, 1 / (2 t_int), with the last interval cut there.
let pair_ref = 2 * $cm_pair
alter vpair dc = $cm_pair
alter vpair_ref dc = $&pair_ref
delete all
noise v(ip, in) vpair dec 50 1k 10G
setplot noise1
let f_noise = 1 / (2 * $t_int)
let density = 2 * inoise_spectrum
let power = 0
let k = 1
while frequency[k - 1] lt f_noise
  let f_high = min(frequency[k], f_noise)
  let slope = (density[k]^2 - density[k - 1]^2) / (frequency[k] - frequency[k - 1])
  let s_high = density[k - 1]^2 + slope * (f_high - frequency[k - 1])
  let power = power + (density[k - 1]^2 + s_high) / 2 * (f_high - frequency[k - 1])
  let k = k + 1
end
* 50 points a decade from 1 kHz put point 250 on 100 MHz, where the pair's density is white.
let noise_density_nv = 1e9 * density[250]
let noise_uv = 1e6 * sqrt(power)
echo "noise_density_nv = $&noise_density_nv"
echo "noise_uv = $&noise_uv"
.endc
.end
