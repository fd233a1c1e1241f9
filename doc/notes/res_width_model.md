# res_high_po widths and extraction

Magic extracts a res_high_po whose width lies within 0.01 um of one of the kit's standard
widths (0.35, 0.69, 1.41, 2.85, 5.73 um) under that width's own model name, for example
sky130_fd_pr__res_high_po_0p35. LVS matches it against the generic device, but the fixed-width
model simulates higher: at tt a w=0.35 l=108 body gives 105.9 kOhm as the generic device and
120.7 kOhm as the 0p35 model, 14% more.

The CMFB sense resistors are now w=0.5 l=150 (100.8 kOhm), which extracts under the generic
name, so the schematic and the extracted core use the same model. The nulling resistors
(w=2) were already clear of the standard widths.
