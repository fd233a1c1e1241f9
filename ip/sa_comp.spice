.subckt sa_comp inp inn clk cmp vdd vss

* INPUT STAGE
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; tail switch, off while clk is low
xinp foot_n inp tail vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 ; 16 um2 for 1.2 mV pair sigma
xinn foot_p inn tail vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 ; 16 um2 for 1.2 mV pair sigma

* REGENERATIVE LATCH
xlatn_n lat_n lat_p foot_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset behind the pair
xlatn_p lat_p lat_n foot_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset behind the pair
xlatp_n lat_n lat_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset behind the pair
xlatp_p lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset behind the pair

* PRECHARGE
xpre_lat_n lat_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
xpre_lat_p lat_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
xpre_foot_n foot_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, clears the pair drains
xpre_foot_p foot_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, clears the pair drains

* ISOLATION BUFFERS
* The NAND inputs load lat_n and lat_p by an amount that depends on the held state, which gave
* 0.8 mV of hysteresis. Two inverters on each side keep that load away from the latch nodes.
* The first inverter has a weak PMOS and trips low, because both latch nodes dip to about
* 0.8 V together before they split, and a normal threshold would set and reset at once.
xiso_n1_n set lat_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, equal load on lat_n
xiso_n1_p set lat_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low threshold, equal load on lat_n
xiso_n2_n set_b set vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; restores polarity
xiso_n2_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores polarity
xiso_p1_n reset lat_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, equal load on lat_p
xiso_p1_p reset lat_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low threshold, equal load on lat_p
xiso_p2_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; restores polarity
xiso_p2_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores polarity

* SR LATCH
xset_p1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; set
xset_p2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold
xset_n1 q q_b set_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold
xset_n2 set_mid set_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; set, at the foot
xrst_p1 q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
xrst_p2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold
xrst_n1 q_b q rst_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold
xrst_n2 rst_mid reset_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, at the foot

* OUTPUT BUFFER
xbuf1_n cmp_b q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; light load on q
xbuf1_p cmp_b q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on q
xbuf2_n cmp cmp_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a kit buffer
xbuf2_p cmp cmp_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a kit buffer

.ends sa_comp
