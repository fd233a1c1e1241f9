# Tracking bench

benches/track.sp runs the search, raises track with a 0.89 mV step of the core's offset and
prints the decisions and the residual after track falls. Three faults of the first versions of
the bench and one gap in the recovery budget are kept here.

## Faults of the bench

- The decision loop measured one falling edge of cmp_clk past the last decision. A measure
  that finds nothing voids a signoff run, so every corner failed with no figure. The loop now
  counts the cmp_clk pulses first, from the integral of cmp_clk, and stops there.
- The trim bench first ran a second dc sweep over the odd codes for its six-bit figures. That
  sweep started a new plot, and the fine figures were gone by then. The six-bit figures and the
  model's levels now come from the odd codes of the one seven-bit sweep.
- The code was first decoded from the buffered trim pins. At the carry from 63 to 64 the seven
  buffers switch a few ps apart, and the decoded code showed 127 for an instant. The bench now
  decodes the bridge outputs, whose bits switch together. The DAC itself sees the buffered
  pins, as in the cal bench, and that glitch settles long before the next decision.

## Recovery budget

The budget allows five fine steps for a 1.0 mV step at the pins, 176 clocks with the count of 2.
The search leaves the code within one fine step of the null, not half a step, because its
residual spans one coarse step before the half cell is set. A step of d fine steps can therefore
take up to d + 1 moves. At ss_cold the fine step is 0.229 mV, so d is 4.37 and the worst start
needs six moves, 194 clocks. The nominal runs take five moves at tt and ss_cold (162 clocks) and
four at ss_hot and ff_hot (130 clocks), and the rows are judged at nominal devices.

In six mismatch samples at ss_cold (`signoff sim signoff/vga.toml track --corner ss_cold
--samples 6`, 2026-12-25) the search left the seven-bit code at 61 to 65, and three samples took
six steps, 194 clocks. Their residual after track fell stayed within -0.22 to +0.21 mV at 18 dB.
The stretch row track_recovery_clocks_mismatch prints this case, and signoff/pending lists it.
The extra step follows from the search's resolution, while the decision spacing and the count
are fixed by the architecture, so only a budget of six steps would hold it.

The bench keeps track high for 21 us, so that such a case still shows six moves and the reversal
that marks the null (the thirteenth decision comes at 26.35 us) and prints its figure.
