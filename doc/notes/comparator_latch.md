# Comparator hysteresis and output glitch

With the NAND inputs tied straight to the StrongARM latch nodes, the load on those nodes
depended on the held state. The comparator showed about 0.8 mV of hysteresis and read 1 at
zero input. The latch nodes now drive two inverters a side, and the SR latch takes its inputs at
the bottom of the NAND stacks. The hysteresis is under one 0.05 mV ramp step at tt.

Both latch nodes dip to about 0.8 V before they split, which briefly set and reset the latch
together. The first inverter on each side has a weak PMOS, so its threshold sits below that dip.
