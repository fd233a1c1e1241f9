# Feedback network layout

The feedback network is drawn by layout/vga_fb.py as one flat cell, 193 um by 72 um, with the
vss rail along the bottom and the vdd rail along the top. The resistor array sits at the lower
left, the switches and their drivers at the lower right, and the eight lead capacitors in one
row across the top. A channel of met2 tracks between the lower half and the capacitors carries
the taps, the calibration nets and outn.

## Resistor array

All twenty units (W=3, L=21.8, one straight body each) stand in one row at a 3.6 um pitch,
between two dummies that are shorted to vss. The p units take the even positions and the n units
the odd ones. Each side's input unit sits at the centre (p at 10, n at 9) and its eight string
units are spread so that their centroid falls on the input unit. A linear gradient therefore
leaves the 8:1 ratio alone, and the two input units are neighbours. The calibration units take
the two ends.

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| unit | Rcal p | Rn8 | Rp1 | Rn7 | Rp2 | Rn6 | Rp3 | Rn5 | Rp4 | Rin n |

| position | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|
| unit | Rin p | Rn4 | Rp5 | Rn3 | Rp6 | Rn2 | Rp7 | Rn1 | Rp8 | Rcal n |

The string joints are met2 runs in the heads, the p joints and the n joints at two heights, so
that they cross. Taps leave in met3 lanes over the bodies.

## Switches and drivers

Each switch is one P row (W=6 a finger, L=0.35) above its N row (W=12 a finger, L=0.15), both
LVT, with the rows of one switch centred on each other. The xn side of the P switches takes the
inner columns, so the virtual ground has the smaller junction area. The junction areas in
ip/vga_fb.spice are the drawn ones. Two met2 buses (one in the N rows, one in the P rows) join the
virtual-ground columns of a side and drop in met3 to the xn or xp pin next to the input switch.
The gate lines run in met2 below the N rows and above the P rows to the ten inverters at the right.

## Lead capacitors

The capacitors of both sides are placed alike, in tap order 1, 2, 4, 8, each half on one met3
bottom plate (outp or outn). The top plates come down in met4 to islands in the channel at least
1.34 um from the capm.

## Ports

| edge | ports | metal |
|---|---|---|
| bottom (towards the core) | outp, outn, xn, xp | met3 |
| right | cal, g_sel0 to g_sel3 | met2 |
| left | vinp, vinn | met4 |
| rails | vss (bottom), vdd (top) | met1 |

## Results

The cell is extracted with wire resistance (parasitics = "rc") because every ohm in the input
path counts eight times against the string (see vga_fb_wire_resistance.md).

| check | result |
|---|---|
| DRC, Magic and KLayout | no violation |
| LVS | unique match |
| fb_ratio_error_18db, tt | +0.079 % |
| fb_ratio_error_18db, ss_cold | +0.070 % |
| fb_ratio_error_18db, ss_hot | +0.068 % |
| fb_ratio_error_18db, ff_hot | +0.090 % |

At 18 dB the worse side is n in every corner, because the fn8 track runs about 150 um from the
left end of the array to its switch, against 50 um for fp8.
The bench holds xp and xn at VDD/2, steps the inputs and then the outputs by 4 mV about VDD/2,
and takes the ratio of the current changes. Setting 12 dB in place of 18 dB reads -49.9 %, and
100 Ohm added in series with outp moves the p side by +0.495 %, as expected from 8 x 2.53 kOhm.

The bench repeats the output step at every tap k and prints the error of each side's ratio
against k and the worse of the two. Only 18 dB has a row in signoff/vga_fb.toml, and the table
gives the worse side:

| tap | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 dB (k = 1) | +1.151 % | +1.036 % | +0.967 % | +1.297 % |
| 6 dB (k = 2) | +0.590 % | +0.531 % | +0.496 % | +0.666 % |
| 12 dB (k = 4) | +0.330 % | +0.296 % | +0.279 % | +0.373 % |
| 18 dB (k = 8) | +0.079 % | +0.070 % | +0.068 % | +0.090 % |

At tt the extracted input path reads 18 Ohm above the schematic's 2509.7 Ohm, and the path to
tap 8 reads 148 Ohm above, close to eight times as much. The path to tap 1 reads 47 Ohm above,
so the 1:1 ratio is 1.2 % high, and p is the worse side at 0 and 6 dB. At ff_hot the 0 dB error
of +1.3 % is 0.11 dB of gain, which the gain rows of signoff/vga.toml do not see because that
configuration extracts capacitance only. Tap 1's unit also stands 28.8 um from the input unit
(positions 2 and 10, 17 and 9), so a gradient acts on the 1:1 ratio, which has no centroid to
cancel it.

The extracted wiring capacitance on xn is 171 fF (xp 171 fF), against the 40 fF estimate that was
dropped from the schematic. Only 4.9 fF of it is to vss and vdd, and 20 fF is to the gate lines.
The other 146 fF couples the virtual ground to the switch taps through the interleaved source and
drain columns (ap 48, fp1 45, fp2 23, cp 12, fp4 12, fp8 6 fF). The part to the string taps acts
as a small lead from the output, and ap sits behind the closed input switch, but the OTA's phase
margin should be checked again with the extracted cell.
