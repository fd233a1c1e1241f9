.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 trim_half o1p o1n pbd vdd vss

* UNIT SOURCES
* Every source is made of one finger, W=1 L=5, as the bias diode, so the weights stay
* binary. A unit is two fingers and the half-step cell one.
XMu0 s0 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; 1 unit
XMu1 s1 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 ; 2 units
XMu2 s2 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=8 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; 4 units
XMu3 s3 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=16 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28 ; 8 units
XMu4 s4 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=32 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 ; 16 units
XMu5 s5 pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=64 nf=64 ad=18.56 as=18.56 pd=165.12 ps=165.12 ; 32 units
XMuh sh pbd vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-step cell

* STEERING
* A set bit sends its current into o1n, which raises voutp - voutn.
XMa0 o1n trim0_b s0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0 o1p trim0 s0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1 o1n trim1_b s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 o1p trim1 s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 o1n trim2_b s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 o1p trim2 s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa3 o1n trim3_b s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 o1p trim3 s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa4 o1n trim4_b s4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 o1p trim4 s4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa5 o1n trim5_b s5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb5 o1p trim5 s5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HALF STEP
* trim_half steers the cell as trim0 steers its unit, so {trim, trim_half} is one monotonic
* seven-bit code. The logic holds it low in the search and sets it at done, which turns the
* search's residual of minus one to zero steps into plus or minus half a step.
XMha o1n trim_half_b sh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhb o1p trim_half sh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE INVERTERS
XIp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIp4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIp5 trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn5 trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIph trim_half_b trim_half vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XInh trim_half_b trim_half vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends trim_dac
