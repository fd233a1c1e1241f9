# Wire resistance in the 18 dB ratio

The first drawing of vga_fb routed every net in 0.3 um met2 tracks and 0.4 um met3 lanes with
single-cut vias. With capacitance-only extraction the 18 dB ratio read exactly 8, because the
switches are built from identical fingers and the extracted netlist had no wire resistance. With
wire resistance extracted it read -2.1 % (p) and -2.5 % (n) at tt, five times the limit. The input
path had picked up 84 Ohm on a 2.5 kOhm unit (30 Ohm from the vinp pin to the unit, 49 Ohm from
the unit to the input switch), while the 243 Ohm added to the string was only 1.2 % of 20 kOhm.
Every via stack in the path cost about 8 to 11 Ohm.

We fixed it in the layout:

- vinp, vinn, ap and an run in met4 rows 1.8 to 2 um wide, with via arrays of six or more cuts at
  the units and ten at the input-switch buses.
- The fp4 and fn4 lanes moved off the input units, so that their heads take a full via array.
- The string joints use six-cut vias and 0.5 um met2, and the fp8 and fn8 lanes are 1 um wide.

The extracted ratio now reads +0.01 % (p) and +0.08 % (n) at tt, and signoff/vga_fb.toml extracts
this cell with parasitics = "rc", so that the figure keeps seeing the wiring.
