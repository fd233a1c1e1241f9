Nosvel feedback network, input and feedback paths at each gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/vga_fb.spice
.param vdd=1.8
.options num_threads=1 reltol=1e-6

* SUPPLY
Vdd vdd 0 {vdd}

* PORTS
* The OTA inputs are held at mid-supply as a virtual ground. One side at a time is driven
* by 10 mV, and the current into the virtual ground gives that path's resistance.
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
Vxp xp 0 {vdd/2}
Vxn xn 0 {vdd/2}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Xfb vinp vinn xp xn outp outn g0 g1 g2 g3 0 vdd 0 vga_fb

.control
* Values pass between the operating points as shell variables, since each op is a new plot.
op
let vsupply = v(vdd)
let vmiddle = vsupply / 2
let vdriven = vmiddle + 0.01
set supply = "$&vsupply"
set middle = "$&vmiddle"
set driven = "$&vdriven"
foreach gain 0 1 2 3
  alter vg$gain dc = $supply
  alter vinp dc = $driven
  op
  let i_in = i(vxn)
  set input_current = "$&i_in"
  alter vinp dc = $middle
  alter voutp dc = $driven
  op
  let i_fb = i(vxn)
  alter voutp dc = $middle
  alter vg$gain dc = 0
  let ratio = $input_current / i_fb
  let r_in = 0.01 / $input_current
  echo "ratio_$gain = $&ratio"
  echo "r_in_$gain = $&r_in"
end
.endc
.end
