# Open-loop gain with the 0 dB load

The core alone, loaded by one feedback unit and 2 pF a side, gave 47 dB at tt and 44 dB at
ff_hot. Stage 1 gave 36 dB: the LVT pair at L=0.5 has a gds/Id near 0.2 /V, and a longer L
does not help much (L=2 gives 0.15 /V at four times the gate area). Stage 2 gave 11 dB, since
its W=60 L=0.5 device had only 1.5 mS against the 2.5 kOhm load.

Stage 1 is now cascoded. The cascode gate is one regular-VT diode above the tail, fed with
10 uA from a load finger, so it follows the input CM and keeps the pair about 0.2 V above its
source at every corner. The fixed load half is long (L=4) and carries 70 of the 120 uA.
Stage 2 runs 400 uA through an L=1, W=240 LVT device. The core gives 68.5 dB at tt,
70.9 dB at ss_cold and 63.2 dB at ff_hot (schematic), where the loads' gds at 85 C sets it.

Since the loop was sped up for ss_hot (doc/notes/hot_bandwidth.md), every mirror runs 1.185
times ibias and stage 2 runs 474 uA through an L=0.7, W=160 LVT device. The extracted core gives
68.4 dB at tt, 70.7 dB at ss_cold, 67.9 dB at ss_hot and 62.8 dB at ff_hot
(`signoff run signoff/vga_core.toml` in CI, 2026-12-25). At L=0.6 ff_hot gave 61.1 dB.
