# Stage-2 device left the pair no headroom

With a regular pfet_01v8 in stage 2 (W=60 L=0.5), 250 uA needed a VSG of 1.23 V at tt, so the
stage-1 outputs sat at 0.57 V against a pair source near 0.29 V. At ss, 1.62 V and -40 C that
leaves the pair in triode.

We moved stage 2 to pfet_01v8_lvt. The stage-1 outputs now sit at 1.12 V at tt and 0.76 V at
ss_cold. The NMOS mirrors went to 2.5 uA/um so that the tail keeps its VDS at 0.81 V input CM.
