# Start-up slowed by the bias lines

After the gain repair the output CM settled in 1.19 to 1.42 us from enable, over the 1 us row.
The bias lines start at the rails with en low. nb carried the gates of the tail and of the
stage-2 sinks, about 15 pF at L=2, from the 10 uA reference, and pb carried the long fixed
loads from one 10 uA diode finger. pb reached its level only 0.65 us after enable.

The NMOS mirror unit is now W=4 L=1, a quarter of the gate area at the same density, and the
load diode has four fingers on a 40 uA branch. The startup bench settles in 0.42 to 0.49 us at
the three corners (schematic).

Since every mirror runs 1.185 times ibias (doc/notes/hot_bandwidth.md), the load diode's branch
carries 47 uA.
