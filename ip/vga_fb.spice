.subckt vga_fb vinp vinn xp xn outp outn g_sel0 g_sel1 g_sel2 g_sel3 cal vdd vss

* INPUT RESISTORS
* Every unit is W=3 L=21.8 (2.5 kOhm, 65 um^2). Its mismatch sigma is near 0.29%, from the
* body (0.24% of the unit) and the head (0.16%), and the 8:1 ratio has a sigma near 0.31%.
XRinp vinp ap vss sky130_fd_pr__res_high_po w=3 l=21.8 ; R_in, one unit
XRinn vinn an vss sky130_fd_pr__res_high_po w=3 l=21.8

* CALIBRATION RESISTORS
* The two units meet at a floating midpoint (calmid), which is a virtual ground for DM, so the
* noise gain stays 9. Tied to vcm instead, they closed a CM loop through the 20 kOhm of
* vcm_ref that ran the outputs to vdd at 1.62 V and -40 C.
XRcalp calmid cp vss sky130_fd_pr__res_high_po w=3 l=21.8 ; equal to R_in
XRcaln calmid cn vss sky130_fd_pr__res_high_po w=3 l=21.8

* FEEDBACK STRING, P SIDE
XRp1 outp fp1 vss sky130_fd_pr__res_high_po w=3 l=21.8 ; tap 1
XRp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=3 l=21.8 ; tap 2
XRp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRp4 fp3 fp4 vss sky130_fd_pr__res_high_po w=3 l=21.8 ; tap 4
XRp5 fp4 fp5 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRp6 fp5 fp6 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRp7 fp6 fp7 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRp8 fp7 fp8 vss sky130_fd_pr__res_high_po w=3 l=21.8 ; tap 8

* FEEDBACK STRING, N SIDE
XRn1 outn fn1 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn4 fn3 fn4 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn5 fn4 fn5 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn6 fn5 fn6 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn7 fn6 fn7 vss sky130_fd_pr__res_high_po w=3 l=21.8
XRn8 fn7 fn8 vss sky130_fd_pr__res_high_po w=3 l=21.8

* LEAD CAPACITORS
* With the mixer off the feedback factor is 1 at every gain, and the string into the OTA's
* input capacitance put a pole near the crossover (9 deg at 18 dB, ff_hot). A capacitor from
* each output to each tap bypasses the string above the crossover. Each tap has its own, so
* the 18 dB bandwidth keeps its room while 0 dB gets the most lead. Bottom plates on the
* outputs, which the OTA drives.
XCl1p fp1 outp sky130_fd_pr__cap_mim_m3_1 W=21.05 L=21.05 ; 0.9 pF, tap 1
XCl2p fp2 outp sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85 ; 0.8 pF, tap 2
XCl4p fp4 outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF, tap 4
XCl8p fp8 outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF, tap 8
XCl1n fn1 outn sky130_fd_pr__cap_mim_m3_1 W=21.05 L=21.05
XCl2n fn2 outn sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
XCl4n fn4 outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCl8n fn8 outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* SWITCHES AT THE VIRTUAL GROUND
* Every gain and input switch is made of units of two fingers (N W=24 L=0.15, P W=12 L=0.35,
* both LVT). The input switch has eight units and the switch of tap k has 8/k, so
* R_on,k = k R_on,in and the switches drop out of the gain ratio. A one-finger unit reads
* 19% high in the models, so no unit has a single finger. The N side carries the switch at
* VDD/2 and 1.62 V, where the P side is nearly off. Junction areas are the drawn ones: the
* virtual ground takes the inner columns of each row, so its side has the smaller area.
XSinpn ap cal_b xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=16 ad=31.32 as=27.84 pd=221.22 ps=196.64 ; input switch, 8 units, 61.1 Ohm at ss cold and VDD/2
XSinpp ap cal_d xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64
XSinnn an cal_b xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=16 ad=31.32 as=27.84 pd=221.22 ps=196.64
XSinnp an cal_d xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64
XScalpn cp cal_d xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16 ; calibration switch, 2 units, only in the offset path
XScalpp cp cal_b xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XScalnn cn cal_d xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
XScalnp cn cal_b xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XSp1n fp1 g0_d xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=16 ad=31.32 as=27.84 pd=221.22 ps=196.64 ; 0 dB, 8 units
XSp1p fp1 g0_b xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64
XSp2n fp2 g6_d xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=8 ad=17.4 as=13.92 pd=122.9 ps=98.32 ; 6 dB, 4 units
XSp2p fp2 g6_b xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
XSp4n fp4 g12_d xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16 ; 12 dB, 2 units
XSp4p fp4 g12_b xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XSp8n fp8 g18_d xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58 ; 18 dB, 1 unit
XSp8p fp8 g18_b xn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XSn1n fn1 g0_d xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=192 nf=16 ad=31.32 as=27.84 pd=221.22 ps=196.64
XSn1p fn1 g0_b xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64
XSn2n fn2 g6_d xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=8 ad=17.4 as=13.92 pd=122.9 ps=98.32
XSn2p fn2 g6_b xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
XSn4n fn4 g12_d xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
XSn4p fn4 g12_b xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XSn8n fn8 g18_d xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58
XSn8p fn8 g18_b xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58

* SWITCH DRIVERS
* Two inverters a control give the P gate (_b) and the N gate (_d).
XDcal1p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcal1n cal_b cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDcal2p cal_d cal_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcal2n cal_d cal_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg01p g0_b g_sel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg01n g0_b g_sel0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg02p g0_d g0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg02n g0_d g0_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg61p g6_b g_sel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg61n g6_b g_sel1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg62p g6_d g6_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg62n g6_d g6_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg121p g12_b g_sel2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg121n g12_b g_sel2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg122p g12_d g12_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg122n g12_d g12_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg181p g18_b g_sel3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg181n g18_b g_sel3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg182p g18_d g18_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDg182n g18_d g18_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vga_fb
