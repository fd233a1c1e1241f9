.subckt vcm_ref en vcm vdd vss

* ENABLE
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en inverter
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; en inverter

* SUPPLY SWITCHES
* Both switches sit at the rails with full gate drive. They are 50 to 90 Ohm against 78 kOhm of
* string, and the PMOS is widened to match the NMOS, so the switches move vcm by under 0.5 mV.
xsw_top top en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 ; wide for low on-resistance
xsw_bottom bottom en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; wide for low on-resistance

* DIVIDER
* Eight segments of 9.8 kOhm, 1 um wide, four on each side of vcm. The lower four are 0.6%
* longer, which sets vcm about 2.5 mV above VDD/2. That centres the output CM error over the
* corners and crossings (-5.3 to +3.6 mV with equal halves on the extracted core), so the main
* tail keeps 0.2 V in calibration mode at fs, 1.62 V and -40 C.
xr_top1 top upper1 vss sky130_fd_pr__res_high_po W=1 L=29 ; upper half
xr_top2 upper1 upper2 vss sky130_fd_pr__res_high_po W=1 L=29 ; upper half
xr_top3 upper2 upper3 vss sky130_fd_pr__res_high_po W=1 L=29 ; upper half
xr_top4 upper3 vcm vss sky130_fd_pr__res_high_po W=1 L=29 ; upper half
xr_bottom1 vcm lower3 vss sky130_fd_pr__res_high_po W=1 L=29.175 ; lower half
xr_bottom2 lower3 lower2 vss sky130_fd_pr__res_high_po W=1 L=29.175 ; lower half
xr_bottom3 lower2 lower1 vss sky130_fd_pr__res_high_po W=1 L=29.175 ; lower half
xr_bottom4 lower1 bottom vss sky130_fd_pr__res_high_po W=1 L=29.175 ; lower half

* FILTER
xcap vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 1.8 pF against 19.6 kOhm, tau near 40 ns

* DISABLED STATE
xpull vcm en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds vcm at vss while en is low

.ends vcm_ref
