# Switch on-resistance at the low corner

The first switch unit (N W=4, P W=4, one finger each, eight for the input switch) gave an input
switch of 340 Ohm at ss, 1.62 V and -40 C with the node at 0.81 V, in a run made without the
kit's spinit. The NMOS threshold rises with body effect to near the gate drive and the PMOS is
almost off. The 18 dB gain read 8.14 because a one-finger unit reads 19% high in the models,
so the switches stopped tracking.

We rebuilt every switch from units of two fingers (N W=24 L=0.15, P W=12 L=0.35). The input
switch has eight units and reads 61.1 Ohm at the low corner with the node at VDD/2, 196.4 Ohm
at most between 0.6 and 1.0 V, and the 18 dB switch reads 8.01 times that (`make switch`,
schematic, with the kit's spinit, 2026-12-25).

The bench swept the node in 50 mV steps until 2026-12-25 and read R_on at 0.81 V by linear
interpolation between 0.80 and 0.85 V. R_on rises steeply there, so the record said 65.0 Ohm
against 61.1 Ohm at the point itself. The sweep now steps 10 mV, so VDD/2 and the edges of the
input CM range (0.76 and 0.86 V at 1.62 V) fall on its points: 28.8 and 137.9 Ohm.

The first records of this bench, 46.8 Ohm and 218 Ohm, came from plain ngspice without the
kit's spinit, which reads W with nf and the micron scale differently and gives no error.
`make switch` and `make blocks` now copy the spinit into their run folder.
