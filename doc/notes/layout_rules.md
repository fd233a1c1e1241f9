# Rule failures met while drawing the core

The blocks were first drawn one at a time, each checked alone in Magic's full rules and in the
kit's KLayout deck before the core was assembled. These failures came up and were fixed in
layout/vga_core.py.

- ct.4 (KLayout): long tap strips left their end mcons outside the li1. The licon row (0.34 um
  pitch) and the mcon row (0.36 um pitch) are centred on the strip independently, so on a
  strip over about 17 um the mcon row runs past the licon row, and li1 was drawn over the
  licons only. tap_strip now runs li1 along the whole strip, as met1 already was.
- rpm.2 (0.84 um): two res_high_po drawn by separate calls leave their rpm 0.2 um apart. The
  nulling resistors and their dummies share one rpm box.
- nsdm.1 (0.38 um): cascode units on separate diff strips 0.6 um apart left their nsdm
  0.35 um apart. One nsdm covers the whole cascode row.
- met4.5b (wide met4 space): two MIM units closer than 8.85 um put the first unit's bottom-plate
  contact within 0.4 um of the next top plate. The CMFB's sense capacitors sit at an 8.9 um
  pitch.
- capm.11 (Magic): unrelated met3 must keep 1.34 um from the capm.
- LU.3 (Magic): p-diff more than 15 um from an n-tap in the trim DAC array. Every array row
  has an n-tap under its vdd bus.
- mos_row refused neighbouring fingers of different gate nets whose poly heads sit on opposite
  sides. Such heads don't face each other, so only heads on one side are checked for spacing.
