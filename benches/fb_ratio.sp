Nosvel vga_fb feedback ratio at each tap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/vga_fb.spice
.options num_threads=1
.param vdd=1.8

* SUPPLY AND GAIN PINS
* Normal mode, 18 dB for the first operating points. The control section then selects each
* tap in turn.
Vdd vdd 0 {vdd}
Vg0 g_sel0 0 0
Vg6 g_sel1 0 0
Vg12 g_sel2 0 0
Vg18 g_sel3 0 {vdd}
Vcal cal 0 0

* VIRTUAL GROUNDS
* The OTA holds both inputs at VDD/2, so ideal sources stand in for it and carry the currents.
Vxp xp 0 {vdd/2}
Vxn xn 0 {vdd/2}

* INPUTS AND OUTPUTS
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}

Xdut vinp vinn xp xn outp outn g_sel0 g_sel1 g_sel2 g_sel3 cal vdd 0 vga_fb

.control
* Each op starts a new plot, so values that outlive it are kept as variables.
set numdgt = 12
op
let mid = v(vdd) / 2
let step = 4m
let high = mid + step
let low = mid - step
set mid = "$&mid"
set step = "$&step"
set high = "$&high"
set low = "$&low"

* Input path: both inputs stepped about VDD/2, outputs held
alter vinp dc = $high
alter vinn dc = $high
op
let xn_current = i(vxn)
let xp_current = i(vxp)
set in_xn_high = "$&xn_current"
set in_xp_high = "$&xp_current"
alter vinp dc = $low
alter vinn dc = $low
op
let in_xn = $in_xn_high - i(vxn)
let in_xp = $in_xp_high - i(vxp)
set in_xn = "$&in_xn"
set in_xp = "$&in_xp"
alter vinp dc = $mid
alter vinn dc = $mid

let r_in_p_ohm = 2 * $step / $in_xn
let r_in_n_ohm = 2 * $step / $in_xp
echo "r_in_p_ohm = $&r_in_p_ohm"
echo "r_in_n_ohm = $&r_in_n_ohm"
let supply = 2 * $mid
set supply = "$&supply"

* Feedback path at each tap k: both outputs stepped, inputs held
foreach gain 0 6 12 18
  alter vg0 dc = 0
  alter vg6 dc = 0
  alter vg12 dc = 0
  alter vg18 dc = 0
  alter vg{$gain} dc = $supply
  alter voutp dc = $high
  alter voutn dc = $high
  op
  let xn_current = i(vxn)
  let xp_current = i(vxp)
  set fb_xn_high = "$&xn_current"
  set fb_xp_high = "$&xp_current"
  alter voutp dc = $low
  alter voutn dc = $low
  op
  let fb_xn = $fb_xn_high - i(vxn)
  let fb_xp = $fb_xp_high - i(vxp)
  alter voutp dc = $mid
  alter voutn dc = $mid

* Ratio error against k in percent, the side of larger magnitude as the figure
  let tap = 2^($gain / 6)
  let r_fb_p_ohm = 2 * $step / fb_xn
  let r_fb_n_ohm = 2 * $step / fb_xp
  let error_p = 100 * ($in_xn / fb_xn - tap) / tap
  let error_n = 100 * ($in_xp / fb_xp - tap) / tap
  let worst = error_n
  if abs(error_p) gt abs(error_n)
    let worst = error_p
  end
  echo "r_fb_{$gain}db_p_ohm = $&r_fb_p_ohm"
  echo "r_fb_{$gain}db_n_ohm = $&r_fb_n_ohm"
  echo "fb_ratio_error_{$gain}db_p = $&error_p"
  echo "fb_ratio_error_{$gain}db_n = $&error_n"
  echo "fb_ratio_error_{$gain}db = $&worst"
end
.endc

.end
