# CM loop margin and the pole at vctrl

With the CMFB-controlled load half and the CMFB diodes drawn long (L=2, W=20 fingers) for
output resistance, the CM loop margin fell from about 70 to 32 to 37 degrees. The gates of the
two controlled halves and the diode put about 2.5 pF on vctrl against the diode's 0.3 mS, a
pole near 20 MHz, inside the CM loop.

The fixed half now carries most of the load current in long fingers, where its gate sits on
the quiet bias line pb, and the controlled half and the diodes are short (L=1, W=10 fingers).
The CM loop margin is 68 to 76 degrees at the three corners (stb, schematic cells).
