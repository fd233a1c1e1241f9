# Nosvel VGA

Nosvel is a fully differential baseband variable-gain amplifier for the receive chain of a
low-IF radio, built on the SKY130 1.8 V devices. It sits between the mixer and the ADC and gives
0, 6, 12 or 18 dB into the ADC's 2 pF sampling capacitor on each output. At power-up it removes
its own offset: a StrongARM comparator reads the sign of the output at 18 dB with the inputs
opened, and the calibration logic vga_cal sets a 6-bit current DAC in the OTA's first stage by a
successive-approximation search. The residual offset stays within +-2 mV at the input pins at
every gain, down to 1.62 V.

The amplifier is a two-stage Miller OTA with a cascoded first stage and a continuous-time CMFB,
closed by a res_high_po feedback string whose gain switches sit at the OTA's virtual ground. The
core (OTA, CMFB, trim DAC and bias) is drawn. The feedback network, vcm_ref and the comparator
are schematic cells so far.

## Pins

| pin | dir | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode VDD/2; 2.5 kOhm per side to the virtual ground |
| voutp, voutn | out | differential output, 2 pF per side, common mode VDD/2 |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 10 uA reference current into the pin |
| en | in | enable; low turns every bias off |
| g_sel0..g_sel3 | in | one-hot gain select: 0, 6, 12, 18 dB (from vga_cal) |
| cal | in | high during calibration: inputs opened, calibration resistors in (from vga_cal) |
| trim0..trim5 | in | trim DAC code, trim5 the MSB (from vga_cal) |
| cmp_clk | in | comparator clock, evaluates when high (from vga_cal) |
| cmp | out | comparator decision, 1 when voutp > voutn (to vga_cal) |

vga_cal has clk (10 MHz), rst_n, en and gain[1:0] as inputs, takes cmp, and drives g_sel, cal,
trim, cmp_clk and done.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| ibias | | 10 | | uA |
| load per output | | 2 | | pF |
| input common mode | | VDD/2 | | V |
| calibration clock | | 10 | | MHz |

The gains are measured from the input pins, so the mixer drives 2.5 kOhm per side plus its own
source resistance (50 Ohm in every bench).

## Power-up sequence

1. Apply vdd and ibias with en low. Every bias is off, and the operating point is defined.
2. Hold rst_n low for at least two rising clk edges, then release it.
3. Raise en. vga_cal synchronises it in two clocks, sets 18 dB and calibration mode, and lets
   the amplifier settle for 12 clocks.
4. The search takes six bits at six clocks each. cmp_clk rises on the fifth clock of a bit and
   the decision is read one clock later. cmp = 1 clears the trial bit.
5. At done (52 clocks after reset release in the benches, 5.2 us) cal falls, the half-step cell
   moves the code by half a step, cmp_clk stops, and g_sel follows gain[1:0].

The code is kept until rst_n is asserted again. The output common mode settles within 0.56 us of
en at the slowest corner.

## Characteristics

One run made every figure below: `signoff run signoff/vga.toml` inside `.ci/run` on a fresh
clone, 2026-12-25, verdict SIGNOFF PASS. "Extracted core" means vga_core from its extracted
layout (Magic, capacitance only) with vga_fb, vcm_ref and sa_comp from their schematics. "Model"
means nosvel/model.py with its parameters from block runs at the same corner. The worst figure is
taken over tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff,
1.98 V, 85 C, low R and C) unless the row names fewer.

| row | figure | limit | worst | where | source |
|---|---|---|---|---|---|
| residual_offset_yield | share of 20 mismatch samples within +-2 mV after calibration, 1.62 V, -40 C | >= 0.95 | 1.0 | every corner | extracted core |
| residual_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 1.0 | every corner | extracted core |
| cal_typical | residual input offset after calibration, worst gain | +-2 mV | -0.228 mV | tt | extracted core |
| cal_corners | same, every corner | +-2 mV | -0.261 mV | ff_hot | extracted core |
| cal_clocks | clocks from reset release to done | <= 64 | 52 | every corner | extracted core |
| power | supply power after calibration, 18 dB | <= 3 mW | 2.13 mW | tt | extracted core |
| gain_0db | gain error at 100 kHz | +-0.3 dB | -0.012 dB | ff_hot | extracted core |
| gain_6db | gain error at 100 kHz | +-0.3 dB | 0.016 dB | ss_cold | extracted core |
| gain_12db | gain error at 100 kHz | +-0.3 dB | 0.037 dB | ss_cold | extracted core |
| gain_18db | gain error at 100 kHz | +-0.3 dB | 0.056 dB | ss_cold | extracted core |
| bandwidth_18db | -3 dB bandwidth at 18 dB | >= 4 MHz | 8.06 MHz | ss_cold | extracted core |
| sfdr_18db | SFDR, 1.0 Vppd at 332.03125 kHz, 20 MS/s, N = 1024 | >= 60 dBc | 85.3 dBc | ss_cold | extracted core |
| noise_18db | input noise density at 1 MHz, 18 dB, .noise (stretch) | <= 14 nV/rtHz | 11.6 nV/rtHz | ff_hot | extracted core |
| phase_margin_dm | differential loop at 0 dB | >= 55 deg | 59.8 deg | ff_hot | extracted core |
| phase_margin_cm | CMFB loop | >= 55 deg | 68.0 deg | ff_hot | schematic cells of the core |
| cm_settling | output CM within 5 mV, from enable | <= 1 us | 0.564 us | ss_cold | extracted core |
| model_sfdr_agreement | model SFDR less transistor SFDR, same tone and record | +-3 dB | -2.80 dB | ff_hot | model against extracted core |
| logic_bench | failures of the logic bench | 0 | 0 | RTL | Icarus |
| logic_reset | unknown outputs after reset | 0 | 0 | RTL | Icarus |
| flow_setup_slack | worst setup slack, slow and fast, 5% derate | >= 0 ns | 77.571 ns | slow | routed vga_cal |
| flow_hold_slack | worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.155 ns | fast | routed vga_cal |
| flow_violations | routing DRC and antenna | 0 | 0 | | routed vga_cal |
| startup_recovery | 0 dB VGA from 0 V outputs recovers | >= 1 | 1 | every corner | extracted core |
| trim_dnl_low, trim_dnl_high | DAC step against the mean step | +-0.5 LSB | -0.046 LSB | ss_cold | extracted core |
| trim_span_low, trim_span_high | code 0 and 63 against the DAC's zero, at the pins | beyond +-12 mV | -14.43, +14.43 mV | ss_cold | extracted core |
| trim_step_typical | mean step at the pins | 0.45 to 0.55 mV | 0.530 mV | tt | extracted core |
| trim_span_low_typical, trim_span_high_typical | span at tt | beyond +-15 mV | -16.71, +16.71 mV | tt | extracted core |
| tail_headroom | V_DS of the main tail | >= 0.2 V | 0.211 V | ss_cold | extracted core |
| cmfb_tail_headroom | V_DS of the CMFB tail | >= 0.2 V | 0.221 V | ss_cold | extracted core |
| cmfb_pair_headroom | V_DS of the CMFB input devices | >= 0.2 V | 0.590 V | ss_cold | extracted core |
| output_cm_error | output CM less VDD/2 | +-10 mV | -2.74 mV | ss_cold | extracted core |
| gain_mismatch_0db .. _18db | gain error in 20 mismatch samples, tt | +-0.3 dB | 0.085 dB | 18 dB, sample 1 | extracted core |
| model_offset_yield | 1000 samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 | every corner | model |
| model_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 0.962 | ss_cold | model |
| model_trim_dnl_low, _high | DAC step against the mean, model | +-0.5 LSB | -0.046 LSB | ss_cold | model, levels from the extracted core |
| open_loop_gain | open-loop DC gain of the core with the 0 dB load (signoff/vga_core.toml) | >= 60 dB | 63.2 dB | ff_hot | extracted core alone |

The first 22 rows are the specification's and the rest are the project's. The noise figure is
.noise of the continuous-time amplifier, since ngspice has no periodic noise analysis. One
crossing figure misses a project limit and is listed in signoff/pending: the main tail in
calibration mode has 0.1995 V at fs, 1.62 V, -40 C on the extracted core, against 0.2 V
(`make crossings`, 2026-12-25).

## Curves

Gain against frequency at the four gains (extracted core):

![gain](gain_response.png)

Spectra at 18 dB, tt: the transistor record against the model's noiseless record at the same
tone, and the model's 4096-point spectrum with noise:

![spectrum](spectrum_18db.png)

![spectrum 4096](spectrum_4096.png)

Residual offset after calibration at tt, 1.62 V, -40 C: the model's 1000 samples, with the 20
transistor samples marked:

![residual](residual_histogram.png)

Trim DAC transfer at the pins, 18 dB (extracted core):

![trim](trim_transfer.png)

doc/plots.py draws these from the run's outputs (`make plots`).

## Layout

![vga_core](vga_core_layout.png)

The core measures 245.5 x 155.4 um and is clean in Magic's and KLayout's DRC (antenna rules not
run) and matches its schematic in netgen. The input pair is a common centroid of two crossed
rows with end dummies, and the trim DAC is one array of unit fingers with every bit centred.

## Model

The model (nosvel/model.py) predicts gain error, offset before and after trim, the trim steps,
noise and third-order distortion from block runs made at the same corner by the model bench.
Its SFDR at 18 dB agrees with the transistors within -2.80 to +0.24 dB at tt, ss_cold and
ff_hot. Its 1000-sample yield within +-1 mV at 1.62 V and -40 C (0.962 to 0.98) is lower than the 20
of 20 of the transistor samples, because it takes the comparator's offset spread from eight
ramp runs. The README lists every term, its block runs and the model bench's figures.
