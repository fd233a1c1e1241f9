.subckt ota inp inn outp outn o1p o1n vctrl nb pb vdd vss

* INPUT PAIR
XM1 d1p inp tail tail sky130_fd_pr__nfet_01v8_lvt L=0.5 W=352 nf=32 ad=102.08 as=102.08 pd=722.56 ps=722.56 ; in its own p-well with the bulk on the tail, so the tail keeps 0.2 V at the low input CM edge at ss cold
XM2 d1n inn tail tail sky130_fd_pr__nfet_01v8_lvt L=0.5 W=352 nf=32 ad=102.08 as=102.08 pd=722.56 ps=722.56
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=100 nf=25 ad=29 as=29 pd=214.5 ps=214.5 ; 296 uA, 25 units

* CASCODES
* The LVT pair has little output resistance, so it is cascoded. The cascode gate sits one
* regular-VT diode above the tail, which keeps the pair drains about 0.2 V above its
* source at every input CM and corner.
XM12 o1p vcas d1p vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=160 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
XM13 o1n vcas d1n vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=160 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
XMcs vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 11.9 uA, one fixed-load finger
XMcb vcas vcas tail vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; returns its 11.9 uA through the tail

* FIRST-STAGE LOADS
* The fixed part carries most of the current in long fingers for output resistance. The
* CMFB part is short, so that the pole at vctrl stays far above the CM crossover.
XM4 o1p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=140 nf=7 ad=40.6 as=40.6 pd=284.06 ps=284.06 ; fixed part, 83 uA, fingers of the bias diode
XM5 o1n pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=140 nf=7 ad=40.6 as=40.6 pd=284.06 ps=284.06
XM6 o1p vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; CMFB part, 1.08 times the CMFB diode: 142 uA less 83 fixed and the DAC share
XM7 o1n vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* SECOND STAGE
XM8 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=160 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64 ; 474 uA, short so that the stage-1 outputs carry little gate capacitance
XM9 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=160 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
XM10 outp nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2 ; 474 uA, 40 units
XM11 outn nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2

* MILLER COMPENSATION
XRzp o1p czp vss sky130_fd_pr__res_high_po w=2 l=4.25 ; nulling resistor, zero below the second pole for the lead of a feedback factor near 1
XRzn o1n czn vss sky130_fd_pr__res_high_po w=2 l=4.25
XCp1 czp outp sky130_fd_pr__cap_mim_m3_1 W=26 L=26 ; four 1.35 pF plates make Cc = 5.4 pF
XCp2 czp outp sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCp3 czp outp sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCp4 czp outp sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCn1 czn outn sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCn2 czn outn sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCn3 czn outn sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCn4 czn outn sky130_fd_pr__cap_mim_m3_1 W=26 L=26
.ends ota
