Nosvel trim DAC transfer at 18 dB, every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.options num_threads=1 klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* INPUT
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp vinp 50
Rsn sn vinn 50

* CODE
* One swept source sets the seven-bit code {trim, trim_half}, and each pin takes its bit at
* full swing.
Vcode code 0 0
Bth th_s 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
Bt0 t0_s 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
Bt1 t1_s 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
Bt2 t2_s 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
Bt3 t3_s 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
Bt4 t4_s 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
Bt5 t5_s 0 v={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}
Rth th_s trim_half 1k
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
Rt4 t4_s trim4 1k
Rt5 t5_s trim5 1k

* VGA AT 18 DB, NORMAL MODE
Xvga vinp vinn voutp voutn ibias vdd 0 0 0 vdd 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_half 0 cmp vdd 0 vga
Cp voutp 0 2p
Cn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2}

.control
* SEVEN-BIT CODE
dc vcode 0 127 1
let fine_mv = (v(voutp) - v(voutn)) / 8 * 1000
set numdgt=12
wrdata trim_fine_out.txt fine_mv
let fine_step_mv = (fine_mv[127] - fine_mv[0]) / 127
let fine_dnl_min_lsb = 1e9
let fine_dnl_max_lsb = -1e9
let k = 0
while k < 127
  let dnl = (fine_mv[k+1] - fine_mv[k]) / fine_step_mv - 1
  if dnl lt fine_dnl_min_lsb
    let fine_dnl_min_lsb = dnl
  end
  if dnl gt fine_dnl_max_lsb
    let fine_dnl_max_lsb = dnl
  end
  let k = k + 1
end
echo "fine_step_mv = $&fine_step_mv"
echo "fine_dnl_min_lsb = $&fine_dnl_min_lsb"
echo "fine_dnl_max_lsb = $&fine_dnl_max_lsb"

* SIX-BIT CODE, HALF CELL SET
* The odd codes of the sweep, the state that normal mode holds after done: six-bit code c is
* seven-bit code 2 c + 1.
let zero_mv = (fine_mv[63] + fine_mv[65]) / 2
let step_mv = (fine_mv[127] - fine_mv[1]) / 63
let span_lo_mv = fine_mv[1] - zero_mv
let span_hi_mv = fine_mv[127] - zero_mv

* DNL, each code's step against the mean
let dnl_min_lsb = 1e9
let dnl_max_lsb = -1e9
let k = 1
while k < 127
  let dnl = (fine_mv[k+2] - fine_mv[k]) / step_mv - 1
  if dnl lt dnl_min_lsb
    let dnl_min_lsb = dnl
  end
  if dnl gt dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let k = k + 2
end

echo "step_mv = $&step_mv"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "span_lo_mv = $&span_lo_mv"
echo "span_hi_mv = $&span_hi_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
