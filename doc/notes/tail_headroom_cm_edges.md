# Main tail at the low edge of the input CM range

At 18 dB the OTA inputs sit at (8 v_cm,in + v_cm,out) / 9, so they follow the mixer's common
mode almost whole, and the main tail's V_DS falls with it. The headroom bench drove VDD/2 only.
With the mixer at VDD/2 - 50 mV the extracted cells gave 0.175 V at ss_cold and 0.166 V at fs,
1.62 V, -40 C, against the project's 0.2 V. The bench now takes cm_shift, and the rows
tail_headroom_cm_low, tail_headroom_cm_high, output_cm_error_cm_low and output_cm_error_cm_high
hold both edges at every corner.

The tail's V_DS is the OTA input CM less the pair's V_GS, so only a lower V_GS helps. The pair is
already LVT, in weak inversion, at L=0.5 and W=320 a side.

## Attempts

Headroom at cm_shift = -0.05, core on its schematic, other cells extracted (`signoff sim`,
2026-12-25):

| attempt | ss_cold | fs_cold |
|---|---|---|
| as drawn | 0.1746 V | 0.1655 V |
| pair 1.5 times as wide (W=480) | 0.1876 V | 0.1784 V |
| pair at L=0.35 (same W) | 0.1691 V | 0.1585 V |
| pair at L=0.45, 0.6 and 0.8, with the mirrors at 1.185 times ibias | 0.169 to 0.173 V | 0.160 to 0.165 V |
| pair bulk tied to its source, mirrors at 1.185 times ibias | 0.1986 V | 0.1878 V |
| mirrors at 1.185 times ibias (the circuit as built) | 0.1696 V | 0.1604 V |

The body tie removes about 30 mV of body effect, the most of any attempt, and still leaves
ss_cold 1.4 mV short and fs_cold 12 mV short. It needs the pair in an isolated p-well, which the
drawn core does not have. A wider pair gains only n U_T ln(W) and adds input capacitance, which
the open-input margin cannot spare. Shorter and longer gates move V_GS by a few mV either way.

## Isolated p-well

The pair now sits in its own p-well with its bulk on the tail, and is 1.1 times as wide
(W=352, 32 fingers of 11 um). In the layout both rows of the common centroid are placed inside a
p-tap ring tied to the tail at both ends of each row's tail bus. A dnwell lies under the ring,
and an nwell ring over the dnwell's edge carries n-taps on vdd. Its upper side is the loads'
nwell, because a separate ring would have to keep 4.5 um from the dnwell (nwell.7) and did not
fit below the loads. The rows are 1.4 um apart instead of 2 um, so the block keeps its 124 um by
139 um. Magic and KLayout DRC are clean, and LVS extracts the pair's bulk as the tail
(`signoff run signoff/vga_core.toml`). The open-loop gain at ff_hot is 62.5 dB.

Extracted cells, `signoff sim signoff/vga.toml headroom --corner CORNER --samples 0 --at
cm_shift=SHIFT` and `signoff sim signoff/vga.toml stb --corner CORNER --samples 0`:

| corner | tail V_DS, VDD/2 - 50 mV | output CM error at -50, 0, +50 mV (before) |
|---|---|---|
| tt | 0.364 V (0.309 V) | 8.8, 8.8, 11.2 mV (4.2, 4.2, 6.8 mV) |
| ss_cold | 0.202 V (0.170 V) | 5.5, 5.5, 9.3 mV (-8.0, -0.2, 4.9 mV) |
| ss_hot | 0.289 V (0.243 V) | 12.1, 12.1, 15.8 mV (4.5, 4.5, 9.2 mV) |
| ff_hot | 0.516 V (0.441 V) | 11.2, 11.2, 13.2 mV (6.3, 6.3, 8.3 mV) |

The open-input phase margin at ff_hot is 55.9 deg (56.7 deg before), and the gain margin at
ss_cold is 10.6 dB. At VDD/2 the tail sits 61 mV higher at tt (0.408 V against 0.347 V) and
52 mV higher at ss_hot. The output CM error rose by 4.4 to 13.5 mV at every corner and input CM,
so output_cm_error missed at ss_hot and ff_hot, output_cm_error_cm_low at the same two corners,
and output_cm_error_cm_high at tt, ss_hot and ff_hot.

## Output CM balance

The tail source (L=1) has little output resistance at 0.2 to 0.4 V of V_DS. An operating point
at ss_cold on the schematic core showed 277.4 uA in the tail with the bulk tied against
274.1 uA without, so each side of the pair carries 1.65 uA more. The diode-loaded CMFB can only
hand that current to the controlled load halves by raising the output CM, by about 3 mV per uA
(doc/notes/cmfb_balance.md).

We made the CMFB diodes 0.925 of the controlled halves (XMc4 and XMc5 at W=27.75, three fingers
of 9.25 um), so at zero error each half carries 8% more than its diode. Schematic runs of the
core gave -7.3 to +5.6 mV with the diodes at W=27 and +0.7 to +17.7 mV with W=30. The extracted
cells with W=27.75:

| corner | tail V_DS, VDD/2 - 50 mV | output CM error at -50, 0, +50 mV |
|---|---|---|
| tt | 0.363 V | -1.9, 1.1, 3.7 mV |
| ss_cold | 0.202 V | -7.0, -1.5, 2.7 mV |
| ss_hot | 0.288 V | -3.1, 2.5, 6.9 mV |
| ff_hot | 0.515 V | 2.5, 2.5, 4.7 mV |

The open-input phase margin at ff_hot is 55.9 deg and the CM margins are unchanged
(61.7 deg with an open input at ff_hot).

## Status

tail_headroom_cm_low is met at every corner with the pair in its isolated p-well (0.2017 V at
ss_cold, extracted), and the output CM error stays within +-10 mV at both edges of the input CM
range. At fs, 1.62 V, -40 C the tail has 0.191 V with the mixer at VDD/2 - 50 mV (crossings,
README), which stays listed as crossings_tail_headroom.
