.subckt ota inp inn outp outn o1p o1n vctrl nb pb vdd vss

* INPUT PAIR
XM1 o1p inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; LVT and wide, so the tail keeps 0.2 V at 0.81 V input CM and ss cold
XM2 o1n inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 300 uA, 30 units

* FIRST-STAGE LOADS
XM4 o1p pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=30 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; fixed half, 75 uA
XM5 o1n pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=30 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM6 o1p vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74 ; CMFB half, 16/6 of the CMFB diode, which nulls the CM error at 75 uA less the DAC share
XM7 o1n vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74

* SECOND STAGE
XM8 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 ; LVT keeps the stage-1 outputs near 0.9 V at 1.62 V, 250 uA
XM9 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM10 outp nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=200 nf=20 ad=58 as=58 pd=411.6 ps=411.6 ; 250 uA, 25 units
XM11 outn nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=200 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* MILLER COMPENSATION
XRzp o1p czp vss sky130_fd_pr__res_high_po w=2 l=8 ; nulling resistor, 1.5 kOhm puts the zero ahead of the second pole
XRzn o1n czn vss sky130_fd_pr__res_high_po w=2 l=8
XCp1 czp outp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 ; four 1.5 pF plates make Cc = 6 pF
XCp2 czp outp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCp3 czp outp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCp4 czp outp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCn1 czn outn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCn2 czn outn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCn3 czn outn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCn4 czn outn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* WIRING
Cw_o1p o1p vss 30f ; estimated wire load
Cw_o1n o1n vss 30f ; estimated wire load
Cw_outp outp vss 50f ; estimated wire load
Cw_outn outn vss 50f ; estimated wire load
.ends ota
