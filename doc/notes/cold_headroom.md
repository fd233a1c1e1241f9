# Tail and CMFB headroom at 1.62 V and -40 C

The CMFB's diodes and the load line were regular pfet_01v8 at a high density, which needed a
VSG of 1.34 to 1.38 V at ss_cold. That left vctrl near 0.28 V, 0.12 V across the CMFB tail,
and 0.16 V across the main tail, because the LVT pair needed 0.65 V of VGS at 150 uA a side.
The output CM sat 9.1 mV from VDD/2 at tt and 19.4 mV at ss_cold.

Every first-stage and CMFB PMOS is now pfet_01v8_lvt. The main pair is W=320 L=0.5 at 120 uA
a side and the CMFB pair W=80, both deep enough in weak inversion to keep their sources above
0.2 V with the input CM at 0.81 V. The headroom bench gives 0.212 V on the main tail, 0.222 V
on the CMFB tail and 0.59 V on the CMFB pair at ss_cold (schematic).

Note that 0.212 V is close to the row. A wider pair buys about 20 mV per doubling of W, at the
cost of input capacitance.

Since every mirror runs 1.185 times ibias (doc/notes/hot_bandwidth.md), the pair carries 142 uA
a side. The tail at the edges of the input CM range is in doc/notes/tail_headroom_cm_edges.md.
