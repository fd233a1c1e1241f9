# CM error of the diode-loaded CMFB

A diode-loaded CMFB has little DC gain, so the output CM moves until the controlled halves
carry what the pair, the fixed halves and the trim DAC leave over. With the controlled halves
at twice the diode, the output CM of the first circuit sat 45 mV above vcm at tt, and 9.1 mV
at tt and 19.4 mV at ss_cold once they were resized.

After the gain and headroom repairs each side carries 120 uA: 70 uA in the fixed half, about
20 uA from the DAC at mid-scale and the rest in the controlled half, which equals the CMFB
diode. With a 60 uA CMFB tail the output CM sat 12 mV low. A 50 uA tail gives the diodes
25 uA, and the headroom bench prints a CM error of 0.48 mV at tt, -0.68 mV at ss_cold and
-0.72 mV at ff_hot (schematic).

On the extracted core (`signoff sim signoff/vga.toml headroom`, 2026-12-25) the same bench prints
0.72 mV at tt, -2.74 mV at ss_cold and 1.93 mV at ff_hot.

Since vcm was set 2.5 mV above VDD/2 (doc/notes/calibration_tail_headroom.md), the CI run of
2026-12-25 on the four extracted cells gives -0.14 to +4.91 mV over tt, ss_cold and ff_hot
(row output_cm_error).

Since every NMOS mirror runs 1.185 times ibias (doc/notes/hot_bandwidth.md), each term of this
balance scales together: 142 uA a side, 83 uA in the fixed half, about 24 uA from the DAC and
30 uA in the CMFB diodes. The output CM error at the three corners is in the README.

With the input pair's bulk on the tail the tail sits 40 to 60 mV higher, and its source passes
1.65 uA more to each side at ss_cold. The output CM error rose to 5.5 to 15.8 mV over the four
corners. The CMFB diodes are now 0.925 of the controlled halves, which brings it to -7.0 to
+6.9 mV over the corners and both edges of the input CM range (extracted cells,
doc/notes/tail_headroom_cm_edges.md).
