# Trim DAC weights and step

The first DAC built its bits from fingers of 1, 2, 4, 4, 8 and 8 um under one bias diode of
10 um fingers. The pfet's current per um depends on finger width, so the weights came out
1 : 1.60 : 2.77 : 5.54 : 10.2 : 20.3. At 18 dB the step at codes 15 to 16, 31 to 32 and 47 to
48 was -0.46 mV against 0.61 mV for the LSB, a DNL of -2.16 LSB, and the DAC was not monotonic.

Every source is now one finger of W=1 L=5. A unit is two fingers, bit k holds 2^k units, the
half-step cell is one finger and the bias diode 32 fingers. The trim bench gives a DNL of -0.05
to +0.03 LSB at tt, ss_cold and ff_hot (schematic).

The step is the unit current over gm1. The first pair ran near weak inversion, so 0.5 uA gave
0.40 mV at the pins at tt and 0.34 mV at ss_cold. With the repaired pair (W=320 at 120 uA)
and 0.625 uA a unit, the step is 0.53 mV at tt, 0.45 mV at ss_cold and 0.61 mV at ff_hot,
and the span is +-16.7 mV at tt and +-14.2 mV at ss_cold.
