.subckt cmfb outp outn vcm vctrl o1p o1n nb pb en en_b vdd vss

* OUTPUT CM SENSE
XRsp outp vocm vss sky130_fd_pr__res_high_po w=0.5 l=150 ; 100 kOhm, light load on the outputs
XRsn outn vocm vss sky130_fd_pr__res_high_po w=0.5 l=150
XCsp outp vocm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; 0.1 pF bypass of the sense pole
XCsn outn vocm sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* ERROR AMPLIFIER
* Diode loads keep vctrl at 1/gm, so the CM loop has one dominant pole, the Miller pole
* that it shares with the DM loop. A mirror load put a second pole near 1 MHz and the
* loop rang. The diodes are 0.925 of the controlled load halves, so at zero CM error each
* half carries 8% more than its diode, which is what the bulk-tied pair takes from the
* higher tail. Equal widths left the output CM 5 to 16 mV high.
XMc1 vctrl vocm tcm vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; LVT and wide, keeps the tail 0.2 V above vss cold
XMc2 dcm vcm tcm vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMc3 tcm nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; 59 uA, 5 units
XMc4 vctrl vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=27.75 nf=3 ad=8.0475 as=8.0475 pd=57.24 ps=57.24 ; 0.925 of the controlled half, LVT for headroom cold
XMc5 dcm dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=27.75 nf=3 ad=8.0475 as=8.0475 pd=57.24 ps=57.24 ; matches the drain of XMc2
XMcoff vctrl en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* With the outputs near vss the input pair can starve below the fixed load half and hold
* the stage-1 outputs at vdd. Pull them down until the output CM passes about one VT.
XMs1 st vocm vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector, trips near VT
XMs2 st pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.6 uA pull-up, a twentieth of a load finger
XMs3 st en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMs4 o1p st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outruns the 142 uA of a stage-1 load
XMs5 o1n st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmfb
