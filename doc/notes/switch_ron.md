# Switch on-resistance at the low corner

The first switch unit (N W=4, P W=4, one finger each, eight for the input switch) gave an input
switch of 340 Ohm at ss, 1.62 V and -40 C with the node at 0.81 V. The NMOS threshold rises
with body effect to near the gate drive and the PMOS is almost off. The 18 dB gain read 8.14
because a one-finger unit reads 19% high in the models, so the switches stopped tracking.

We rebuilt every switch from units of two fingers (N W=24 L=0.15, P W=12 L=0.35). The input
switch has eight units and reads 46.8 Ohm at the low corner (`make switch`), and the 18 dB
switch reads 8.04 times that.
