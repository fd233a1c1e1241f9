# Multi-finger devices away from tt: schematic and extracted core differ

At fs, 1.62 V and -40 C (`make crossings`) the headroom bench gave an output CM error of
-1.43 mV on the schematic core and -5.27 mV on the extracted core, and the main tail of the VGA
in calibration mode fell from 0.202 V to 0.1995 V, under the project's 0.2 V. Every device of
the extracted netlist has the drawn W, L and finger count of the schematic (netgen matches and a
sum of W by gate, drain, source and L agrees), yet the supply current differed by 70 uA, pb by
3.8 mV and pbd by 7 mV.

Cause: the kit's continuous models scale each corner's threshold shift with the instance's W.
In `sky130_fd_pr__pfet_01v8`, for example,
`delvto = (sw_vth0 + ...) * (0.0230*8/l + 0.9770) * (0.028*7/w + 0.972) * ...`, and `w` is the
whole width of an `nf` device, not its finger width (the bin is chosen by the finger width). A
schematic line `W=32 nf=32` therefore gets the corner shift of one 32 um device, while the
extraction writes 32 devices of w=1, which get the larger shift of a 1 um finger. At tt the
shift is zero and both read the same.

Size of the effect, one diode at its own current, `W nf` against `w m` (V_GS or V_SG difference,
mV; tt is 0 for each):

| device | ss | ff | sf | fs |
|---|---|---|---|---|
| pfet_01v8 L=5, 32 fingers of 1 um, 10 uA (trim DAC diode) | 2.0 | -2.0 | 7.4 | -7.4 |
| nfet_01v8 L=1, 25 fingers of 4 um, 10 uA (tail mirror) | -1.1 | 1.1 | 2.0 | -2.0 |
| nfet_01v8_lvt L=0.5, 32 fingers of 10 um, 120 uA (input pair) | -0.5 | 0.5 | 0.6 | -0.7 |

Every mirror whose reference and output have different finger counts (XMref with one finger
against the tail's 25, the pb diode against the loads) moves its ratio away from tt on the
schematic but not on the extracted core, so the bias currents, the CMFB balance and the CM error
move with it. The extracted core is the one that carries the finger widths as drawn, and
signoff's rows are judged on it.

What stands: the rows of signoff/vga.toml are met on the extracted core at tt, ss_cold and
ff_hot. At fs_cold the calibration-mode tail had 0.1995 V with vcm at VDD/2; vcm now sits
2.5 mV higher and the tail has 0.2018 V there (doc/notes/calibration_tail_headroom.md). The
schematic figures away from tt are a guide only; a schematic line written by finger width
(`w=1 m=32`) would get the same corner shift as the layout.

The headroom bench at fs_cold on the extracted core (`signoff sim signoff/crossings.toml
headroom --corner fs_cold`, 2026-12-25) shows why calibration mode is the lower of the two. The
output CM sits 4.6 mV below VDD/2 at 18 dB and 5.3 mV below it in calibration mode. At 18 dB the
OTA inputs take eight ninths of their CM from the mixer's VDD/2 (0.8093 V), but in calibration
mode the floating midpoint passes the output CM through whole (0.8047 V). The tail follows, at
0.2036 V in normal mode and 0.1995 V in calibration mode.

