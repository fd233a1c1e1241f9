# Simulation time of the extracted cells

With the fourth corner, `.ci/run` took 3231 s on eight cores, against the 30 minutes that CI
must stay under. The 64 calibration runs took about 18 minutes of it and the model bench's
block runs about as much CPU time again.

## Cause

Magic writes every finger of the layout as its own transistor, so the extracted vga_core has
570 transistors where the schematic has a few dozen multi-finger devices. In the cal run at tt
ngspice spent 79 s of its 100 s of analysis loading the device models (20955 iterations over
5005 equations). The time steps were not the problem: 4080 were accepted and 726 rejected.

## Fix

The netlists that signoff/vga.toml simulates are now Magic's extraction with every group of
identical parallel fingers (same four nodes, model, w, l, ad, as, pd and ps) written as one card
with m = N. The merge is done by layout/merge_fingers.py and `make simulated` runs it on the
netlists that `signoff extract` writes for the cells of signoff/crossings.toml. Every capacitor
and resistor of the extraction is kept. The card also carries mult = N, because the kit's
models divide their threshold mismatch by sqrt(w l mult). With m alone a merged group would
draw the spread of one finger.

| cell | fingers | cards |
|---|---|---|
| vga_core | 570 | 105 |
| vga_fb | 220 | 64 |
| vcm_ref | 15 | 7 |
| sa_comp | 38 | 33 |

## Checks

- cal at tt in plain ngspice, both netlists: 105 s before and 21 s after. residual_mv
  (-0.229721), power_mw (2.50942), code (31) and the four residuals agree to the printed
  digits.
- 16 parallel nfet_01v8 fingers against one card with mult = 16 and m = 16, 60 mismatch
  seeds: the drain current's spread is 0.64 % and 0.68 %, and one device of 16 times the
  width gives 0.65 %.
- The model's offset block at tt, 80 mismatch seeds on each netlist: the output offset at
  18 dB has a standard deviation of 5.64 mV with every finger and 5.44 mV merged. A first
  40 seeds gave 4.30 and 5.98 mV, which was sampling spread.
- The three faults of signoff/vga.toml are caught on the merged netlists (`signoff run
  signoff/vga.toml --only faults`): trim_msb_short at -4.01 LSB, comparator_inputs_swapped at
  +30.6 mV and cmp_read_early with 420 failures, as before.

The cell configurations (vga_core.toml, vga_fb.toml, sa_comp.toml, vcm_ref.toml) and `make
crossings` still simulate signoff's own extraction, finger by finger.

## Model bench seeds

The merged netlists draw fewer mismatch samples, so every seed gives other samples than before.
In the first CI run on them the model's eight comparator seeds (201 to 208) gave an offset sigma
of 0.19 mV, against 1.16 mV from the same seeds finger by finger and the 1.2 mV that the pair is
sized for. The pair's threshold difference over those eight seeds was 0.2 to 1.5 mV, all of one
sign, while seeds 301 to 310 gave -2.3 to +2.0 mV on the merged netlist, and the comparator
offset over seeds 209 to 232 had a sigma of 1.59 mV. The model's residuals then sat between 0
and 0.8 mV while the transistor samples reached -0.95 mV. The model bench now takes the
comparator's spread from 32 seeds (201 to 232).
