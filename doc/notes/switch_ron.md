# Switch on-resistance at the low corner

The first switch unit (N W=4, P W=4, one finger each, eight for the input switch) gave an input
switch of 340 Ohm at ss, 1.62 V and -40 C with the node at 0.81 V, in a run made without the
kit's spinit. The NMOS threshold rises with body effect to near the gate drive and the PMOS is
almost off. The 18 dB gain read 8.14 because a one-finger unit reads 19% high in the models,
so the switches stopped tracking.

We rebuilt every switch from units of two fingers (N W=24 L=0.15, P W=12 L=0.35). The input
switch has eight units and reads 65.0 Ohm at the low corner, at most 191.7 Ohm at 0.90 V
(`make switch`, schematic, with the kit's spinit), and the 18 dB switch reads 8.03 times that.

The first records of this bench, 46.8 Ohm and 218 Ohm, came from plain ngspice without the
kit's spinit, which reads W with nf and the micron scale differently and gives no error.
`make switch` and `make blocks` now copy the spinit into their run folder.
