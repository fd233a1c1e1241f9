# Comparator layout

The comparator is drawn by layout/sa_comp.py as one flat cell, 30.4 um by 26 um, with the vss
rail along the bottom and the vdd rail along the top. The input pair, the tail switch, the
regenerative latch and the precharge devices are mirrored about one vertical axis. The isolation
inverters sit mirrored on both sides of it, and the SR latch and output buffer follow on the
right.

## Input pair

Each side of the pair is two fingers of 4 um by 2 um, placed in two rows crossed (inp, inn above
inn, inp). Every drain is an outer column of its diff strip, so foot_n and foot_p both have
2.32 um2 of drain junction. A single row A B B A would give one drain net two outer columns and
the other a single shared column, half the area, and an offset at the decision. The dummy
fingers stand on their own diff at both ends of each row, because every column of the pair is a
live net. Their gate, drain and source are all on vss, so LVS drops them.

The drains leave each row in met2 to a met3 riser on their own side and climb to the latch
feet. Both nets have the same met2 and met3 lengths, and the extracted wiring capacitance is
7.2 fF on each. The cross-coupled gates of the latch take one met2 run each way, of equal length,
and lat_n and lat_p each carry 5.25 fF.

## Junction areas

The shared source column of the pair and the shared tail column of the tail switch have half the
area that the schematic had given them. The schematic now carries the drawn values (as = 1.16 um2
and ps = 8.58 um on each pair half, ad = 0.58 um2 and pd = 4.58 um on the tail switch).

## Rule failures met while drawing

- poly.2 and psdm.1: with the precharge row 0.3 um above the latch pfets, their gate ends came
  0.04 um apart and their psdm 0.05 um apart. The precharge row now starts 0.5 um above the
  latch, and one psdm covers both rows.
- npc.1: the npc joining the facing gate heads of the latch was wider than the heads' own npc,
  which left 0.215 um tall ledges. It is now exactly as wide as theirs.
- li.3: a gate via's li1 pad is 0.33 um tall, while the li1 run from the gate link was 0.17 um,
  so the two left a notch 0.05 um wide beside the link. The run is now as tall as the pad.
- psdm.1 and li.3 at the tap joints: the vertical substrate taps stopped 0.46 um above the rail's
  tap, and the logic's vss taps abutted them with li1 0.06 um apart. psdm fills the first gap,
  and li1 and met1 bridge the second.
