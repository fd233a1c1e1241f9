# 18 dB bandwidth at slow, 1.62 V, 85 C

At ss_hot (ss, 1.62 V, 85 C, high R and C) the 18 dB bandwidth on the four extracted cells was
3.64 MHz against 4 MHz, while every other row held there. The input pair runs near weak
inversion on a current mirrored from the fixed ibias, so gm1 = I/(n U_T) falls as the
temperature rises, and the high-C corner raises the Miller and lead capacitors by 11.5%. The
same loop had its least phase margin at ff_hot with an open input (57.1 deg), so the
bandwidth could not simply be bought with a smaller Miller capacitor.

## Attempts

All but the last figures come from `signoff sim` runs with the core on its schematic and the
other three cells extracted (2026-12-25). On that set the starting point read 3.76 MHz at
ss_hot and 61.2 deg at ff_hot (0 dB, 1 MOhm a side), against 3.64 MHz and 57.1 deg extracted.

1. A smaller Miller capacitor alone (plates of 25 um, 5 pF): 4.27 MHz, but 54.6 deg at ff_hot.
2. More current. The tail at 300 uA gave 4.12 MHz, and with the second stage at 480 uA a side
   4.16 MHz and 64.4 deg at ff_hot. Every mirror at 1.2 times its current (tail, loads, second
   stage and DAC together, so the CMFB balance and the trim step keep their ratios) gave
   4.13 MHz and 64.5 deg at ff_hot, but 46 deg at ss_cold with an open input. Above the
   nulling zero the OTA's gain flattens near gm1 R_z times the lead capacitors' divider, and
   that product is largest at ss_cold, where gm1 is highest (cold) and R_z sits at its high
   corner. The loop then crossed unity near 100 MHz among the parasitic poles.
3. Attempt 2's currents with the nulling resistor at l = 4.5 um and the lead capacitors at 0.9 pF
   (tap 1) and 0.4 pF (tap 8): 4.33 MHz and 60.0 to 60.9 deg at ss_cold, sf_cold and ff_hot, so
   the margin was balanced between the cold and hot ends. In the circuit the mirrors run 1.185
   times ibias (below). Extracted: 4.16 MHz at ss_hot and 56.6 deg at ff_hot.
4. The second stage's gate on the stage-1 outputs. With R_z, that capacitance sets the pole
   that the flat gain of attempt 2 runs into. The drivers at L=0.6 W=160 in place of L=1 W=240
   (the same 474 uA) took ff_hot from 60.7 to 66.0 deg and ss_cold from 63.2 to 87 deg
   (schematic). The margin paid for a smaller Miller capacitor, plates of 26 um (5.4 pF).
5. The gain margin. stb now prints it, and at ss_cold the open-input loop at 0 dB had 10.1 dB
   (extracted, drivers at L=0.6), set by the same flat loop gain. R_z at l = 4.25 um gave
   10.6 dB.
6. The drivers' length against the model. With L=0.6 the first CI run gave a model less
   transistor SFDR of -3.40 dB at ff_hot, outside the +-3 dB of model_sfdr_agreement: the
   model's stage-2 term (-92.9 dBc) sits above the transistors' -96.7 dBc. Extracted runs at
   ff_hot (model, stb) and ss_cold (stb) gave:

   | drivers | model less transistors, ff_hot | open-input margin, ff_hot | gain margin, ss_cold | bandwidth, ss_hot |
   |---|---|---|---|---|
   | L=0.6 | -3.40 dB | 59.6 deg | 10.6 dB | 4.43 MHz |
   | L=0.7 | -2.51 dB | 56.7 deg | 10.7 dB | 4.46 MHz |
   | L=0.8 | -1.90 dB | 53.7 deg | 10.7 dB | 4.48 MHz |

   We took L=0.7, the only length that meets every row. Its open-loop gain at ff_hot is
   62.8 dB.

A bias whose current follows absolute temperature was considered and not built. A
constant-gm reference sets gm1 by a res_high_po resistor, so gm1 would fall by the resistor's
14% at the high corner, which is ss_hot, and the ff corners would gain 35% of loop speed
against today's bias. A temperature-proportional current that does not pass through a
resistor needs a reference that the kit's devices do not give.

## Circuit

- XMinj in the bias: five fingers of the DAC line's unit (pfet W=1 L=5, gate pbd) return 5/32 of
  the nb current into the nb diode, so I_nb = ibias / (1 - 5/32) = 11.85 uA for a 10 uA ibias.
  Every NMOS mirror keeps the weights of its own fingers, so the CMFB balance and the trim DAC
  follow, and no finger count changes. Supply power at tt rises from 2.13 to 2.51 mW.
- R_z at w=2 l=4.25, the lead capacitors at 0.9 pF (tap 1) and 0.4 pF (tap 8), the drivers at
  L=0.7 W=160 nf=8 and the Miller plates at 26 um. The core and vga_fb are redrawn, with DRC
  and LVS clean.

## Result

In the CI run (`.ci/run` on a fresh clone, 2026-12-25, extracted cells) the 18 dB bandwidth
is 4.46 MHz at ss_hot and the worst open-input margin 56.7 deg (ff_hot, 0 dB); the other figures
at the four corners are in the README's results table. The aim of 4.4 MHz at ss_hot is reached. The aim of 60 deg with an open input is not: the worst case is
the open-input loop at ff_hot, which the model agreement and the gain margin at ss_cold pin from
both sides.

The trim step keeps its ratio to 1/gm1, because the DAC line and the tail are boosted together.
The trim bench gives 0.538, 0.465, 0.616 and 0.607 mV at tt, ss_cold, ss_hot and ff_hot, against
0.530, 0.458, 0.608 and 0.600 mV before: 1 to 1.5% larger, because gm1 rises a little less than
the current as the pair moves toward moderate inversion. Its temperature dependence is
unchanged, since the boost is a fixed ratio, so the step and the drift of the calibrated offset
still follow 1/gm1, that is absolute temperature. The drift itself was not run again; it needs
the tracking mode's model runs, which are on signoff/pending.
