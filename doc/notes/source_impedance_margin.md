# Differential margin against the mixer's source impedance

The stb bench drove the pins from ideal sources. Behind a real mixer the source resistance
raises the feedback factor, and with the mixer off (an open input) it is 1 at every gain. The
feedback resistance up to the selected tap then forms a pole with the OTA's input capacitance
(input pair, switches and wiring, near 1.5 pF a side), 20 kOhm at 18 dB, which puts that pole
near 5 MHz and the loop's crossover near 15 MHz.

Copies of the stb deck with 0 Ohm, 2.5 kOhm and 1 MOhm a side at every gain, on the extracted
core with the schematic vga_fb, gave (degrees, 0 Ohm / 2.5 kOhm / 1 MOhm):

| gain | tt | ff_hot |
|---|---|---|
| 0 dB | 66.8 / 54.4 / 39.8 | 59.8 / 47.4 (schematic) / 29.4 |
| 18 dB | 78.7 / 59.6 / 14.6 | 77.2 / 55.9 / 9.1 |

The remedy must keep every gain at 55 degrees or more from 0 Ohm to an open input while the
18 dB bandwidth stays at 4 MHz or more. The two pull against each other: a lead capacitor
around the string also sets a closed-loop pole at 1/(2 pi R_f C_f).

## Attempts

Attempts 1 to 3 used ideal capacitors in copies of the stb deck on the extracted core at tt.
Attempts 4 and 5 used the schematic core with MIM capacitors, at ss_cold and ff_hot.

1. One capacitor from each output to the OTA input that it feeds, the same at every gain. 0.5 pF
   left 50.4 degrees (6 dB, open) with 5.6 MHz at 18 dB; 1 pF gave 60.6 degrees and 4.1 MHz;
   1.5 pF 68.3 degrees and 3.3 MHz. 0 dB wants far more lead than 18 dB can afford, so no
   single value serves.
2. Capacitors across the string's segments (out to tap 1, taps 1 to 2, 2 to 4, 4 to 8), so that
   each gain sees the segments above its tap in series. 2, 2, 1.5 and 1.5 pF gave 54.9 degrees
   (18 dB, open) and 5.4 MHz. 3, 3, 2 and 2 pF gave 64.3 degrees and 4.8 MHz.
3. A capacitor from each output to each tap (1.5, 1.0, 0.7 and 0.5 pF to taps 1, 2, 4 and 8).
   This is the most bandwidth for the margin, because the 18 dB tap gets only its own lead.
   It gave 67.4 degrees and 4.7 MHz at tt. At ff_hot the 0 dB open case fell to 55.4 degrees
   with 5.0 MHz, and at ss_cold the bandwidth fell to 4.4 MHz. That left no room for extraction.
4. Attempt 3 with a longer nulling resistor. With the tap capacitors of attempt 3 at ff_hot, a
   res_high_po of w=2 and l = 2, 4, 6 and 8 um gave 42.7, 59.1, 69.8 and 63.3 degrees. At
   ss_cold, l = 6 dropped 0 dB to 50.6 degrees. There the loop gain sat flat near 1.4 from
   20 to 100 MHz and crossed unity at 130 MHz, among the parasitic poles. A grid over
   l = 4.5 to 6 and the four capacitors settled on l = 5 with 1.2, 0.8, 0.4 and 0.5 pF. That
   gave 60.2 degrees worst (ff_hot, 18 dB, open) and 4.48 MHz at ss_cold. MIM capacitors are
   11% low at ff_hot and 11.5% high at ss_cold, so the margin and the bandwidth bind at
   opposite corners.
5. Attempt 4 with every switch at half width, to lower the input capacitance. Not adopted. At
   ff_hot it gained 1.5 to 4 degrees, but 0 dB at ss_cold fell to 46 degrees through the same
   flat loop gain. The 18 dB bandwidth hardly moved, and R_on doubles, which costs SFDR at the
   high edge of the input CM range.

## Adopted

- The tap capacitors of attempt 4, MIM in vga_fb with their bottom plates on the outputs, with
  tap 8 trimmed to 0.45 pF and tap 1 to 1.0 pF once vga_fb was drawn (see below).
- The nulling resistor at w=2 l=5 in the OTA, redrawn in layout/vga_core.py.

With vga_fb still a schematic, the extracted core gave 57.8 degrees worst (ff_hot, 18 dB,
open input) and 4.29 MHz at 18 dB, ss_cold. Drawing vga_fb moved both. Its extraction puts
171 fF on each OTA input, most of it coupling to the tap nodes inside the switches, which adds
lead at 0 dB. The 18 dB bandwidth at ss_cold fell to 4.15 MHz, and at the sf crossing 0 dB with
an open input fell to 54.3 degrees. Tap 8 went to 0.45 pF, which gave back 4.29 MHz, and tap 1
to 1.0 pF, which gave 57.5 degrees at the sf crossing and 57.1 at ff_hot (`signoff sim` of stb and
ac on the four extracted cells, 2026-12-25).

The run that signs it off is in the README (`.ci/run`, 2026-12-25): 57.1 degrees worst with an
open input and 68.3 degrees at 2.5 kOhm, both at ff_hot and 0 dB, and 4.30 MHz at 18 dB,
ss_cold. The stb bench now steps every gain at each source resistance, and the rows
phase_margin_dm_2k5 and phase_margin_dm_open hold the worst gain at every corner.

For the 18 dB bandwidth at ss_hot the lead capacitors went to 0.9 pF at tap 1 and 0.4 pF at
tap 8, and the nulling resistor to l = 4.25 um, with the drivers and the Miller capacitor
changed beside them (doc/notes/hot_bandwidth.md).
