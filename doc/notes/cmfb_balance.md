# CM error of the diode-loaded CMFB

A diode-loaded CMFB has little DC gain, so the output CM moves until the controlled halves
carry what the pair, the fixed halves and the trim DAC leave over. With the controlled halves
at twice the diode, the output CM sat 45 mV above vcm at tt.

We sized the controlled halves at 16/6 of the diode, which nulls the error at tt (0.25 mV) and
leaves 3.5 mV at ss_cold and 1.5 mV at ff_hot with 18 dB.
