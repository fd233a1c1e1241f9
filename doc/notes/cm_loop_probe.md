# CM loop gain read with the wrong sign

With the loop broken at vctrl, the CM loop gain read about -50. An ideal tail current gave
+292 with an 81 degree margin, so the sign came from the tail. The OTA input CM follows half
of the output CM at 0 dB, and the tail's output conductance turns that into stage-1 current of
the regenerative sign. The loop opened at vctrl contains this inner loop, so its reading was
not a margin.

The stb bench now breaks the CM loop at the OTA outputs, where the CMFB path and the tail path
both pass, with equal injection on both sides. The NMOS mirrors also moved to L=2 to raise the
tail's output resistance.
