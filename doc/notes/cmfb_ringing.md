# CM loop rang at 5 MHz

The first CMFB amplifier had a mirror load, so vctrl was a high-impedance node loaded by the
gates of the controlled load halves. That pole near 1 MHz sat under the Miller pole's
crossover, and the startup bench showed the output CM ringing by 80 mV at 0 dB without decay.

We gave the error amplifier diode loads, so vctrl is a 1/gm node and the Miller pole is the
only dominant pole of the CM loop. The controlled halves were shortened to L=0.5 to lighten
vctrl. The CM margin is now above 90 degrees at every corner.
