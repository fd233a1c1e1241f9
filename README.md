# Nosvel

Nosvel is a fully differential baseband variable-gain amplifier for a low-IF receiver, on the
SKY130 1.8 V devices. It gives 0, 6, 12 or 18 dB into 2 pF per output, from 1.62 to 1.98 V and
-40 to 85 C. At power-up it trims its own offset: a StrongARM comparator reads the sign of the
output, and a 6-bit successive-approximation search in SystemVerilog sets a current DAC in the
first stage of the OTA. In simulation the logic runs inside ngspice through d_cosim and Verilator.

The core (OTA, CMFB, trim DAC and bias) is drawn by layout/vga_core.py, and every bench runs on
its extracted netlist. The feedback network, vcm_ref and the comparator are not drawn yet and
run as schematic transistors. A Python model (nosvel/model.py) takes its parameters from block
runs made at the same corner, gives 4096-point spectra and a 1000-sample calibration yield, and
is held to the transistors on SFDR. vga_cal goes through the stock OpenROAD flow. The datasheet
is doc/datasheet.md.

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
 vga_cal (logic): clk, rst_n, en, gain[1:0], cmp ──> g_sel[3:0], cal, trim[5:0], cmp_clk, done
```

Every gain switch sits at the OTA's virtual ground, so none carries the signal swing. During
calibration the input resistors are opened at the OTA inputs and a matched resistor from a
floating midpoint keeps the noise gain at 9, as at 18 dB.

| cell | file | contents |
|---|---|---|
| vga_core | ip/ota.spice, ip/cmfb.spice, ip/trim_dac.spice, ip/bias.spice, ip/vga_core.spice | two-stage Miller OTA with a cascoded first stage, CMFB amplifier with its start-up device, 6-bit trim DAC, bias |
| vga_fb | ip/vga_fb.spice | input, calibration and feedback res_high_po units, LVT switches, drivers |
| vcm_ref | ip/vcm_ref.spice | VDD/2 divider with MIM filter |
| sa_comp | ip/sa_comp.spice | StrongARM comparator and SR latch |
| vga | ip/vga.spice | top level of the four cells |
| vga_cal | rtl/vga_cal.sv | calibration sequencer; rtl/vga_cal_cosim.sv is its d_cosim wrapper |

## Ports

| port | dir | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode VDD/2, 2.5 kOhm per side |
| voutp, voutn | out | differential output, 2 pF per side, common mode VDD/2 |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 10 uA reference current |
| en | in | enable; low turns every bias off |
| g_sel0..g_sel3 | in | one-hot tap select: 0, 6, 12, 18 dB |
| cal | in | high during calibration |
| trim0..trim5 | in | trim DAC code, trim5 the MSB |
| cmp_clk | in | comparator clock, evaluates when high |
| cmp | out | comparator decision, 1 when voutp > voutn |

vga_cal waits for a synchronised en, lets the amplifier settle for 12 clocks, searches six bits
at six clocks a bit, holds the code after done, stops cmp_clk and then lets g_sel follow gain.

## Results

Run: `signoff run signoff/vga.toml` inside `.ci/run` on a fresh clone, 2026-12-25, with vga_core
from its extracted layout (Magic, capacitance only) and vga_fb, vcm_ref and sa_comp from their
schematics. signoff labels such a mixed run "met on the schematic", since three cells have no
layout. Verdict: SIGNOFF PASS (39 of 39 spec items, 3 of 3 faults). Worst value over the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), unless the
row names fewer. In the source column, "extracted core" means the figure comes from that mixed
netlist.

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| residual_offset_yield | share of 20 mismatch samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 (all corners) | met | extracted core |
| residual_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 1.0 (all corners) | met | extracted core |
| cal_typical | residual input offset after calibration, tt | -2 to 2 mV | -0.228 mV | met | extracted core |
| cal_corners | same, every corner | -2 to 2 mV | -0.261 mV (ff_hot) | met | extracted core |
| cal_clocks | clocks from reset release to done | <= 64 | 52 | met | extracted core |
| power | supply power after calibration, 18 dB, tt | <= 3 mW | 2.13 mW | met | extracted core |
| gain_0db | gain error at 100 kHz | +-0.3 dB | -0.012 dB (ff_hot) | met | extracted core |
| gain_6db | gain error at 100 kHz | +-0.3 dB | 0.016 dB (ss_cold) | met | extracted core |
| gain_12db | gain error at 100 kHz | +-0.3 dB | 0.037 dB (ss_cold) | met | extracted core |
| gain_18db | gain error at 100 kHz | +-0.3 dB | 0.056 dB (ss_cold) | met | extracted core |
| bandwidth_18db | -3 dB bandwidth at 18 dB | >= 4 MHz | 8.06 MHz (ss_cold) | met | extracted core |
| sfdr_18db | SFDR, 1.0 Vppd at 332 kHz, N = 1024 | >= 60 dBc | 85.3 dBc (ss_cold) | met | extracted core |
| noise_18db | input noise at 1 MHz, 18 dB, .noise (stretch) | <= 14 nV/rtHz | 11.6 (ff_hot) | met | extracted core |
| phase_margin_dm | differential loop at 0 dB, broken at the core's ports | >= 55 deg | 59.8 deg (ff_hot) | met | extracted core |
| phase_margin_cm | CMFB loop, broken inside the core | >= 55 deg | 68.0 deg (ff_hot) | met | schematic cells of the core |
| cm_settling | output CM within 5 mV, from enable | <= 1 us | 0.56 us (ss_cold) | met | extracted core |
| model_sfdr_agreement | model SFDR less transistor SFDR, same tone and record | +-3 dB | -2.80 dB (ff_hot) | met | model against extracted core |
| logic_bench | failures of the logic bench | 0 | 0 | met | RTL, Icarus |
| logic_reset | unknown outputs after reset | 0 | 0 | met | RTL, Icarus |
| flow_setup_slack | routed logic, slow and fast, 5% derate | >= 0 ns | 77.571 ns (slow) | met | routed vga_cal, OpenROAD |
| flow_hold_slack | same, hold | >= 0 ns | 0.155 ns (fast) | met | routed vga_cal, OpenROAD |
| flow_violations | routing DRC and antenna | 0 | 0 | met | routed vga_cal, OpenROAD |

Project rows (signoff/vga.toml and signoff/vga_core.toml):

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| startup_recovery | 0 dB VGA from 0 V outputs recovers | >= 1 | 1 (all corners) | met | extracted core |
| trim_dnl_low, trim_dnl_high | DAC step against the mean step, every code | +-0.5 LSB | -0.046 LSB (ss_cold) | met | extracted core |
| trim_span_low, trim_span_high | code 0 and code 63 against the DAC's zero, at the pins | beyond +-12 mV | -14.43, +14.43 mV (ss_cold) | met | extracted core |
| trim_step_typical | mean step at the pins, tt | 0.45 to 0.55 mV | 0.530 mV | met | extracted core |
| trim_span_*_typical | span at tt | beyond +-15 mV | -16.71, +16.71 mV | met | extracted core |
| tail_headroom | V_DS of the main tail | >= 0.2 V | 0.211 V (ss_cold) | met | extracted core |
| cmfb_tail_headroom | V_DS of the CMFB tail | >= 0.2 V | 0.221 V (ss_cold) | met | extracted core |
| cmfb_pair_headroom | V_DS of the CMFB input devices | >= 0.2 V | 0.590 V (ss_cold) | met | extracted core |
| output_cm_error | output CM less VDD/2 | +-10 mV | -2.74 mV (ss_cold) | met | extracted core |
| gain_mismatch_0db .. _18db | gain error in 20 mismatch samples, tt | +-0.3 dB | 0.085 dB (18 dB, sample 1) | met | extracted core |
| model_offset_yield | model: share of 1000 samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 (all corners) | met | model |
| model_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 0.962 (ss_cold) | met | model |
| model_trim_dnl_low, _high | DAC step against the mean step, as the model reads it | +-0.5 LSB | -0.046 LSB (ss_cold) | met | model, levels from the extracted core |
| open_loop_gain (vga_core.toml) | open-loop DC gain with the 0 dB load | >= 60 dB | 63.2 dB (ff_hot) | met | extracted core alone |

The four headroom rows come from `signoff sim signoff/vga.toml headroom` at each corner on the
extracted core, after the bench was changed to place the core's cells one by one (see below);
the rest come from the whole run.

The trim bench (benches/trim.sp) steps the code through all 64 values at 18 dB and refers
each step to the pins. The headroom bench reads node voltages only, at 18 dB and in calibration
mode. It places vga_core, vga_fb and vcm_ref itself: with the core inside the vga cell the
extracted run could not resolve v(x18.xcore.xota.tail), while v(xcore18.xota.tail) resolves on
the schematic and on the extracted core alike. ol_gain drives
the core alone with one feedback unit and 2 pF a side.

The differential loop is broken at the core's input ports and the CM step is applied at its
outputs, so phase_margin_dm and the CM step response run on the extracted core. On it the step
overshoots by 3.5 to 7.1 % and settles in 143 to 181 ns. The CM loop is broken at the OTA outputs
inside the core, which a flat extracted netlist does not expose, so phase_margin_cm always comes
from a copy of the core built from its schematic cells in the same deck.

Mismatch runs draw every device of the circuit, the comparator included: the kit's mismatch
switch covers every device, so each of the 20 samples has its own comparator offset.

The calibration at tt ends with code 31 in 52 clocks, with -0.228 mV left at the input (nominal
devices, no mismatch).

The noise figure is .noise of the continuous-time amplifier; ngspice has no periodic noise
analysis, and the comparator and logic are idle after calibration.

Four planted faults are caught, each a patch that signoff applies to a copy:

| patch | slip | caught by |
|---|---|---|
| tests/faults/comparator_inputs_swapped.patch | the comparator's input gates swapped | cal_typical (signoff/vga.toml) |
| tests/faults/trim_msb_short.patch | one unit pair of the DAC plan typed as bit 4 instead of bit 5, schematic to match (MSB 30 units, bit 4 18) | model_trim_dnl_low: -3.98 to -4.01 LSB (signoff/vga.toml) |
| tests/faults/cmp_read_early.patch | vga_cal reads cmp on the edge that raises cmp_clk | logic_bench: 420 failures (signoff/vga.toml) |
| tests/faults/pair_gates_crossed.patch | the gates of one A and one B part of the input pair crossed in the layout script | lvs (signoff/vga_core.toml) |

The logic bench's make targets fail only when a bench prints no figure, so that a fault shows as
a figure that signoff judges.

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
| trim steps | benches/trim.sp, all 64 codes | OTA-input levels in normal mode, shifted to calibration mode by offset.sp |
| comparator | comparator_offset.sp (0.25 mV ramp, 8 mismatch seeds 201 to 208), comparator_noise.sp (.noise at the start of evaluation) | threshold and noise per decision; the noise bandwidth is taken as 1/(2 t_decide), an estimate |
| search | - | vga_cal's sequence: MSB first, cmp = 1 clears the trial bit, half-step cell after done |
| noise | benches/noise.sp | the 1 MHz density at 18 dB, white up to fs/2, seeded (seed 4096) where a spectrum needs it |
| third-order distortion | dc_transfer.sp (closed-loop DC transfer at 18 dB), output_impedance.sp (closed-loop Z_out), stage1.sp (input-pair transfer, schematic OTA cells), open_loop.sp | passive part + OTA part x Z_out(3f)/Z_out(0) + pair cubic on vout/A(f), as phasors (doc/notes/model_hd3.md) |

The SFDR compared with the transistors comes from a noiseless 1024-point record at 332.03125 kHz
and 1.0 Vppd, since ngspice's devices are silent in transient. The 4096-point spectrum (M = 67,
327.15 kHz) carries the noise. The yield draws 1000 samples with seed 20261225 and reports the
worst residual over the four gains. It leaves out the DAC's own mismatch and comparator
metastability.

Model bench, same run as the results table (extracted core, the model's figures):

| figure | tt | ss_cold | ff_hot | tt, 1.62 V, -40 C | ff_hot, 1.62 V, -40 C |
|---|---|---|---|---|---|
| SFDR, model (dBc) | 95.17 | 85.51 | 94.46 | 92.46 | 93.55 |
| SFDR, transistors (dBc) | 96.39 | 85.27 | 97.26 | 93.06 | 94.38 |
| model less transistors (dB) | -1.22 | +0.24 | -2.80 | -0.60 | -0.83 |
| SFDR of the 4096-point spectrum with noise (dBc) | 86.34 | 87.20 | 85.83 | 87.69 | 88.25 |
| SNR of the 4096-point spectrum (dB) | 62.07 | 62.93 | 61.56 | 63.42 | 63.98 |
| yield within +-2 mV | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| yield within +-1 mV | 0.952 | 0.962 | 0.935 | 0.980 | 0.969 |
| worst residual (mV) | 1.59 | 1.54 | 1.81 | 1.43 | 1.50 |
| offset sigma before trim, OTA input (mV) | 0.534 | 0.519 | 0.533 | 0.527 | 0.527 |
| trim step at the pins (mV) | 0.530 | 0.458 | 0.601 | 0.454 | 0.451 |
| gain error at 18 dB (dB) | 0.053 | 0.056 | 0.052 | 0.054 | 0.053 |

The ss_cold column is at 1.62 V and -40 C already. The transistor cal runs give 20 of 20 within
+-1 mV at each corner, so the model's +-1 mV yield is the more cautious figure.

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
| setup slack (ns) | 77.571 | 78.955 |
| hold slack (ns) | 0.497 | 0.155 |
| routing DRC and antenna violations | 0 | |

The block has 193 cells after synthesis (32 flip-flops) and 291 after the clock tree and
repair, on a 5561 um2 die at 40% utilisation. The run takes 90 s of wall time on two cores.

## Layout

![vga_core](doc/vga_core_layout.png)

layout/vga_core.py (klayout.db, run by `make gds`) writes build/gds/vga_core.gds, which is never
committed. A few functions draw one MOS finger row, one res_high_po segment, one MIM unit, taps
and vias. The three blocks are placed and wired by coordinates, side by side on one vss rail, and
a channel of met3 tracks below them joins the nets that they share. The core measures 245.5 x
155.4 um (38151 um2, from signoff's LVS figure).

| block | size (um) | contents |
|---|---|---|
| trim DAC and bias | 74.5 x 112.5 | 159 unit fingers (W=1, L=5) in one array of 16 rows, every bit and the bias diode centred on the array, a ring of dummies; steering switches and code inverters in slices; bias mirror row with dummies |
| OTA | 124.0 x 139.0 | input pair in two crossed rows (BAAB over ABBA, parts of 8 fingers) with end dummies and a p-tap guard ring; cascodes in units of four (ABBABAAB); loads, stage 2 and sinks interdigitated with dummies; nulling resistors with dummy segments; eight Miller MIM units in two rows (p n n p over n p p n) |
| CMFB | 41.0 x 36.0 | sense resistors as 8 equal segments each, interleaved, with dummy segments; sense MIM capacitors side by side; error pair, tail and diode loads with dummies |

Checks (`signoff run signoff/vga_core.toml`): zero errors in Magic's full rules and in the
kit's KLayout deck (antenna rules not run), netgen match, capacitance-only extraction. Dummy
transistors are drawn with drain, gate and source on one net, so LVS drops them; dummy resistor
segments are shorted to vss. The core's estimated wire capacitors were taken out of
ip/ota.spice and ip/bias.spice, since the extraction supplies them. vga_fb, vcm_ref and
sa_comp keep theirs. `make doc/vga_core_layout.png` redraws the picture with
layout/plot_layout.py.

## Crossings

`make crossings` (outside CI, 2026-12-25, vga_core from its extracted layout as in the results
table) runs five benches through `signoff sim signoff/crossings.toml` at sf and fs with 1.62 V
and -40 C (sf_cold, fs_cold) and at ff with 1.62 V and 85 C (ff_low_hot). signoff records these
corners and judges none of them; the limits in the last column are the specification's and the
project's. Every run gave its figures. One figure misses a project limit: the main tail of the
VGA in calibration mode has 0.1995 V at fs_cold, against 0.2 V. It is on signoff/pending
(`crossings_tail_headroom`), and doc/notes/finger_width_corners.md gives the cause.

After the cal bench took KLU and the 5 ns step ceiling, its three crossing runs were made again
(`make crossings`, 2026-12-25, stopped after the cal runs). Code, clocks and residuals came out
as in the table (-0.183, -0.193 and -0.256 mV). The other four benches have not changed since
their crossing runs.

| figure | sf_cold | fs_cold | ff_low_hot | limit | source |
|---|---|---|---|---|---|
| cal residual, 0 dB, input-referred (mV) | -0.183 | -0.193 | -0.256 | +-2 | extracted core |
| cal clocks | 52 | 52 | 52 | <= 64 | extracted core |
| SFDR at 18 dB (dBc) | 96.2 | 85.0 | 84.9 | >= 60 | extracted core |
| phase margin, differential (deg) | 79.2 | 59.6 | 71.3 | >= 55 | extracted core |
| phase margin, CM (deg) | 76.9 | 65.6 | 74.6 | >= 55 | schematic cells of the core |
| CM step overshoot (%) | 3.2 | 9.1 | 3.5 | | extracted core |
| CM settling from enable (us) | 0.555 | 0.569 | 0.530 | <= 1 | extracted core |
| 0 dB recovery from 0 V outputs | 1 | 1 | 1 | >= 1 | extracted core |
| main tail V_DS (V) | 0.264 | **0.1995 (missed)** | 0.330 | >= 0.2 | extracted core |
| CMFB tail V_DS (V) | 0.273 | 0.214 | 0.345 | >= 0.2 | extracted core |
| CMFB pair V_DS (V) | 0.485 | 0.813 | 0.812 | >= 0.2 | extracted core |
| output CM less VDD/2 (mV) | 2.39 | -5.27 | 3.58 | +-10 | extracted core |

The same run on the schematic core (2026-12-25, before the layout) gave 0.202 V on the main
tail and -1.43 mV of CM error at fs_cold. The kit's models scale each corner's threshold shift
with the instance's whole W, so a schematic line with nf fingers reads differently from the
extracted fingers away from tt (doc/notes/finger_width_corners.md).

## Set-up and use

Two commands do all the work on a fresh machine of this kind, from the project's root:

    make cal      # builds the d_cosim library and the core's GDS, runs the calibration at tt: prints residual_mv and code
    make test     # pytest of the spectrum code and the model, then signoff run on every configuration in signoff/

`.ci/run` installs what these use (apt: make, patch; pip, in build/venv: pytest and numpy) and calls `make test`. The project needs these tools on the machine: ngspice
45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Python 3 with numpy and the
klayout module ($PYTHON_EXE, or python3), Magic, Netgen and KLayout for the checks, the SKY130
kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, and
`signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS
is signed off. Today both configurations end SIGNOFF PASS.

What is not met or not built yet is in signoff/pending, which `make test` prints. A whole
`make test` takes about 24 minutes on 8 cores: the spec items 18 minutes, with the 63
calibration runs and the six model-bench runs the largest parts, and the three faults of
signoff/vga.toml 5 minutes after them.

Outside CI:

    make switch   # R_on of the input switch against node voltage, ss, 1.62 V, -40 C
    make blocks   # the comparator and vcm_ref block benches
    make crossings  # cal, sfdr, stb, startup and headroom at sf and fs, 1.62 V, -40 C and ff, 1.62 V, 85 C
    make plots    # the datasheet's curves in doc/ from build/signoff/vga/spec (installs matplotlib in build/venv)

## Records

- Switch bench (`make switch`, schematic, ss, 1.62 V, -40 C, kit spinit in the run folder):
  R_on of one input switch is 65.0 Ohm at 0.81 V and at most 191.7 Ohm at 0.90 V. The 18 dB
  tap switch reads 8.03 times R_on,in.
- Block benches (`make blocks`, schematic, tt, kit spinit in the run folder): the comparator
  decides in 2.04 ns and kicks 13.1 mV back onto its inputs. vcm_ref settles in 191.7 ns.
- CPU time of one extracted cal run: 133 s of user time at tt (`signoff sim signoff/vga.toml cal
  --corner tt --samples 0`, 2026-12-25) with the default sparse solver and a 1 ns step ceiling.
  With KLU and a 5 ns ceiling the mean of nine runs (tt, ss_cold, ff_hot, each nominal and
  with mismatch seeds 1 and 2) fell from 101.9 s to 38.6 s of ngspice user time, with the same
  code, clocks, residual and power to six digits (2026-12-25, the machine shared with other runs).
- Model bench in CI (2026-12-25): 158 to 203 s of wall time a run, most of it the trim sweep and
  the transistor SFDR deck; one run took 445 s while the faults ran beside it.
- CPU time on the schematic core (2026-12-24, 8 cores, one ngspice thread a run): one cal run at ss_cold,
  `signoff sim signoff/vga.toml cal --corner ss_cold --samples 0`, 29 s; one SFDR run,
  `signoff sim signoff/vga.toml sfdr --corner tt`, 10.6 s.
- CI: the whole `.ci/run` on a fresh clone with an empty HOME took 1430 s of wall time with the
  model, the flow and four faults (2026-12-25, SIGNOFF PASS for both configurations). Before the
  model and the flow, four runs took 1237, 1243, 1343 and 1147 s (SIGNOFF OPEN on the rows then
  pending), and before the layout 310 s.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits, one block a file |
| layout/ | vga_core.py, the drawn core (klayout.db); plot_layout.py, the picture in doc/ |
| rtl/ | vga_cal and its d_cosim wrapper, logic and reset benches, Makefile |
| flow/ | ORFS configuration, SDC and post-CTS repair of vga_cal, run_flow.sh and figures.tcl |
| benches/ | ngspice decks: ac, stb, startup, cal, sfdr, noise, trim, headroom, ol_gain, switch, block benches; model/, the model bench's block decks |
| nosvel/ | spectrum.py: SFDR, HD2, HD3, THD, SNR, SINAD, ENOB of a coherent record; model.py, the VGA model; model_bench.py, its bench |
| tests/ | pytest cases of the spectrum code and the model, their inputs and generators, planted faults (circuit, layout and logic) |
| signoff/ | vga.toml, vga_core.toml (the core alone), crossings.toml (outside CI), the specification's vga.limits.toml (unchanged copy), pending |
| doc/ | datasheet.md, design_review.rst, notes/ on each design failure met, plots.py and the curves it draws, the layout picture |
