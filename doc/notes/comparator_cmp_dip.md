# Comparator threshold from a ramp

The model bench reads the comparator's input offset from a slow ramp, 0.25 mV a decision at
10 MHz. The first version took the first rising crossing of cmp. On the nominal comparator at
ss_cold (no mismatch) it gave -2.75 mV on the way up and +0.25 mV on the way down, and the
mismatch samples spread over 6 mV.

cmp can move for a moment at the start of an evaluation, a few ns after the clock edge, even
when the decision that follows is the same as the last one. A crossing detector counts that as
a decision. Read 40 ns after each edge, the decisions change once on the ramp, and the nominal
threshold is 0.0 mV. The bench now takes the first edge after the last low decision.

vga_cal reads cmp one clock after cmp_clk rises, so the logic never sees the dip. The cal bench
on transistors is not affected.
