# Comparator kickback and noise on the VGA outputs

sa_comp sits on voutp and voutn and evaluates while cmp_clk is high. When the clock rises, the
tail switch pulls the pair's common source down, and the charge through the pair's gate
capacitance pulls both inputs down together. That is the common-mode kick. Once the latch has
resolved, one pair drain falls to ground and the other does not, and the difference couples back
through the gate-drain and wiring capacitance as a differential kick. When the clock falls, the
precharge devices pull both drains back to vdd and a second kick of the opposite sign follows.
The differential part therefore comes after the decision.

## Bench

benches/kickback.sp places the cells of the vga cell at 18 dB with 2 pF on each output and the
pins 1 MOhm a side from VDD/2 (a mixer that is off). The first pass is the calibration
configuration that the search and tracking use: cal high, trim at 100000 and en high. cmp_clk
comes through a kit buffer, high for 100 ns every 1.6 us, for four decisions. A second pass
repeats this in normal mode at 18 dB. Each decision is compared with the mean of the 40 ns
before its own edge, and each later baseline with the first one, so that any tail that adds up
over the decisions shows as a residue. Differential figures at the outputs are referred to the
pins by dividing by 8.

All figures below come from the kickback bench at the four corners in the CI runs of 2026-12-25
and 2026-12-26 (`.ci/run` on a fresh clone, signoff/vga.toml), which gave the same figures, with the extracted cells (merged fingers, `make
simulated`). A run takes about 25 s.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| differential kick, peak at the pins (uV) | 192.7 | 111.7 | 171.2 | 287.7 |
| the same at the outputs (mV) | 1.58 | 0.89 | 1.41 | 2.33 |
| CM kick, peak at the outputs (mV) | 9.13 | 5.73 | 8.00 | 12.72 |
| differential kick, peak at the OTA inputs (uV) | 304.8 | 183.6 | 273.6 | 427.8 |
| differential deviation before the latch nodes fall, at the pins (uV) | 8.0 | 4.5 | 7.1 | 9.2 |
| within 1 uV at the pins, from the rising edge (ns) | 110.0 | 107.1 | 108.8 | 107.2 |
| residue at the next decision, at the pins (uV) | 0 | 0 | 0 | 0 |
| normal mode: differential kick at the pins (uV) | 197.5 | 99.3 | 176.9 | 291.3 |
| normal mode: CM kick at the outputs (mV) | 9.09 | 5.72 | 7.97 | 12.66 |
| normal mode: within 1 uV at the pins (ns) | 107.5 | 107.6 | 108.6 | 138.7 |
| integration time t_int (ps) | 590 | 1267 | 1042 | 388 |
| pair noise density, differential, 100 MHz (nV/rtHz) | 15.6 | 15.3 | 21.3 | 16.9 |
| comparator input noise, estimate (uV rms) | 434 | 303 | 456 | 550 |
| the same as 3 sigma at the pins at 0 dB, estimate (uV) | 310 | 216 | 326 | 393 |

## Kick

The differential kick is 0.9 to 2.3 mV at the outputs, 112 to 288 uV at the pins. In the tt
waveform it rings for a few ns after the rising edge and is under 2 uV at the pins 10 ns later.
The falling edge adds a few uV for about 10 ns, and 200 ns after the rising edge the deviation
is under 0.1 uV. At every corner the outputs are within 1 uV at the pins 107 to 110 ns after the
rising edge. At the next decision, 1.6 us later, the baseline matches the first one to within
0.01 uV at the pins, the resolution of the run. Nothing of one decision's kick is left at the
next. The project row kick_residue holds that residue within +-10 uV at the pins, a twentieth of
the smallest fine step, at every corner in CI.

A kick cannot bias its own decision by more than the deviation that is present before the latch
nodes start to fall, 36 to 74 uV at the comparator inputs (4.5 to 9.2 uV at the pins). That is
under 5% of the comparator's offset sigma of 1.5 mV, and the cal bench, which runs the same
comparator on the same outputs, already contains it. The CM kick reaches both inputs alike.

The block bench (benches/sa_comp.sp) drives each comparator input from an ideal source through 1
kOhm with 2 pF, and its kick_mv is the larger single-ended deviation of either input from its
source. That is the CM kick behind 1 kOhm, 13.1 mV at tt on the schematic. Its differential peak
(kick_diff_mv) is 2.67 mV, and 45 ns after the falling edge 0.15 uV is left (`make blocks`,
2026-12-25). On the VGA outputs the CM peak is 5.7 to 12.7 mV, of the same size. The
differential peak, 0.9 to 2.3 mV at the outputs, is near the 1.1 mV that the tracking budget
carried at ss_cold and twice that at ff_hot. Neither peak is what tracking needs. Tracking reads
one decision every 16 clocks, and the figure that matters is the residue at that decision, which
is zero to the resolution of the run.

In normal mode vga_cal keeps cmp_clk low after done, so the comparator does not evaluate and
does not kick. Its inputs are then a fixed capacitive load on the outputs. The normal-mode pass
shows what a clocked comparator would do there: the same peaks as in calibration mode, and at
ff_hot the outputs take 139 ns to come within 1 uV at the pins.

## Noise

The noise is an estimate. The deck copies the comparator's input pair and tail switch with the
clock high and both drains held at vdd, which is the state at the start of evaluation, and the
gates at the output CM of the calibration pass. .noise gives the pair's differential
input-referred density from its drain currents, with the kit's thermal and flicker models. Over
the integration phase the pair's current difference charges the drain capacitance, which is a
boxcar average over t_int with a noise bandwidth of 1 / (2 t_int). The density is integrated
from 1 kHz to that bandwidth.

t_int is read in the same run on the extracted comparator, from the clock crossing VDD/2 to the
latch nodes falling 50 mV together, where the latch NMOS turn on. The estimate takes the pair's
gm at its starting point over the whole interval and leaves out the latch devices, whose noise
is divided by the pair's gain. It ignores the integration that goes on during regeneration, so
it errs high. The part below 1 MHz, mostly flicker, is 50 uV rms at tt (the same pair in plain
ngspice) and adds under 1% to the total, so the lower limit of 1 kHz does not matter.

The comparator sees the output, so its noise reaches the OTA input divided by the noise gain of
the calibration configuration, 8.4 to 9. At 0 dB the pin offset is twice the OTA offset. With a
noise gain of 8.4 the noise is 216 to 393 uV at the pins at 0 dB as 3 sigma, worst at ff_hot.
The VGA's own output noise, which the comparator also sees, is not part of this figure.

## Conclusion

For tracking, the kick figure that applies is the residue at the next decision, which is zero to
within 0.01 uV at the pins at every corner. The differential peak of 112 to 288 uV at the pins
comes after each decision and is within 1 uV at the pins 10 ns after the falling edge. Neither
the 13.1 mV of the block bench nor the 1.1 mV of the tracking budget bears on the result.

The comparator term of the tracking budget, 1.08 mV as 3 sigma at the pins at 0 dB, is the
offset sigma of 1.5 mV at the comparator's inputs through the same referral. The noise estimate
is independent of it, so it adds in RSS and raises the term to 1.15 mV at ff_hot (1.12 mV at
tt). With that term the tracking residual is 1.88 mV in RSS against +-2 mV, from 1.82 mV. In
tracking the code steps only after T net decisions of one sign, so the noise dithers the count
about the comparator's threshold rather than moving it, and the 1.08 mV term holds there. The
power-up search takes one decision a bit and sees the noise in full, so the budget should carry
1.15 mV for the search. Both statements about the counts are by reasoning and were not
simulated.
