.subckt bias ibias en en_b nb pb pbd vdd vss

* ENABLE INVERTER
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* REFERENCE
XMsw ibias en nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 10 mV drop at 10 uA
XMdump ibias en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gives the bench current a path while disabled
XMref nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of every NMOS mirror, one W=4 finger at 11.9 uA
XMnoff nb en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS LOAD LINE
XMnp pbr nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 47 uA, so that pb slews across the load gates in 0.1 us
XMpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=80 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 ; four load fingers, LVT so that 1.62 V cold leaves the mirror its headroom
XMpsw pbr en pb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpoff pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM DAC LINE
XMnd pdr nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 11.9 uA
XMdd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=32 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 ; 32 DAC fingers, I_u/2 each
XMdsw pdr en pbd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdoff pbd en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE BOOST
* Five DAC-line fingers return 5/32 of the nb current into the nb diode, so every NMOS mirror
* runs 1.185 times ibias with the weights of its own fingers. The extra current is for the
* loop's speed at slow, 1.62 V and 85 C; the DAC line follows it, so the trim step keeps its
* ratio to 1/gm1.
XMinj nb pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=5 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 ; 1.9 uA at a 10 uA ibias
.ends bias
