.subckt cmfb outp outn vcm vctrl o1p o1n nb pb en en_b vdd vss

* OUTPUT CM SENSE
XRsp outp vocm vss sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kOhm, light load on the outputs
XRsn outn vocm vss sky130_fd_pr__res_high_po w=0.35 l=108
XCsp outp vocm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; 0.1 pF bypass of the sense pole
XCsn outn vocm sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* ERROR AMPLIFIER
* Diode loads keep vctrl at 1/gm, so the CM loop has one dominant pole, the Miller pole
* that it shares with the DM loop. A mirror load put a second pole near 1 MHz and the
* loop rang.
XMc1 vctrl vocm tcm vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; LVT, same headroom as the main pair
XMc2 dcm vcm tcm vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMc3 tcm nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 ; 60 uA
XMc4 vctrl vctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 30 uA, mirrors into the controlled halves
XMc5 dcm dcm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; matches the drain of XMc2
XMcoff vctrl en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* With the outputs near vss the input pair can starve below the fixed load half and hold
* the stage-1 outputs at vdd. Pull them down until the output CM passes about one VT.
XMs1 st vocm vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector, trips near VT
XMs2 st pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.8 ad=0.23 as=0.23 pd=2.18 ps=2.18 ; 1 uA pull-up
XMs3 st en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMs4 o1p st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outruns 180 uA of load
XMs5 o1n st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmfb
