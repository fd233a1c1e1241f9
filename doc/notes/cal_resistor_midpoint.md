# Calibration resistors loaded vcm_ref

In calibration mode each OTA input had a calibration resistor to vcm. The output CM reaches vcm
through the feedback string and the calibration resistor (22.5 kOhm a side), against the
20 kOhm source of vcm_ref. The CMFB target then follows the outputs, which is a positive CM
loop. At 1.62 V and -40 C its gain passed one: the outputs ran to 1.58 V, vcm to 1.30 V, the
differential output stayed at zero, and every mismatch sample railed the code.

We joined the two calibration resistors at a floating midpoint. It is a virtual ground for the
differential mode, so the noise gain stays 9, and it carries no CM current, so vcm drives only
the CMFB gate. After the change the 20 samples at 1.62 V and -40 C calibrated to within 1 mV.
