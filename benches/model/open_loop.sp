Nosvel core open-loop gain with the 18 dB load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/ota.spice
.include ../../ip/cmfb.spice
.include ../../ip/trim_dac.spice
.include ../../ip/bias.spice
.include ../../ip/vga_core.spice
.param vdd=1.8
.options num_threads=1 reltol=1e-6

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 20k

* INPUT
* DC feedback through 100 MOhm sets the working point; the 1 F couplings open the loop above
* a few mHz.
Vsp sp 0 {vdd/2} ac 0.5
Vsn sn 0 {vdd/2} ac 0.5 180
Cip sp inp 1
Cin sn inn 1
Rfp outp inn 100Meg
Rfn outn inp 100Meg

* CORE AT MID-SCALE TRIM
Xcore inp inn outp outn vcm ibias vdd 0 0 0 0 0 vdd vdd vdd 0 vga_core
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
+ v(xcore.o1p)={vdd/2} v(xcore.o1n)={vdd/2}

* 18 DB LOAD
* The eight feedback units of the 18 dB string to the virtual ground, and 2 pF.
XRp1 outp lp1 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp2 lp1 lp2 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp3 lp2 lp3 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp4 lp3 lp4 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp5 lp4 lp5 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp6 lp5 lp6 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp7 lp6 lp7 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRp8 lp7 vcm_s 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn1 outn ln1 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn2 ln1 ln2 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn3 ln2 ln3 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn4 ln3 ln4 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn5 ln4 ln5 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn6 ln5 ln6 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn7 ln6 ln7 0 sky130_fd_pr__res_high_po w=3 l=21.8
XRn8 ln7 vcm_s 0 sky130_fd_pr__res_high_po w=3 l=21.8
Clp outp 0 2p
Cln outn 0 2p

.control
set numdgt=12
ac dec 20 1 100Meg
let a = v(outp, outn) / v(inp, inn)
let a_re = real(a)
let a_im = imag(a)
wrdata open_loop_out.txt a_re a_im
let a_dc = a_re[0]
echo "a_dc = $&a_dc"
.endc
.end
