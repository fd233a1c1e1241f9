# Nosvel VGA

Nosvel is a fully differential baseband variable-gain amplifier for the receive chain of a
low-IF radio, built on the SKY130 1.8 V devices. It sits between the mixer and the ADC and gives
0, 6, 12 or 18 dB into the ADC's 2 pF sampling capacitor on each output. At power-up it removes
its own offset: a StrongARM comparator reads the sign of the output at 18 dB with the inputs
opened, and the calibration logic vga_cal sets a 6-bit current DAC in the OTA's first stage by a
successive-approximation search. The residual offset stays within +-2 mV at the input pins at
every gain, down to 1.62 V. After power-up the receiver can let vga_cal track the offset's drift
in its idle slots, with the same comparator and DAC in the same configuration as the search.

The amplifier is a two-stage Miller OTA with a cascoded first stage and a continuous-time CMFB,
closed by a res_high_po feedback string whose gain switches sit at the OTA's virtual ground. A
MIM lead capacitor from each output to each tap keeps the loop stable from an ideal source to a
mixer that is switched off. All four analog cells (vga_core, vga_fb, vcm_ref and sa_comp) are
drawn, and every figure below comes from their extracted netlists unless it says otherwise.

## Pins

| pin | dir | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode VDD/2; 2.5 kOhm per side to the virtual ground |
| voutp, voutn | out | differential output, 2 pF per side, common mode VDD/2 |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 10 uA reference current into the pin |
| en | in | enable; low turns the bias off. Not a power-down once calibration is done: vga_cal then keeps the gain switches closed, the stage-1 outputs float, and the output stage can still draw supply current and drive the outputs |
| g_sel0..g_sel3 | in | one-hot gain select: 0, 6, 12, 18 dB (from vga_cal) |
| cal | in | high during calibration and tracking: inputs opened, calibration resistors in (from vga_cal) |
| trim0..trim5 | in | trim DAC code, trim5 the MSB (from vga_cal) |
| trim_half | in | half-step cell, the LSB of the seven-bit code {trim, trim_half}; high steers it as a set trim0 steers its unit (from vga_cal) |
| cmp_clk | in | comparator clock, evaluates when high (from vga_cal) |
| cmp | out | comparator decision, 1 when voutp > voutn (to vga_cal) |

vga_cal has clk (10 MHz), rst_n, en, track and gain[1:0] as inputs, takes cmp, and drives g_sel,
cal, trim, trim_half, cmp_clk and done. A deck without the logic ties trim_half high, which is the
state that power-up leaves.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| ibias | | 10 | | uA |
| load per output | | 2 | | pF |
| input common mode | VDD/2 - 50 mV | VDD/2 | VDD/2 + 50 mV | V |
| mixer source resistance for stability, per side | 0 | | open | Ohm |
| calibration clock | | 10 | | MHz |

The gains are measured from the input pins, so the mixer drives 2.5 kOhm per side plus its own
source resistance (50 Ohm in the gain, bandwidth and SFDR benches). A source resistance R_s per
side lowers every gain by 20 log10(1 + R_s / 2.5 kOhm), 0.17 dB at 50 Ohm, which the gain rows
do not include. The gain rows come from netlists extracted with capacitance only. The wiring
resistance of vga_fb, extracted on its own, adds +0.07 to +0.09 % to the 18 dB ratio and +0.97
to +1.30 % to the 0 dB ratio (about +0.11 dB at ff_hot), whose two units lie 28.8 um apart in
the drawn array (`signoff run signoff/vga_fb.toml`, all four taps printed).

Every row holds with the mixer's common mode anywhere from VDD/2 - 50 mV to VDD/2 + 50 mV. The
low edge sets the main tail's headroom: at ss, 1.62 V and -40 C it keeps 0.202 V across it
against the 0.2 V that the project holds it to (row tail_headroom_cm_low), because the input
pair sits in an isolated p-well with its bulk on the tail. At fs with low R and C, 1.62 V and
-40 C, outside the signed-off corners, it keeps 0.191 V. At either edge the 18 dB bandwidth is
4.44 MHz or more (ss_hot), the SFDR at 18 dB at the low edge stays above 85 dBc at every corner, the noise moves
by under 0.02 nV/rtHz, and the residual offset after calibration moves by less than 3 uV. At the high edge the input switch at the
OTA input is the part that limits the range. At ss, 1.62 V and -40 C it reads
61.1 Ohm with its node at VDD/2, 28.8 Ohm at the low edge and 137.9 Ohm at the high edge (`make
switch`, schematic). Its on-resistance rises steeply above the range (196 Ohm at 0.91 V), and
with the common mode 90 mV high the SFDR at 18 dB fell to 70.8 dBc in an earlier run.

The differential loop is stable for any source resistance from 0 Ohm to an open input (a mixer
that is powered down), at every gain. The stb bench checks 0 Ohm, 2.5 kOhm and 1 MOhm a side at
all four gains.

## Power-up sequence

1. Apply vdd and ibias with en low. Every bias is off, and the operating point is defined. The
   stage-1 outputs float and leave the output PMOS devices on, so the outputs sit near VDD.
2. Hold rst_n low for at least two rising clk edges, then release it.
3. Raise en. vga_cal synchronises it in two clocks, sets 18 dB and calibration mode, and lets
   the amplifier settle for 12 clocks.
4. The search takes six bits at six clocks each. cmp_clk rises on the fifth clock of a bit and
   the decision is read one clock later. cmp = 1 clears the trial bit.
5. At done (52 clocks after reset release in the benches, 5.2 us) cal falls, trim_half rises and
   moves the code by half a step, cmp_clk stops, and g_sel follows gain[1:0].

The code is kept until rst_n is asserted again, and only tracking moves it. With both outputs
discharged to 0 V before en rises, the output common mode comes within 5 mV of its final value
within 0.614 us of en at the four signed-off corners, in normal mode at 0 dB and in the
calibration configuration (startup bench, row cm_settling). From the state that step 1 leaves,
outputs near VDD, it takes longer. After done, en low turns the bias off but is no power-down:
vga_cal keeps g_sel on gain[1:0] and cal low, so the gain switches stay closed, the stage-1
outputs float, and the output stage can still draw supply current and drive the outputs.

## Offset tracking

The calibrated offset drifts with temperature during receive, because the trim current is fixed
while the offset that it cancels follows gm1. The receiver can let vga_cal track that drift in
its idle slots. While track is high after done, vga_cal sets 18 dB and calibration mode, exactly
as in the search, so no signal and no mixer DC reach the comparator, and the noise gain is 9
whatever drives the pins. It lets the amplifier settle for 12 clocks and then takes one decision
every 16 clocks. An up/down counter adds 1 for cmp = 1 and subtracts 1 for cmp = 0. At +32 the
seven-bit code {trim, trim_half} steps down one fine LSB, at -32 it steps up one, and the counter
clears. The code saturates at 0 and 127.

| event | clocks (100 ns) |
|---|---|
| track rising at the pin to cal high and 18 dB | 3 |
| track rising at the pin to the first cmp_clk rise | 15 |
| cmp_clk high | 1 |
| cmp read | on the edge that lowers cmp_clk |
| decision committed, if en and track are still high | 2 after it is read |
| decision spacing | 16 |
| fine step | 32 decisions or more (51.2 us) |
| track or en falling at the pin to cmp_clk stopped, cal low and g_sel on gain[1:0] | 3 |

The receiver must keep to these rules:

- Raise track in idle slots only, and drop it at least 2 us before the next burst. The code
  never changes while track is low, because a step inside an ADC record would put a spur near
  -45 dBc at its first bins.
- The first decision is committed 1.75 us after track rises and each further one 1.6 us later,
  so a slot shorter than that yields nothing, and a fine step takes at least 51 us of track high
  in all. A receiver without idle slots gets no tracking, and its code stays at the power-up
  result.
- While track or en is low the counter and the code hold. A decision read in the two clocks
  before vga_cal sees en fall is dropped, so a dropped en never moves the code. en low after
  done is no power-down (see the power-up sequence).
- The mixer's own DC offset is not tracked. The input switches are open while tracking, so the
  mixer's offset m passes with the gain and stays m at the pins at every gain.

The track bench places vga_core and vga_fb as cells with a DC source in series with one OTA
input. The source steps by 0.89 mV (1.0 mV at the pins at 18 dB) when track rises after done.
The pins are driven through 1 MOhm a side, a mixer that is off, while track is high, and through
50 Ohm after it falls. The logic is vga_cal built with a count of 2 in place of 32, so a fine
step takes two decisions. Figures from `signoff sim signoff/vga.toml track` and `trim` at each
corner (extracted cells, 2026-12-25), and the last row from `make crossings` at sf with high R
and C, 1.62 V, -40 C, where the fine step is smallest:

| corner | fine step at the pins, 18 dB (mV) | fine DNL (LSB) | decisions to the null | recovery (clocks) | residual after track falls, 18 dB (mV) | same, 0 dB (mV) |
|---|---|---|---|---|---|---|
| tt | 0.269 | -0.047 to +0.018 | 10 | 162 | -0.052 | -0.094 |
| ss_cold | 0.229 | -0.099 to +0.018 | 10 | 162 | -0.198 | -0.354 |
| ss_hot | 0.308 | -0.073 to +0.018 | 8 | 130 | +0.076 | +0.135 |
| ff_hot | 0.308 | -0.036 to +0.018 | 8 | 130 | +0.086 | +0.155 |
| sf, high R and C, 1.62 V, -40 C | 0.225 | -0.100 to +0.018 | 10 | 162 | -0.213 | -0.382 |

Recovery counts the clocks from track rising to the last fine step towards the null. Its budget
is 176 clocks, 1.55 us of synchronisation and settling and five fine steps of two decisions each.
The search leaves the code up to one fine step from the null, so a device whose search ends at
the far edge needs one step more, six at ss_cold (194 clocks). Nominal devices take five steps or
fewer at every corner and at both edges of the input CM range, where the residual moves by
0.012 mV at most. Of six mismatch samples at ss_cold, three took six steps, and the residual
at 18 dB stayed within -0.22 to +0.21 mV (doc/notes/tracking_bench.md). After the null the code
toggles between two neighbours every 32 decisions in the product, so the residual that tracking
holds lies within one fine step. At 0 dB the residual after tracking is budgeted as follows:

| term | at the pins, 0 dB |
|---|---|
| fine step, ss_hot | 0.55 mV |
| comparator offset, 3 sigma, noise gain 8.4 | 1.08 mV |
| comparator noise, 3 sigma, estimate | 0.22 to 0.39 mV |
| resistor ratio with the mixer's CM 50 mV off the output CM, 3 sigma | 0.68 mV |
| sum with the random terms in RSS, noise at ff_hot | 1.88 mV |

The last term exists only in normal mode at 0 dB. With the mixer's CM 50 mV below the output CM,
26 mV across each input resistor drives about 10 uA a side, and the mismatch of the two sides'
ratios turns it into an offset. In the calibration configuration the midpoint floats and no CM
current flows, so neither the search nor tracking sees it, and 18 dB has a ninth of it. In 20
mismatch samples at ss, 1.62 V, -40 C with the pins at VDD/2 - 50 mV, every residual lay within
-0.76 to +0.85 mV (row residual_offset_yield_cm_low).

The comparator's differential kick peaks at 112 to 288 uV at the pins during evaluation and is
within 1 uV 110 ns after cmp_clk rises, so nothing of it is left at the next decision
(kickback bench, row kick_residue, doc/notes/comparator_kickback.md). Its noise figure is an estimate from .noise
of its input pair at the start of evaluation.

## Characteristics

One run made every figure below: `.ci/run` on a fresh clone, 2026-12-26, in 1450 s.
signoff/vga.toml and the four cell configurations ended SIGNOFF PASS. "Extracted" means the four
cells (vga_core, vga_fb, vcm_ref, sa_comp) from their layouts, extracted by Magic with
capacitance only and simulated with identical parallel fingers merged into one instance. The
cal, track, kickback and startup benches also carry the kit's sky130_fd_sc_hd buffers between the
logic and the IP from their schematics. "Model" means nosvel/model.py with its parameters from block runs at the same
corner. The worst figure is taken over tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
R and C), ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C)
unless the row names fewer.

| row | figure | limit | worst | where | source |
|---|---|---|---|---|---|
| residual_offset_yield | share of 20 mismatch samples within +-2 mV after calibration, 1.62 V, -40 C | >= 0.95 | 1.0 | tt, ss_cold, ff_hot | extracted |
| residual_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 1.0 | tt, ss_cold, ff_hot | extracted |
| cal_typical | residual input offset after calibration, worst gain | +-2 mV | -0.230 mV | tt | extracted |
| cal_corners | same, every corner | +-2 mV | -0.267 mV | ff_hot | extracted |
| cal_clocks | clocks from reset release to done | <= 64 | 52 | every corner | extracted |
| power | supply power after calibration, 18 dB | <= 3 mW | 2.51 mW | tt | extracted |
| gain_0db | gain error at 100 kHz | +-0.3 dB | -0.013 dB | ff_hot | extracted |
| gain_6db | gain error at 100 kHz | +-0.3 dB | 0.015 dB | ss_cold | extracted |
| gain_12db | gain error at 100 kHz | +-0.3 dB | 0.034 dB | ss_cold | extracted |
| gain_18db | gain error at 100 kHz | +-0.3 dB | 0.051 dB | ss_cold | extracted |
| bandwidth_18db | -3 dB bandwidth at 18 dB | >= 4 MHz | 4.48 MHz | ss_hot | extracted |
| sfdr_18db | SFDR, 1.0 Vppd at 332.03125 kHz, 20 MS/s, N = 1024 | >= 60 dBc | 84.6 dBc | ss_cold | extracted |
| noise_18db | input noise density at 1 MHz, 18 dB, .noise (stretch) | <= 14 nV/rtHz | 12.9 nV/rtHz | ss_hot | extracted |
| phase_margin_dm | differential loop at 0 dB, 0 Ohm source | >= 55 deg | 75.5 deg | ff_hot | extracted |
| phase_margin_cm | CMFB loop, every gain, 0 Ohm and 2.5 kOhm | >= 55 deg | 63.9 deg | ff_hot | schematic cells of the core |
| cm_settling | output CM within 5 mV, from enable with both outputs discharged to 0 V | <= 1 us | 0.614 us | ss_hot | extracted |
| model_sfdr_agreement | model SFDR less transistor SFDR, same tone and record | +-3 dB | -2.56 dB | ff_hot | model against extracted |
| logic_bench | failures of the logic bench | 0 | 0 | RTL | Icarus |
| logic_reset | unknown outputs after reset | 0 | 0 | RTL | Icarus |
| flow_setup_slack | worst setup slack, slow and fast, 5% derate | >= 0 ns | 77.335 ns | slow | routed vga_cal |
| flow_hold_slack | worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.155 ns | fast | routed vga_cal |
| flow_violations | routing DRC and antenna | 0 | 0 | | routed vga_cal |
| phase_margin_dm_2k5 | differential loop, 2.5 kOhm source a side, worst gain | >= 55 deg | 65.7 deg | ff_hot, 0 dB | extracted |
| phase_margin_dm_open | differential loop, open input (1 MOhm a side), worst gain | >= 55 deg | 55.9 deg | ff_hot, 0 dB | extracted |
| phase_margin_cm_open | CMFB loop, open input, worst gain | >= 55 deg | 61.7 deg | ff_hot, 0 dB | schematic cells of the core |
| gain_margin_dm | differential loop, worst gain and source | >= 10 dB | 10.6 dB | ss_cold, 0 dB, open input | extracted |
| sfdr_18db_cm_low | SFDR at 18 dB, input CM VDD/2 - 50 mV | >= 60 dBc | 85.7 dBc | ss_hot | extracted |
| sfdr_18db_cm_high | SFDR at 18 dB, input CM VDD/2 + 50 mV | >= 60 dBc | 76.5 dBc | ss_cold | extracted |
| startup_recovery | 0 dB VGA from 0 V outputs recovers | >= 1 | 1 | every corner | extracted |
| trim_dnl_low, trim_dnl_high | DAC step against the mean step | +-0.5 LSB | -0.052 LSB | ss_cold | extracted |
| trim_fine_dnl_low, trim_fine_dnl_high | fine step of the seven-bit code {trim, trim_half} against the mean fine step | +-0.5 LSB | -0.099 LSB | ss_cold | extracted |
| trim_span_low, trim_span_high | code 0 and 63 against the DAC's zero, at the pins | beyond +-12 mV | -14.44, +14.45 mV | ss_cold | extracted |
| trim_step_typical | mean step at the pins | 0.45 to 0.55 mV | 0.539 mV | tt | extracted |
| trim_span_low_typical, trim_span_high_typical | span at tt | beyond +-15 mV | -16.96, +16.97 mV | tt | extracted |
| tail_headroom | V_DS of the main tail | >= 0.2 V | 0.245 V | ss_cold | extracted |
| tail_headroom_cm_low | same, input CM VDD/2 - 50 mV | >= 0.2 V | 0.202 V | ss_cold | extracted |
| tail_headroom_cm_high | same, input CM VDD/2 + 50 mV | >= 0.2 V | 0.245 V | ss_cold | extracted |
| cmfb_tail_headroom | V_DS of the CMFB tail | >= 0.2 V | 0.218 V | ss_cold | extracted |
| cmfb_pair_headroom | V_DS of the CMFB input devices | >= 0.2 V | 0.573 V | ss_cold | extracted |
| output_cm_error | output CM less VDD/2 | +-10 mV | +2.51 mV | ss_hot | extracted |
| output_cm_error_cm_low, _cm_high | same, input CM at VDD/2 - 50 mV and + 50 mV | +-10 mV | -6.95 mV, +6.86 mV | ss_cold, ss_hot | extracted |
| bandwidth_18db_cm_low, _cm_high | -3 dB bandwidth at 18 dB, input CM at VDD/2 - 50 mV and + 50 mV | >= 4 MHz | 4.44 MHz, 4.51 MHz | ss_hot | extracted |
| noise_18db_cm_low, _cm_high | input noise density at 1 MHz, 18 dB, input CM at the edges (stretch) | <= 14 nV/rtHz | 12.87, 12.88 nV/rtHz | ss_hot | extracted |
| cal_cm_low, cal_cm_high | residual input offset after calibration, input CM at VDD/2 - 50 mV and + 50 mV | +-2 mV | -0.268 mV, -0.266 mV | ff_hot | extracted |
| residual_offset_yield_cm_low | share of 20 mismatch samples within +-2 mV after calibration, 1.62 V, -40 C, input CM VDD/2 - 50 mV | >= 0.95 | 1.0 | ss_cold | extracted |
| track_recovery_clocks | clocks from track rising to the last fine step towards the null, 1.0 mV step at the pins, count of 2 | <= 176 | 162 | tt, ss_cold | extracted |
| track_residual_18db | residual input offset at 18 dB after track falls, 1.0 mV step tracked | +-0.5 mV | -0.198 mV | ss_cold | extracted |
| track_residual_18db_cm_low, _cm_high | same, input CM at VDD/2 - 50 mV and + 50 mV | +-0.5 mV | -0.186 mV, -0.205 mV | ss_cold | extracted |
| track_residual_18db_mismatch | same, 6 mismatch samples | +-0.5 mV | -0.223 mV | ss_cold | extracted |
| track_recovery_clocks_mismatch | recovery, 6 mismatch samples (stretch) | <= 176 | 194, 3 of 6 outside | ss_cold | extracted |
| kick_residue | comparator kick left on the outputs at the next decision, 1.6 us later, at the pins | +-10 uV | 0 uV | every corner | extracted |
| output_cm_error_mismatch | output CM less VDD/2, 20 mismatch samples (stretch) | +-10 mV | +10.72 mV, 1 of 20 outside | tt | extracted |
| gain_mismatch_0db .. _18db | gain error in 20 mismatch samples, tt | +-0.3 dB | 0.097 dB | 18 dB, sample 19 | extracted |
| model_offset_yield | 1000 samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 | every corner | model |
| model_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 0.965 | ss_cold | model |
| model_trim_dnl_low, _high | DAC step against the mean, model | +-0.5 LSB | -0.052 LSB | ss_cold | model, levels from the extracted cells |
| open_loop_gain | open-loop DC gain of the core with the 0 dB load (signoff/vga_core.toml) | >= 60 dB | 62.5 dB | ff_hot | extracted core alone |
| fb_ratio_error_18db | 18 dB feedback path over input path, switches included, less 8 (signoff/vga_fb.toml) | +-0.5 % | +0.090 % | ff_hot | extracted vga_fb alone, with wire resistance |
| comparator_decide_ns | cmp_clk rising to a valid cmp, 1 mV at the output CM (signoff/sa_comp.toml) | <= 20 ns | 5.27 ns | ss_cold | extracted sa_comp alone |
| vcm_error_mv | vcm less VDD/2 (signoff/vcm_ref.toml) | +-5 mV | +2.71 mV | ff_hot | extracted vcm_ref alone |

The first 22 rows are the specification's and the rest are the project's. The noise figure is
.noise of the continuous-time amplifier, since ngspice has no periodic noise analysis. vcm sits
about 2.5 mV above VDD/2 by design, and the CMFB's diode loads are 0.925 of the controlled load
halves, which together centre the output CM error over the corners, the crossings of the ranges
and both edges of the input CM range. With mismatch the output CM error spreads further: in 20
samples at tt it ran from -6.5 to +10.7 mV, and one of them lay beyond +-10 mV. That row is
printed only, and the spread is not yet split between its terms. vcm_ref alone has a sigma of 1.5 mV (30 samples at tt, extracted
vcm_ref), and vcm_error_mv is judged at nominal only.

Two rows hold at fewer corners by their definition in the specification's lock: the
residual-offset yields at tt, ss_cold and ff_hot, and the power at tt.

### Trim step over temperature

The trim current and the tail are mirrored from the same boosted reference, so the step keeps
its ratio to 1/gm1 and, with the pair near weak inversion, follows absolute temperature (trim
bench, extracted, at 18 dB referred to the pins):

| corner | step (mV) | span (mV) |
|---|---|---|
| tt | 0.539 | -16.96 to +16.97 |
| ss_cold | 0.459 | -14.44 to +14.45 |
| ss_hot | 0.616 | -19.40 to +19.41 |
| ff_hot | 0.616 | -19.42 to +19.42 |

### Stability against the source

The loop is checked at 0 Ohm, 2.5 kOhm and 1 MOhm a side, at all four gains, in the same run.
The CM copy of the loop is stepped the same way, and each differential case prints its gain
margin. The CM loop is broken at the OTA outputs inside the core, which the extracted netlist
does not expose, so the CM margins come from a copy of the core built from its schematic cells
(with the extracted vga_fb and vcm_ref) and do not include the core's layout parasitics. Every
other column comes from the extracted cells. The CM step is a 5 uA step into both outputs.
Margins in degrees, worst of the four gains unless named:

| corner | 0 Ohm | 2.5 kOhm | open input | 18 dB, open input | CM, open input (schematic core) | gain margin | CM step overshoot, 0 Ohm / open | CM step settling to 1%, 0 Ohm / open |
|---|---|---|---|---|---|---|---|---|
| tt | 87.4 | 79.6 | 71.0 | 71.0 | 67.9 | 15.7 dB | 7.6 / 10.4 % | 119 / 160 ns |
| ss_cold | 94.6 | 87.2 | 79.8 | 88.4 | 73.6 | 10.6 dB | 5.2 / 6.7 % | 129 / 128 ns |
| ss_hot | 93.8 | 86.8 | 76.1 | 76.1 | 72.6 | 14.8 dB | 5.2 / 7.1 % | 152 / 151 ns |
| ff_hot | 75.5 | 65.7 | 55.9 | 56.9 | 61.7 | 18.1 dB | 10.4 / 15.1 % | 164 / 167 ns |

At the crossings of the ranges (`make crossings`, outside CI, extracted cells), the worst gain
with an open input gave 76.4 deg at sf with high R and C, 1.62 V, -40 C, 61.1 deg at fs with
low R and C, 1.62 V, -40 C, 76.0 deg at ff with high R and C, 1.62 V, 85 C and 64.6 deg at ff
with low R and C, 1.98 V, -40 C. The gain margin was 11.8 dB or more, and the CM loop with an
open input 60.2 deg or more (fs with low R and C, 1.62 V, -40 C; schematic cells of the core).

## Curves

Gain against frequency at the four gains (extracted cells). The -3 dB bandwidth falls from the
low gains to 18 dB, and it is lowest at ss_hot: 12.9, 8.3, 6.2 and 4.5 MHz at 0, 6, 12 and
18 dB there, against 24.5, 14.1, 9.9 and 6.7 MHz at ff_hot (read from the ac sweep at 40
points a decade). The lead capacitors set a closed-loop pole near 1/(2 pi R_f C_lead) at every
gain, so the low gains do not reach the unity-gain bandwidth of the loop:

![gain](gain_response.png)

Spectra at 18 dB, tt: the transistor record against the model's noiseless record at the same
tone, and the model's 4096-point spectrum with noise:

![spectrum](spectrum_18db.png)

![spectrum 4096](spectrum_4096.png)

Residual offset after calibration at tt, 1.62 V, -40 C: the model's 1000 samples, with the 20
transistor samples marked:

![residual](residual_histogram.png)

Transfer of the seven-bit code {trim, trim_half} at the pins, 18 dB, with each fine step against
the mean fine step (extracted cells):

![trim](trim_transfer.png)

Tracking a 1.0 mV step at the pins with the logic built for a count of 2 (track bench, extracted
cells). The code walks one fine step every two decisions until the output changes sign, then
turns back. The output is shown in the calibration configuration while track is high, and in
normal mode at 18 dB and then 0 dB after track falls at 26.6 us:

![tracking](tracking.png)

doc/plots.py draws these from the run's outputs (`make plots`).

## Layout

![vga_core](vga_core_layout.png)

| cell | size (um) | drawn as |
|---|---|---|
| vga_core | 245.5 x 155.4 | input pair a common centroid of two crossed rows with end dummies, in an isolated p-well tied to its tail; trim DAC one array of unit fingers with every bit centred |
| vga_fb | 193.0 x 72.0 | both sides' twenty units in one interdigitated row with end dummies, each string centred on its input unit; switches beside the OTA-input edge; lead capacitors in one row |
| vcm_ref | 61.0 x 39.5 | divider halves interleaved with end dummies; MIM filter beside them |
| sa_comp | 30.4 x 26.0 | input pair in two crossed rows with dummies; latch mirrored about the cell's axis |

| vga_fb | vcm_ref | sa_comp |
|---|---|---|
| ![vga_fb](vga_fb_layout.png) | ![vcm_ref](vcm_ref_layout.png) | ![sa_comp](sa_comp_layout.png) |

Each cell is clean in Magic's and KLayout's DRC (antenna rules not run), matches its schematic in
netgen, and is signed off on its own with one row (signoff/vga_core.toml, vga_fb.toml,
vcm_ref.toml, sa_comp.toml). The cells are not yet placed and wired as one macro; the integrator
joins them as ip/vga.spice does.

## Model

The model (nosvel/model.py) predicts gain error, offset before and after trim, the trim steps,
noise and third-order distortion from block runs made at the same corner by the model bench.
Its SFDR at 18 dB agrees with the transistors within -2.56 to +0.35 dB at the four corners.
Its 1000-sample yield within +-1 mV at 1.62 V and -40 C (0.965 to 0.981) is lower than
the 20 of 20 of the transistor samples, because it takes the comparator's offset spread from
32 ramp runs. The model has no drift over temperature and no tracking yet. The README lists every term, its block runs and the model bench's figures.
