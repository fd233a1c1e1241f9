# Load on vcm in the vcm_ref testbench

The vcm_ref testbench loaded vcm with 50 fF for the CMFB pair's gates. That was low. The only
gate on vcm is the reference half of the CMFB error amplifier (XMc2, nfet_01v8_lvt W=80 L=0.5,
eight fingers), and an operating point of that device in saturation at tt gives a gate
capacitance of 150 fF (46 fF with the device off). The extracted core adds 18 fF of wiring
on vcm.

We now load vcm with 170 fF. The error in vcm is set by the divider ratio and does not move,
but the settling time at tt grows from 192 ns to 204 ns on the schematic, because the extra
120 fF adds to the 1.8 pF filter capacitor.

Extracted cell, `signoff run signoff/vcm_ref.toml` (2026-12-25), with the divider's lower half
0.6% long (doc/notes/calibration_tail_headroom.md):

| Corner | vcm_error_mv | settle_ns |
|---|---|---|
| tt | +2.36 | 214 |
| ss_cold | +1.98 | 254 |
| ff_hot | +2.71 | 174 |
