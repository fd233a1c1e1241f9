# Nosvel

Nosvel is a fully differential baseband variable-gain amplifier for a low-IF receiver, on the
SKY130 1.8 V devices. It gives 0, 6, 12 or 18 dB into 2 pF per output, from 1.62 to 1.98 V and
-40 to 85 C. At power-up it trims its own offset: a StrongARM comparator reads the sign of the
output, and a 6-bit successive-approximation search in SystemVerilog sets a current DAC in the
first stage of the OTA. In simulation the logic runs inside ngspice through d_cosim and Verilator.
After power-up the receiver can raise track in its idle slots, and the same logic then tracks the
offset's drift with a seven-bit code, the six DAC bits and a half-step cell.

All four analog cells are drawn, each by its own short klayout.db script in layout/ (vga_core,
vga_fb, vcm_ref, sa_comp), and every bench runs on their extracted netlists. A Python model
(nosvel/model.py) takes its parameters from block runs made at the same corner, gives 4096-point
spectra and a 1000-sample calibration yield, and is held to the transistors on SFDR. vga_cal goes
through the stock OpenROAD flow. The datasheet is doc/datasheet.md.

On a fresh machine of this kind, two commands from the project's root do all the set-up:

    make cal    # builds the d_cosim libraries, the GDS and the simulated netlists, then calibrates at tt, also with the mixer 50 mV low and high, and prints residual_mv and code (72 s in a fresh clone)
    make test   # what CI runs: pytest, then signoff run on every configuration in signoff/

The section on set-up and use below lists the tools that they need.

## Block diagram

```
          vga_fb                               vga_core
 vinp ─Rin─┐                         ┌─────────────────────────┐
           ├─[sw]──── xp ───────────>│ OTA, two-stage Miller   ├──┬── voutp ──┬── 2 pF
 calmid ─Rcal─[cal]┘                 │ CMFB <── vcm (vcm_ref)  │  │           │
           ┌─[sw]──── xn ───────────>│ trim DAC <── trim[5:0]  ├──┼── voutn ──┼── 2 pF
 vinn ─Rin─┘  (calmid ─Rcal─[cal])   │ bias <── ibias, en      │  │           │
                                     └─────────────────────────┘  │     ┌─────┴─────┐
 xp, xn <──[sw, g_sel]── taps of the feedback string, gain 1, 2, 4, 8┘     │  sa_comp  ├──> cmp
                                                                        └─────┬─────┘
                                                                           cmp_clk
 vga_cal (logic): clk, rst_n, en, track, gain[1:0], cmp ──> g_sel[3:0], cal, trim[5:0], trim_half, cmp_clk, done
```

Every gain switch sits at the OTA's virtual ground, so none carries the signal swing. During
calibration the input resistors are opened at the OTA inputs and a matched resistor from a
floating midpoint keeps the noise gain at 9, as at 18 dB. A MIM capacitor from each output to
each tap of its string (0.9, 0.8, 0.4 and 0.4 pF to taps 1, 2, 4 and 8) leads the feedback
above the crossover, so the loop holds its margin from an ideal source to a mixer that is off
(doc/notes/source_impedance_margin.md).

| cell | file | contents |
|---|---|---|
| vga_core | ip/ota.spice, ip/cmfb.spice, ip/trim_dac.spice, ip/bias.spice, ip/vga_core.spice | two-stage Miller OTA with a cascoded first stage, CMFB amplifier with its start-up device, 6-bit trim DAC, bias |
| vga_fb | ip/vga_fb.spice | input, calibration and feedback res_high_po units, LVT switches, drivers, lead capacitors |
| vcm_ref | ip/vcm_ref.spice | VDD/2 divider with MIM filter |
| sa_comp | ip/sa_comp.spice | StrongARM comparator and SR latch |
| vga | ip/vga.spice | top level of the four cells |
| vga_cal | rtl/vga_cal.sv | calibration and tracking sequencer; rtl/vga_cal_cosim.sv is its d_cosim wrapper |

## Ports

| port | dir | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode VDD/2 +- 50 mV, 2.5 kOhm per side; stable from 0 Ohm to an open input |
| voutp, voutn | out | differential output, 2 pF per side, common mode VDD/2 |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 10 uA reference current |
| en | in | enable; low turns the bias off, but is no power-down after calibration: the gain switches stay closed, the stage-1 outputs float, and the output stage can still draw supply current and drive the outputs |
| g_sel0..g_sel3 | in | one-hot tap select: 0, 6, 12, 18 dB |
| cal | in | high during calibration and tracking |
| trim0..trim5 | in | trim DAC code, trim5 the MSB |
| trim_half | in | half-step cell, the LSB of the seven-bit code {trim, trim_half}; tied high in decks without the logic |
| cmp_clk | in | comparator clock, evaluates when high |
| cmp | out | comparator decision, 1 when voutp > voutn |

vga_cal waits for a synchronised en, lets the amplifier settle for 12 clocks, searches six bits
at six clocks a bit with trim_half low, raises trim_half at done, stops cmp_clk and then lets
g_sel follow gain. While a synchronised track is high after done (and en too), it returns to
18 dB and calibration mode, waits 12 clocks and then reads the comparator every 16 clocks. An
up/down counter of the decisions steps the seven-bit code by one when it reaches +-32
(TRACK_COUNT), and a decision counts only if en and track are still high two clocks after it is
read. The datasheet gives the timing and the receiver's side of the contract.

## Results

Run: `.ci/run` on a fresh clone with an empty HOME and the shared folder beside it, 2026-12-26,
in 1450 s. signoff/vga.toml ends SIGNOFF PASS, with 62 of 62 spec items met and 4 of 4 faults
caught, and the four cell configurations end SIGNOFF PASS. In signoff/vga.toml all four cells
(vga_core, vga_fb, vcm_ref and sa_comp) run from their layouts, extracted by Magic with
capacitance only, with every group of identical parallel fingers merged into one card (`make
simulated`, doc/notes/simulation_time.md). Worst value over
the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V,
85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), unless the row names fewer. In
the source column, "extracted" means the figure comes from the netlist of the four extracted
cells. signoff prints "met on the schematic" for the rows of the cal, startup and
startup_recovery benches, because those benches pass the logic's outputs through the kit's
sky130_fd_sc_hd buffers, which it counts as cells without a layout. The VGA's own cells are
extracted in those runs too.

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| residual_offset_yield | share of 20 mismatch samples within +-2 mV, 1.62 V, -40 C (tt, ss_cold, ff_hot) | >= 0.95 | 1.0 (all three) | met | extracted, kit buffers from schematic |
| residual_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 1.0 (all three) | met | extracted, kit buffers from schematic |
| cal_typical | residual input offset after calibration, tt | -2 to 2 mV | -0.230 mV | met | extracted, kit buffers from schematic |
| cal_corners | same, every corner | -2 to 2 mV | -0.267 mV (ff_hot) | met | extracted, kit buffers from schematic |
| cal_clocks | clocks from reset release to done | <= 64 | 52 | met | extracted, kit buffers from schematic |
| power | supply power after calibration, 18 dB, tt | <= 3 mW | 2.51 mW | met | extracted, kit buffers from schematic |
| gain_0db | gain error at 100 kHz | +-0.3 dB | -0.013 dB (ff_hot) | met | extracted |
| gain_6db | gain error at 100 kHz | +-0.3 dB | 0.015 dB (ss_cold) | met | extracted |
| gain_12db | gain error at 100 kHz | +-0.3 dB | 0.034 dB (ss_cold) | met | extracted |
| gain_18db | gain error at 100 kHz | +-0.3 dB | 0.051 dB (ss_cold) | met | extracted |
| bandwidth_18db | -3 dB bandwidth at 18 dB | >= 4 MHz | 4.48 MHz (ss_hot) | met | extracted |
| sfdr_18db | SFDR, 1.0 Vppd at 332 kHz, N = 1024 | >= 60 dBc | 84.6 dBc (ss_cold) | met | extracted |
| noise_18db | input noise at 1 MHz, 18 dB, .noise (stretch) | <= 14 nV/rtHz | 12.9 (ss_hot) | met | extracted |
| phase_margin_dm | differential loop at 0 dB, 0 Ohm source, broken at the core's ports | >= 55 deg | 75.5 deg (ff_hot) | met | extracted |
| phase_margin_cm | CMFB loop, broken inside the core, worst of the four gains at 0 Ohm and 2.5 kOhm | >= 55 deg | 63.9 deg (ff_hot) | met | schematic cells of the core, extracted vga_fb and vcm_ref |
| cm_settling | output CM within 5 mV, from enable with both outputs discharged to 0 V | <= 1 us | 0.614 us (ss_hot) | met | extracted, kit buffers from schematic |
| model_sfdr_agreement | model SFDR less transistor SFDR, same tone and record | +-3 dB | -2.56 dB (ff_hot) | met | model against extracted |
| logic_bench | failures of the logic bench | 0 | 0 | met | RTL, Icarus |
| logic_reset | unknown outputs after reset | 0 | 0 | met | RTL, Icarus |
| flow_setup_slack | routed logic, slow and fast, 5% derate | >= 0 ns | 77.335 ns (slow) | met | routed vga_cal, OpenROAD |
| flow_hold_slack | same, hold | >= 0 ns | 0.155 ns (fast) | met | routed vga_cal, OpenROAD |
| flow_violations | routing DRC and antenna | 0 | 0 | met | routed vga_cal, OpenROAD |

Project rows, same run (signoff/vga.toml unless named):

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| phase_margin_dm_2k5 | differential loop, 2.5 kOhm source a side, worst of the four gains | >= 55 deg | 65.7 deg (ff_hot, 0 dB) | met | extracted |
| phase_margin_dm_open | differential loop, 1 MOhm source a side (mixer off), worst of the four gains | >= 55 deg | 55.9 deg (ff_hot, 0 dB) | met | extracted |
| phase_margin_cm_open | CMFB loop, 1 MOhm source a side, worst of the four gains | >= 55 deg | 61.7 deg (ff_hot, 0 dB) | met | schematic cells of the core, extracted vga_fb and vcm_ref |
| gain_margin_dm | differential loop, worst of the four gains and three sources | >= 10 dB | 10.6 dB (ss_cold, 0 dB, open) | met | extracted |
| sfdr_18db_cm_low | SFDR at 18 dB, mixer CM at VDD/2 - 50 mV | >= 60 dBc | 85.7 dBc (ss_hot) | met | extracted |
| sfdr_18db_cm_high | SFDR at 18 dB, mixer CM at VDD/2 + 50 mV | >= 60 dBc | 76.5 dBc (ss_cold) | met | extracted |
| startup_recovery | 0 dB VGA from 0 V outputs recovers | >= 1 | 1 (all corners) | met | extracted, kit buffers from schematic |
| trim_dnl_low, trim_dnl_high | DAC step against the mean step, every code | +-0.5 LSB | -0.052 LSB (ss_cold) | met | extracted |
| trim_fine_dnl_low, trim_fine_dnl_high | fine step of the seven-bit code {trim, trim_half} against the mean fine step, every code | +-0.5 LSB | -0.099 LSB (ss_cold) | met | extracted |
| trim_span_low, trim_span_high | code 0 and code 63 against the DAC's zero, at the pins | beyond +-12 mV | -14.44, +14.45 mV (ss_cold) | met | extracted |
| trim_step_typical | mean step at the pins, tt | 0.45 to 0.55 mV | 0.539 mV | met | extracted |
| trim_span_*_typical | span at tt | beyond +-15 mV | -16.96, +16.97 mV | met | extracted |
| tail_headroom | V_DS of the main tail | >= 0.2 V | 0.245 V (ss_cold) | met | extracted |
| tail_headroom_cm_low | same, mixer CM at VDD/2 - 50 mV | >= 0.2 V | 0.202 V (ss_cold) | met | extracted |
| tail_headroom_cm_high | same, mixer CM at VDD/2 + 50 mV | >= 0.2 V | 0.245 V (ss_cold, calibration mode) | met | extracted |
| cmfb_tail_headroom | V_DS of the CMFB tail | >= 0.2 V | 0.218 V (ss_cold) | met | extracted |
| cmfb_pair_headroom | V_DS of the CMFB input devices | >= 0.2 V | 0.573 V (ss_cold) | met | extracted |
| output_cm_error | output CM less VDD/2 | +-10 mV | +2.51 mV (ss_hot) | met | extracted |
| output_cm_error_cm_low, _cm_high | same, mixer CM at VDD/2 -+ 50 mV | +-10 mV | -6.95 mV (ss_cold, low edge), +6.86 mV (ss_hot, high edge) | met | extracted |
| output_cm_error_mismatch | same, 20 mismatch samples, tt (stretch, printed only) | +-10 mV | +10.72 mV (sample 9), 1 of 20 outside | missed, listed | extracted |
| bandwidth_18db_cm_low, _cm_high | -3 dB bandwidth at 18 dB, mixer CM at VDD/2 -+ 50 mV | >= 4 MHz | 4.44 MHz (ss_hot, low edge), 4.51 MHz (ss_hot, high edge) | met | extracted |
| noise_18db_cm_low, _cm_high | input noise at 1 MHz, 18 dB, mixer CM at VDD/2 -+ 50 mV (stretch) | <= 14 nV/rtHz | 12.87, 12.88 (ss_hot) | met | extracted |
| cal_cm_low, cal_cm_high | residual input offset after calibration, mixer CM at VDD/2 -+ 50 mV | -2 to 2 mV | -0.268 mV (ff_hot, low edge), -0.266 mV (ff_hot, high edge) | met | extracted, kit buffers from schematic |
| residual_offset_yield_cm_low | share of 20 mismatch samples within +-2 mV, 1.62 V, -40 C, mixer CM at VDD/2 - 50 mV (ss_cold) | >= 0.95 | 1.0 (-0.76 to +0.85 mV) | met | extracted, kit buffers from schematic |
| track_recovery_clocks | clocks from track rising to the last fine step towards the null, 1.0 mV step at the pins, count of 2 | <= 176 | 162 (tt, ss_cold) | met | extracted, kit buffers from schematic |
| track_residual_18db | residual input offset at 18 dB after track falls, that step tracked | -0.5 to 0.5 mV | -0.198 mV (ss_cold) | met | extracted, kit buffers from schematic |
| track_residual_18db_cm_low, _cm_high | same, mixer CM at VDD/2 -+ 50 mV | -0.5 to 0.5 mV | -0.186 mV (ss_cold, low edge), -0.205 mV (ss_cold, high edge) | met | extracted, kit buffers from schematic |
| track_residual_18db_mismatch | same, 6 mismatch samples at ss_cold | -0.5 to 0.5 mV | -0.223 mV | met | extracted, kit buffers from schematic |
| track_recovery_clocks_mismatch | recovery, 6 mismatch samples at ss_cold (stretch, printed only) | <= 176 | 194, 3 of 6 outside | missed, listed | extracted, kit buffers from schematic |
| kick_residue | comparator kick left on the outputs at the next decision, 1.6 us later, at the pins | -10 to 10 uV | 0 uV (every corner) | met | extracted, kit buffer from schematic |
| gain_mismatch_0db .. _18db | gain error in 20 mismatch samples, tt | +-0.3 dB | 0.097 dB (18 dB, sample 19) | met | extracted |
| model_offset_yield | model: share of 1000 samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 (all corners) | met | model |
| model_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 0.965 (ss_cold) | met | model |
| model_trim_dnl_low, _high | DAC step against the mean step, as the model reads it | +-0.5 LSB | -0.052 LSB (ss_cold) | met | model, levels from the extracted cells |
| open_loop_gain (vga_core.toml) | open-loop DC gain with the 0 dB load | >= 60 dB | 62.5 dB (ff_hot) | met | extracted core alone |
| fb_ratio_error_18db (vga_fb.toml) | feedback path at the 18 dB tap over the input path, switches included, less 8 | +-0.5 % | +0.090 % (ff_hot) | met | extracted vga_fb alone, with wire resistance |
| comparator_decide_ns (sa_comp.toml) | cmp_clk rising to a valid cmp, 1 mV at the output CM | <= 20 ns | 5.27 ns (ss_cold) | met | extracted sa_comp alone |
| vcm_error_mv (vcm_ref.toml) | vcm less VDD/2 | +-5 mV | +2.71 mV (ff_hot) | met | extracted vcm_ref alone |

The stb bench steps all four gains at 0 Ohm, 2.5 kOhm and 1 MOhm a side, for the differential
loop and for the CM loop of its copy from the core's schematic cells (without the core's
layout parasitics), and prints the differential loop's gain margin in each case. Phase margins
in degrees, worst of the four gains unless named:

| corner | DM, 0 Ohm | DM, 2.5 kOhm | DM, open | 18 dB, open | CM, 0 Ohm and 2.5 kOhm | CM, open | gain margin (dB) | CM step overshoot, 0 Ohm / open | CM step settling to 1%, 0 Ohm / open |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87.4 | 79.6 | 71.0 | 71.0 | 69.4 | 67.9 | 15.7 | 7.6 / 10.4 % | 119 / 160 ns |
| ss_cold | 94.6 | 87.2 | 79.8 | 88.4 | 74.8 | 73.6 | 10.6 | 5.2 / 6.7 % | 129 / 128 ns |
| ss_hot | 93.8 | 86.8 | 76.1 | 76.1 | 73.6 | 72.6 | 14.8 | 5.2 / 7.1 % | 152 / 151 ns |
| ff_hot | 75.5 | 65.7 | 55.9 | 56.9 | 63.9 | 61.7 | 18.1 | 10.4 / 15.1 % | 164 / 167 ns |

Every operating point of these runs converged through ngspice's gmin stepping; none needed the
transient fallback that an earlier ff_hot run used.

The trim bench (benches/trim.sp) steps the seven-bit code through all 128 values at 18 dB and
refers each step to the pins. Its six-bit figures come from the 64 codes with trim_half set. The headroom bench reads node voltages only, at 18 dB and in calibration
mode. It places vga_core, vga_fb and vcm_ref itself: with the core inside the vga cell the
extracted run could not resolve v(x18.xcore.xota.tail), while v(xcore18.xota.tail) resolves on
the schematic and on the extracted core alike. ol_gain drives
the core alone with one feedback unit and 2 pF a side.

The differential loop is broken at the core's input ports and the CM step is applied at its
outputs, so phase_margin_dm, the two source-resistance rows and the CM step response run on the
extracted cells. The CM loop is broken at the OTA outputs inside the core, which a flat
extracted netlist does not expose, so phase_margin_cm always comes from a copy of the core built
from its schematic cells in the same deck.

Mismatch runs draw every device of the circuit, the comparator included: the kit's mismatch
switch covers every device, so each of the 20 samples has its own comparator offset.

The calibration at tt ends with code 31 in 52 clocks, with -0.230 mV left at the input (nominal
devices, no mismatch). With the mixer's common mode 50 mV low or high the residual moves by less
than 3 uV at every corner.

The noise figure is .noise of the continuous-time amplifier; ngspice has no periodic noise
analysis, and the comparator and logic are idle after calibration.

Five planted faults are caught, each a patch that signoff applies to a copy:

| patch | slip | caught by |
|---|---|---|
| tests/faults/comparator_inputs_swapped.patch | the comparator's input gates swapped, in sa_comp's layout labels and schematic alike (LVS passes) | cal_typical: +30.7 mV (signoff/vga.toml) |
| tests/faults/trim_msb_short.patch | one unit pair of the DAC plan typed as bit 4 instead of bit 5, schematic to match (MSB 30 units, bit 4 18) | model_trim_dnl_low: -3.99 to -4.01 LSB at the four corners (signoff/vga.toml) |
| tests/faults/cmp_read_early.patch | vga_cal reads cmp on the edge that raises cmp_clk | logic_bench: 742 failures (signoff/vga.toml) |
| tests/faults/track_step_inverted.patch | the tracked code steps up at +T and down at -T | logic_bench: 2575 failures (signoff/vga.toml) |
| tests/faults/pair_gates_crossed.patch | the gates of one A and one B part of the input pair crossed in the layout script | lvs (signoff/vga_core.toml) |

The logic bench's make targets fail only when a bench prints no figure, so that a fault shows as
a figure that signoff judges.

## Offset tracking

Tracking reuses the power-up configuration and the same comparator and DAC. Its timing and the
receiver's contract are in the datasheet. The code that the search leaves becomes the upper six
bits of a seven-bit code whose LSB is the half-step cell. The cell has its own pin (trim_half)
and is steered as trim0 steers its unit, so the seven-bit code is monotonic. The trim
bench sweeps all 128 codes and holds every fine step to the mean fine step
(trim_fine_dnl_low and _high).

The logic bench instantiates vga_cal twice, with a tracking count of 4 for the cases and of 32
for the convergence case, around a model of the amplifier and comparator. A reference model of
the synchronisers, counter and code is compared on every clock. The tracking cases are:

| case | checks |
|---|---|
| saturation | the code stops at 0 and at 127 and never wraps, and the counter still clears |
| en low for 5 ms with track high | no cmp_clk, code and counter unchanged, cal low and g_sel on the gain pins |
| en falling around a decision | en falling at the pin before a decision is read drops that decision, and en falling after the read keeps it |
| track before done | the search runs unchanged, and the first cmp_clk comes 13 clocks after done |
| track dropped mid-count | cmp_clk stops, cal falls and g_sel follows the pins one clock after the synchronised fall, and the count resumes from the held value |
| gain pins moving while tracking | g_sel stays at 18 dB and cal high |
| track low for 2 ms after done | no cmp_clk and no code change with cmp and the gain pins toggling |
| offset step | the code walks to the null and toggles between two neighbours every T decisions, decisions 16 clocks apart |
| every case | the code never changes while cmp_clk is high, trim_half is low in the search and high at done |

`make -C rtl cosim` builds two d_cosim libraries, build/vga_cal_cosim.so with the product's
count of 32 and build/vga_cal_cosim_t2.so with a count of 2, passed to Verilator as
-GTRACK_COUNT. Only the track bench loads the second one, so that a 1.0 mV step is tracked
within 28.6 us of transient. The bench places vga_core and vga_fb as cells, with Vdrift in series
with one OTA input. After the search, track rises with the source stepped by 0.89 mV and the
mixer off (1 MOhm a side). Track falls 21 us later, the mixer turns on (50 Ohm a side), and
the residual is read at 18 dB and then at 0 dB. The bench takes the mixer's common mode as cm_shift,
and the residual rows run at both edges of the input CM range too. The bench lists every decision and the code
after it in its log.

The kickback bench clocks the comparator on the VGA's outputs at 18 dB in the calibration
configuration and in normal mode, and estimates the comparator's input noise from .noise of a
copy of its input pair at the start of evaluation (doc/notes/comparator_kickback.md). Its row,
kick_residue, holds the kick left on the outputs at the next decision within +-10 uV at the
pins, a twentieth of the smallest fine step. Its other figures are printed for the tracking
budget in the datasheet.

## Model

nosvel/model.py is a numpy model of the VGA. The model bench (`model` in signoff/vga.toml,
python3 -m nosvel.model_bench) simulates its blocks at the run's corner through signoff's header
and cells, writes the parameters to model_parameters.json in the run folder, runs the model and
runs the transistor SFDR deck (benches/sfdr.sp) at the same tone, record and corner. Every figure
it prints comes from the model, except sfdr_transistor_dbc.

| term | block runs (benches/model/ unless named) | equation |
|---|---|---|
| gain error | feedback.sp (input and tap paths of vga_fb with their switches, at each gain), open_loop.sp (A(f) of the extracted core with the 18 dB load) | ratio x T/(1+T) at 100 kHz, T = A(f) / (1 + ratio) |
| offset before trim | offset.sp at mid-scale trim, nominal and 12 mismatch seeds (101 to 112) | Gaussian population with the seeds' sigma at the OTA input, and the calibration-to-normal mode shift with its own sigma |
| trim steps | benches/trim.sp, the 64 codes with trim_half set, from its sweep of all 128 codes | OTA-input levels in normal mode, shifted to calibration mode by offset.sp |
| comparator | comparator_offset.sp (0.25 mV ramp, 32 mismatch seeds 201 to 232), comparator_noise.sp (.noise at the start of evaluation) | threshold and noise per decision; the noise bandwidth is taken as 1/(2 t_decide), an estimate |
| search | - | vga_cal's sequence: MSB first, cmp = 1 clears the trial bit, half-step cell after done |
| noise | benches/noise.sp | the 1 MHz density at 18 dB, white up to fs/2, seeded (seed 4096) where a spectrum needs it |
| third-order distortion | dc_transfer.sp (closed-loop DC transfer at 18 dB), output_impedance.sp (closed-loop Z_out), stage1.sp (input-pair transfer, schematic OTA cells), open_loop.sp | passive part + OTA part x Z_out(3f)/Z_out(0) + pair cubic on vout/A(f), as phasors (doc/notes/model_hd3.md) |

The SFDR compared with the transistors comes from a noiseless 1024-point record at 332.03125 kHz
and 1.0 Vppd, since ngspice's devices are silent in transient. The 4096-point spectrum (M = 67,
327.15 kHz) carries the noise. The yield draws 1000 samples with seed 20261225 and reports the
worst residual over the four gains. It leaves out the DAC's own mismatch and comparator
metastability.

Model bench, same run as the results table (extracted cells, the model's figures). Each corner
also runs at 1.62 V and -40 C for the yield; ss_cold is there already, and ss_hot at 1.62 V and
-40 C is ss_cold's run again:

| figure | tt | ss_cold | ss_hot | ff_hot | tt, 1.62 V, -40 C | ff_hot, 1.62 V, -40 C |
|---|---|---|---|---|---|---|
| SFDR, model (dBc) | 94.60 | 84.94 | 84.23 | 93.70 | 92.00 | 93.56 |
| SFDR, transistors (dBc) | 95.53 | 84.59 | 84.79 | 96.26 | 92.30 | 94.22 |
| model less transistors (dB) | -0.94 | +0.35 | -0.56 | -2.56 | -0.30 | -0.65 |
| SFDR of the 4096-point spectrum with noise (dBc) | 86.47 | 87.31 | 84.28 | 85.98 | 87.80 | 88.37 |
| SNR of the 4096-point spectrum (dB) | 62.20 | 63.04 | 60.70 | 61.71 | 63.53 | 64.10 |
| yield within +-2 mV | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| yield within +-1 mV | 0.974 | 0.965 | 0.960 | 0.941 | 0.981 | 0.981 |
| worst residual (mV) | 1.60 | 1.54 | 1.58 | 1.84 | 1.34 | 1.33 |
| offset sigma before trim, OTA input (mV) | 0.698 | 0.681 | 0.701 | 0.698 | 0.689 | 0.686 |
| trim step at the pins (mV) | 0.539 | 0.459 | 0.616 | 0.616 | 0.456 | 0.453 |
| gain error at 18 dB (dB) | 0.051 | 0.052 | 0.051 | 0.045 | 0.052 | 0.051 |

The transistor cal runs give 20 of 20 within +-1 mV at tt, ss_cold and ff_hot, so the model's
+-1 mV yield is the more cautious figure. The model takes the comparator's offset spread from 32
seeds (1.45 to 1.85 mV over the columns). Eight seeds gave 0.19 mV in one run on the merged
netlists, and the model's residuals then missed the transistors' spread
(doc/notes/simulation_time.md). The offset block's twelve seeds give 0.68 to 0.70 mV, where the
runs finger by finger gave 0.53 to 0.55 mV; with 80 seeds on each netlist that block's output
offset had a sigma of 5.64 mV finger by finger and 5.44 mV merged, so the twelve seeds' spread
is sampling spread. The model bench runs its block decks four at a time,
one ngspice thread each.

## Calibration logic through the flow

flow/run_flow.sh runs the stock OpenROAD flow on rtl/vga_cal.sv for sky130hd (flow/config.mk,
flow/constraint.sdc) in build/flow, up to the finished GDS, and stops before the flow's `make
lvs`, which fails as installed. flow/figures.tcl then reads the routed design and its SPEF with
the SDC again and prints the worst setup and hold slack over the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners, and the routing DRC count plus check_antennas'
count. The clock is 10 MHz with a 5% derate (early 0.95, late 1.05), and the port budgets are
20 ns from the registers' mean clock arrival.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 77.335 | 78.898 |
| hold slack (ns) | 0.581 | 0.155 |
| routing DRC and antenna violations | 0 | |

With the tracking mode the block has 357 cells after synthesis (51 flip-flops) and 389 after
the clock tree and repair, tap cells aside, on a 98.8 um square die at 38% utilisation. The run
took 225 s of wall time on two cores in CI, beside the other runs.

## Layout

![vga_core](doc/vga_core_layout.png)

Each cell has one script in layout/ (klayout.db, run by `make gds`) that writes
build/gds/CELL.gds, which is never committed. layout/devices.py holds the layer table and the
functions that draw one MOS finger row, one res_high_po segment, one MIM capacitor, taps, guard
rings and vias. Each cell script places these by explicit coordinates and wires them; there is
no router. In the core the three blocks stand side by side on one vss rail, and a channel of
met3 tracks below them joins the nets that they share.

| cell | size (um) | contents |
|---|---|---|
| vga_core | 245.5 x 155.4 | trim DAC and bias, OTA and CMFB as below |
| vga_fb | 193.0 x 72.0 | all twenty 2.5 kOhm units of both sides in one row, the sides alternating, each string's centroid on its input unit, dummies at both ends; switches of two-finger units beside the OTA-input edge with their drivers; the eight lead capacitors in one row, both sides in the same order |
| vcm_ref | 61.0 x 39.5 | eight divider segments interleaved (upper half at 1, 3, 6, 8, lower half at 2, 4, 5, 7) between two dummies; the 1.8 pF MIM filter beside them; switches, inverter and pull-down in a column |
| sa_comp | 30.4 x 26.0 | input pair in two crossed rows with end dummies; tail, latch, precharge and first isolation inverters mirrored about the cell's axis, the pair's drains routed to the latch in equal met2 and met3 lengths; SR latch and output buffer beside them |

| block of vga_core | size (um) | contents |
|---|---|---|
| trim DAC and bias | 74.5 x 112.5 | 159 unit fingers (W=1, L=5) in one array of 16 rows, every bit and the bias diode centred on the array, a ring of dummies; steering switches and code inverters in slices; bias mirror row with dummies |
| OTA | 124.0 x 139.0 | input pair in two crossed rows (BAAB over ABBA, parts of 8 fingers) with end dummies, in an isolated p-well (deep n-well, nwell ring on vdd) whose p-tap ring carries the tail; cascodes in units of four (ABBABAAB); loads, stage 2 and sinks interdigitated with dummies; nulling resistors with dummy segments; eight Miller MIM units in two rows (p n n p over n p p n) |
| CMFB | 41.0 x 36.0 | sense resistors as 8 equal segments each, interleaved, with dummy segments; sense MIM capacitors side by side; error pair, tail and diode loads with dummies |

| vga_fb | vcm_ref | sa_comp |
|---|---|---|
| ![vga_fb](doc/vga_fb_layout.png) | ![vcm_ref](doc/vcm_ref_layout.png) | ![sa_comp](doc/sa_comp_layout.png) |

Each cell has a configuration of its own (signoff/vga_core.toml, vga_fb.toml, vcm_ref.toml,
sa_comp.toml) with zero errors in Magic's full rules and in the kit's KLayout deck (antenna rules
not run), a netgen match and one row on that cell alone at tt, ss_cold, ss_hot and ff_hot. Dummy
transistors are drawn with drain, gate and source on one net, so LVS drops them; dummy resistor
segments are shorted to vss. Every cell is extracted with capacitance only, except vga_fb in its
own configuration: there the wire resistance is extracted too, because it adds straight to the
input unit and the string, and a capacitance-only netlist reads the 18 dB ratio as exactly 8
(doc/notes/vga_fb_wire_resistance.md). In signoff/vga.toml all four cells are extracted with
capacitance only. The schematics carry no estimated wire loads any more, and their junction areas
are the drawn ones. `make doc/CELL_layout.png` redraws a picture with layout/plot_layout.py.

## Crossings

`make crossings` runs cal, sfdr, stb, startup, startup_recovery, headroom, trim and track through
`signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0`, and headroom and cal again
at both edges of the input CM range, four runs at a time. The corners are sf with high R and C
and fs with low R and C, both at 1.62 V and -40 C (sf_cold, fs_cold), ff with high R and C at
1.62 V and 85 C (ff_low_hot), and ff with low R and C at 1.98 V and -40 C (ff_cold), where the
loop is fastest. signoff records these corners and judges none of them; the limits in the
last column are the specification's and the project's. crossings.toml simulates
Magic's extraction finger by finger, so these runs also stand beside the merged netlists of
signoff/vga.toml. The figures below come from the target's own command on the design of the
results table (2026-12-25, all four cells extracted, 17 minutes of wall time), except the trim
and track rows, which came from the same command for those two benches alone after the trim_half
pin was added (2026-12-25). That pin leaves every other bench's circuit as it was. One miss is
listed in signoff/pending.

| figure | sf_cold | fs_cold | ff_low_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| cal residual, worst gain, input-referred (mV) | -0.181 | -0.192 | -0.258 | -0.200 | +-2 | extracted |
| same, mixer at VDD/2 - 50 mV / + 50 mV (mV) | -0.182 / -0.180 | -0.194 / -0.191 | -0.259 / -0.256 | -0.201 / -0.200 | +-2 | extracted |
| cal clocks | 52 | 52 | 52 | 52 | <= 64 | extracted |
| SFDR at 18 dB (dBc) | 93.0 | 84.5 | 83.7 | 105.6 | >= 60 | extracted |
| phase margin, differential, worst gain, 0 Ohm (deg) | 91.3 | 78.4 | 92.2 | 81.1 | >= 55 | extracted |
| same, 2.5 kOhm a side (deg) | 83.6 | 69.3 | 85.1 | 72.3 | >= 55 | extracted |
| same, open input (deg) | 76.4 | 61.1 | 76.0 | 64.6 | >= 55 | extracted |
| gain margin, worst gain and source (dB) | 11.8 | 15.3 | 16.0 | 16.1 | >= 10 | extracted |
| phase margin, CM, 0 Ohm and 2.5 kOhm / open (deg) | 76.3 / 75.4 | 62.2 / 60.2 | 72.5 / 71.3 | 64.4 / 62.6 | >= 55 | schematic cells of the core |
| CM step overshoot, 0 Ohm / open (%) | 4.8 / 5.9 | 11.9 / 17.2 | 5.8 / 7.7 | 10.7 / 14.5 | | extracted |
| CM settling from enable, outputs at 0 V (us) | 0.593 | 0.627 | 0.593 | 0.570 | <= 1 | extracted |
| 0 dB recovery from 0 V outputs | 1 | 1 | 1 | 1 | >= 1 | extracted |
| main tail V_DS, mixer at VDD/2 (V) | 0.304 | 0.232 | 0.381 | 0.471 | >= 0.2 | extracted |
| same, mixer at VDD/2 - 50 mV / + 50 mV (V) | 0.260 / 0.307 | 0.191 / 0.232 | 0.336 / 0.384 | 0.428 / 0.471 | >= 0.2 | extracted |
| CMFB tail V_DS (V) | 0.269 | 0.211 | 0.339 | 0.419 | >= 0.2 | extracted |
| CMFB pair V_DS (V) | 0.471 | 0.794 | 0.791 | 0.889 | >= 0.2 | extracted |
| output CM less VDD/2, mixer at VDD/2 (mV) | +2.91 | -3.47 | +4.36 | -1.26 | +-10 | extracted |
| same, mixer at VDD/2 - 50 mV / + 50 mV (mV) | +2.91 / +5.76 | -9.39 / -3.47 | +4.36 / +8.04 | -3.36 / -1.26 | +-10 | extracted |
| fine step at the pins, 18 dB (mV) | 0.225 | 0.231 | 0.306 | 0.231 | | extracted |
| fine DNL, most negative (LSB) | -0.100 | -0.071 | -0.059 | -0.035 | >= -0.5 | extracted |
| tracking recovery, count of 2 (clocks) | 162 | 162 | 130 | 162 | <= 176 | extracted |
| residual after track falls, 18 dB / 0 dB (mV) | -0.213 / -0.382 | -0.185 / -0.331 | +0.070 / +0.124 | -0.180 / -0.324 | +-0.5 at 18 dB | extracted |

The miss: at fs_cold with the mixer at VDD/2 - 50 mV the main tail has 0.191 V, against 0.2 V.
The pair already sits in its isolated p-well with the bulk on the tail and is 1.1 times as wide,
and a wider pair would take open-input phase margin that ff_hot cannot spare (55.9 deg). It is
listed as crossings_tail_headroom (doc/notes/tail_headroom_cm_edges.md). The output CM error at
fs_cold with the mixer low, -9.39 mV, is the closest of the CM figures to its limit.

The kit's models scale each corner's threshold shift with the instance's whole W, so a
schematic line with nf fingers reads differently from the extracted fingers away from tt
(doc/notes/finger_width_corners.md). The merged netlists keep each finger's own W, so they read
as the extracted fingers do. At sf_cold most operating points of the stb deck need ngspice's
true gmin or source stepping, so that run takes about seven minutes finger by finger.

## Set-up and use

Two commands do all the work on a fresh machine of this kind, from the project's root:

    make cal      # builds the d_cosim libraries, the GDS and the simulated netlists, runs the calibration at tt: prints residual_mv and code
    make test     # pytest of the spectrum code and the model, then signoff run on every configuration in signoff/

`.ci/run` installs what these use (apt: make, patch; pip, in build/venv: pytest and numpy) and calls `make test`. The project needs these tools on the machine: ngspice
45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Python 3 with numpy and the
klayout module ($PYTHON_EXE, or python3), Magic, Netgen and KLayout for the checks, the SKY130
kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, and
`signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS
is signed off. Today every configuration in signoff/ ends SIGNOFF PASS.

What is not met or not built yet is in signoff/pending, which `make test` prints. signoff/vga.toml
runs beside the four cell configurations, which run one after another; each configuration's log
is printed whole once all have ended. A whole `.ci/run` took 1450 s on 8 cores with the four
corners (2026-12-26, the results table's run): signoff/vga.toml's spec items 1266 s, most of it
the 92 calibration runs and the 18 tracking runs side by side with the model bench, and its four
faults 143 s. The merged netlists made each simulation about five times faster than in the
3231 s run before them (doc/notes/simulation_time.md).

Outside CI:

    make switch   # R_on of the input switch against node voltage, ss, 1.62 V, -40 C
    make blocks   # the comparator and vcm_ref block benches
    make crossings  # cal, sfdr, stb, startup, startup_recovery, headroom, trim and track at sf (high R and C) and fs (low R and C),
                    # 1.62 V, -40 C, ff (high R and C), 1.62 V, 85 C and ff (low R and C), 1.98 V, -40 C; headroom and cal
                    # at both edges of the input CM range too
    make plots    # the datasheet's curves in doc/ from build/signoff/vga/spec (installs matplotlib in build/venv)

## Records

- Switch bench (`make switch`, schematic, ss, 1.62 V, -40 C, kit spinit in the run folder,
  2026-12-25): R_on of one input switch is 61.1 Ohm at 0.81 V, 28.8 and 137.9 Ohm at the edges
  of the input CM range (0.76 and 0.86 V), and at most 196.4 Ohm from 0.6 to 1.0 V. The 18 dB
  tap switch reads 8.01 times R_on,in. Until this date the bench stepped 50 mV and read 65.0 Ohm
  at 0.81 V by interpolation (doc/notes/switch_ron.md).
- Cell configurations with ss_hot (the CI run of the results table, SIGNOFF PASS each):
  fb_ratio_error_18db +0.068 %, comparator_decide_ns 4.66 ns, vcm_error_mv +2.18 mV and
  open_loop_gain 67.9 dB at ss_hot. None of these is a new worst case. The fb_ratio bench
  prints the other taps too (0 dB +1.30 % at ff_hot, doc/notes/vga_fb_layout.md).
- Resistor unit mismatch (plain ngspice, kit spinit in the run folder, tt with mismatch,
  seeds 1 to 40, 100 single units and 50 8:1 pairs a seed, 2026-12-25): sigma 0.292 % a unit
  and 0.302 % a ratio, against 0.29 % and 0.31 % from the kit's body and head terms.
- Block benches (`make blocks`, schematic, tt, kit spinit in the run folder, 2026-12-25): the
  comparator decides in 2.04 ns, and each input moves 13.1 mV from its source behind 1 kOhm
  and 2 pF as the clock rises, a common-mode kick (2.67 mV differential). On the VGA's outputs
  the kickback bench reads the kick in place (Offset tracking, above). vcm_ref sits 2.36 mV
  above VDD/2 by design and settles in 204.6 ns with 170 fF of CMFB gates on vcm.
- vcm_ref with mismatch (`signoff sim signoff/vcm_ref.toml vcm_ref --corner tt --samples 30`,
  extracted cell, 2026-12-25): vcm less VDD/2 from -0.54 to +5.39 mV, mean +2.48 mV, sigma
  1.50 mV. One sample of 30 lies beyond the +-5 mV that vcm_error_mv holds at nominal; that row
  has no mismatch samples, and the output CM error that the CMFB adds to it is judged by
  output_cm_error (+-10 mV, nominal).
- CPU time of one extracted cal run: 133 s of user time at tt (`signoff sim signoff/vga.toml cal
  --corner tt --samples 0`, 2026-12-25) with the default sparse solver and a 1 ns step ceiling.
  With KLU and a 5 ns ceiling the mean of nine runs (tt, ss_cold, ff_hot, each nominal and
  with mismatch seeds 1 and 2) fell from 101.9 s to 38.6 s of ngspice user time, with the same
  code, clocks, residual and power to six digits (2026-12-25, the machine shared with other runs).
- Cal bench step ceiling: 20 ns in place of 5 ns gave the same code, clocks, residual and power
  to the printed digits at ss_cold, in 117 s of user time against 131 s (`signoff sim
  signoff/vga.toml cal --corner ss_cold --samples 0`, two runs side by side, 2026-12-25).
- A first CI run of this design with the drivers at L=0.6 (`.ci/run` on a fresh clone,
  2026-12-25, other simulations running beside it) missed model_sfdr_agreement at ff_hot
  (-3.40 dB) and output_cm_error_cm_high at ss_hot (10.12 mV), and took 62 minutes for
  signoff/vga.toml. The drivers went to L=0.7 (doc/notes/hot_bandwidth.md).
- Merged netlists: one cal run at tt took 105 s of wall time in plain ngspice on the netlist
  that signoff extracts, and 21 s with its identical parallel fingers merged, with the same
  residual, code and power to the printed digits (kit spinit in the run folder, 2026-12-25).
- Model bench: 158 to 203 s of wall time a run in CI while its block decks ran one after another
  (2026-12-25). With four side by side, tt and its 1.62 V, -40 C run took 76 s of wall time
  together (`signoff sim signoff/vga.toml model --corner tt`, 2026-12-25).
- CPU time on the schematic core (2026-12-24, 8 cores, one ngspice thread a run): one cal run at ss_cold,
  `signoff sim signoff/vga.toml cal --corner ss_cold --samples 0`, 29 s; one SFDR run,
  `signoff sim signoff/vga.toml sfdr --corner tt`, 10.6 s.
- CI: the whole `.ci/run` on a fresh clone with an empty HOME took 1450 s of wall time with
  the four corners, the merged netlists and the tracking mode (2026-12-26, results table above;
  1355 s before the track bench ran at the edges of the input CM range, and 1395 s before the
  row kick_residue, without which the kickback bench was skipped; 1084 s before the tracking mode, and 977 s with eight comparator seeds in the model
  bench and no ac or noise runs at the edges of the input CM range), and 3231 s with
  every finger simulated (2026-12-25, crossing runs beside it). With three corners and all four cells
  drawn it took 1534 s, with only the core drawn 1430 s, before the model and the flow 1147 to
  1343 s, and before the layout 310 s.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits, one block a file |
| layout/ | devices.py, the layer table and device primitives; vga_core.py, vga_fb.py, vcm_ref.py and sa_comp.py, one script a cell (klayout.db); plot_layout.py, the pictures in doc/; merge_fingers.py, the simulated netlists from Magic's extraction |
| rtl/ | vga_cal and its d_cosim wrapper, logic and reset benches, Makefile (both d_cosim libraries) |
| flow/ | ORFS configuration, SDC and post-CTS repair of vga_cal, run_flow.sh and figures.tcl |
| benches/ | ngspice decks: ac, stb, startup, startup_recovery, cal, track, kickback, sfdr, noise, trim, headroom, ol_gain, switch, block benches; model/, the model bench's block decks |
| nosvel/ | spectrum.py: SFDR, HD2, HD3, THD, SNR, SINAD, ENOB of a coherent record; model.py, the VGA model; model_bench.py, its bench |
| tests/ | pytest cases of the spectrum code and the model, their inputs and generators, planted faults (circuit, layout and logic) |
| signoff/ | vga.toml, one configuration a drawn cell (vga_core.toml, vga_fb.toml, vcm_ref.toml, sa_comp.toml), crossings.toml (outside CI), the specification's vga.limits.toml (unchanged copy), pending |
| doc/ | datasheet.md, design_review.rst, notes/ on each design failure met, plots.py and the curves it draws, the layout picture |
