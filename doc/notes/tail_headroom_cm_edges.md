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

## Status

tail_headroom_cm_low is not met (0.170 V at ss_cold on the extracted cells) and stays on
signoff/pending. At the high edge, and for the output CM at both edges, every corner meets its
row. The next step is the pair in an isolated p-well with its bulk on the tail, together with a
wider pair, which the layout has no room for today.
