# Nosvel

Nosvel is a fully differential baseband variable-gain amplifier for a low-IF receiver, on the
SKY130 1.8 V devices. It gives 0, 6, 12 or 18 dB into 2 pF per output, from 1.62 to 1.98 V and
-40 to 85 C. At power-up it trims its own offset: a StrongARM comparator reads the sign of the
output, and a 6-bit successive-approximation search in SystemVerilog sets a current DAC in the
first stage of the OTA. In simulation the logic runs inside ngspice through d_cosim and Verilator.

This first cut holds every block as schematic transistors. Nothing is drawn yet, so every figure
below comes from the schematic.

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

Run: `signoff run signoff/vga.toml` in `.ci/run` on a fresh copy, 2026-12-25, on the schematic
(the core is not drawn yet). Verdict: SIGNOFF OPEN, with every failing item on signoff/pending.
Worst value over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 85 C, low R and C), unless the row names fewer.

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| residual_offset_yield | share of 20 mismatch samples within +-2 mV, 1.62 V, -40 C | >= 0.95 | 1.0 (all corners) | met | schematic |
| residual_offset_yield_1mv | same within +-1 mV (stretch) | >= 0.95 | 1.0 (all corners) | met | schematic |
| cal_typical | residual input offset after calibration, tt | -2 to 2 mV | -0.228 mV | met | schematic |
| cal_corners | same, every corner | -2 to 2 mV | -0.243 mV (ff_hot) | met | schematic |
| cal_clocks | clocks from reset release to done | <= 64 | 52 | met | schematic |
| power | supply power after calibration, 18 dB, tt | <= 3 mW | 2.13 mW | met | schematic |
| gain_0db | gain error at 100 kHz | +-0.3 dB | -0.012 dB (ff_hot) | met | schematic |
| gain_6db | gain error at 100 kHz | +-0.3 dB | 0.016 dB (ss_cold) | met | schematic |
| gain_12db | gain error at 100 kHz | +-0.3 dB | 0.037 dB (ss_cold) | met | schematic |
| gain_18db | gain error at 100 kHz | +-0.3 dB | 0.056 dB (ss_cold) | met | schematic |
| bandwidth_18db | -3 dB bandwidth at 18 dB | >= 4 MHz | 8.54 MHz (ss_cold) | met | schematic |
| sfdr_18db | SFDR, 1.0 Vppd at 332 kHz, N = 1024 | >= 60 dBc | 85.3 dBc (ss_cold) | met | schematic |
| noise_18db | input noise at 1 MHz, 18 dB, .noise (stretch) | <= 14 nV/rtHz | 11.7 (ff_hot) | met | schematic |
| phase_margin_dm | differential loop at 0 dB, broken at the core's ports | >= 55 deg | 61.0 deg (ff_hot) | met | schematic |
| phase_margin_cm | CMFB loop, broken inside the core | >= 55 deg | 67.9 deg (ff_hot) | met | schematic cells |
| cm_settling | output CM within 5 mV, from enable | <= 1 us | 0.49 us (ss_cold) | met | schematic |
| model_sfdr_agreement | model SFDR less transistor SFDR | +-3 dB | not measured | pending: no model yet | - |
| logic_bench | failures of the logic bench | 0 | 0 | met | RTL, Icarus |
| logic_reset | unknown outputs after reset | 0 | 0 | met | RTL, Icarus |
| flow_setup_slack | routed logic, slow and fast, 5% derate | >= 0 ns | not measured | pending: no flow yet | - |
| flow_hold_slack | same, hold | >= 0 ns | not measured | pending: no flow yet | - |
| flow_violations | routing DRC and antenna | 0 | not measured | pending: no flow yet | - |

Project rows (signoff/vga.toml and signoff/vga_core.toml):

| row | figure | limit | worst (where) | status | source |
|---|---|---|---|---|---|
| startup_recovery | 0 dB VGA from 0 V outputs recovers | >= 1 | 1 (all corners) | met | schematic |
| trim_dnl_low, trim_dnl_high | DAC step against the mean step, every code | +-0.5 LSB | -0.052 LSB (ff_hot) | met | schematic |
| trim_span_low, trim_span_high | code 0 and code 63 against the DAC's zero, at the pins | beyond +-12 mV | -14.20, +14.21 mV (ss_cold) | met | schematic |
| trim_step_typical | mean step at the pins, tt | 0.45 to 0.55 mV | 0.530 mV | met | schematic |
| trim_span_*_typical | span at tt | beyond +-15 mV | -16.71, +16.71 mV | met | schematic |
| tail_headroom | V_DS of the main tail | >= 0.2 V | 0.212 V (ss_cold) | met | schematic |
| cmfb_tail_headroom | V_DS of the CMFB tail | >= 0.2 V | 0.222 V (ss_cold) | met | schematic |
| cmfb_pair_headroom | V_DS of the CMFB input devices | >= 0.2 V | 0.591 V (ss_cold) | met | schematic |
| output_cm_error | output CM less VDD/2 | +-10 mV | -0.72 mV (ff_hot) | met | schematic |
| gain_mismatch_0db .. _18db | gain error in 20 mismatch samples, tt | +-0.3 dB | 0.094 dB (18 dB, sample 4) | met | schematic |
| open_loop_gain (vga_core.toml) | open-loop DC gain with the 0 dB load | >= 60 dB | 63.2 dB (ff_hot) | met on the schematic; pending until the core is drawn | schematic |

The trim bench (benches/trim.sp) steps the code through all 64 values at 18 dB and refers
each step to the pins. The headroom bench reads node voltages only, at 18 dB and in calibration
mode, so that it runs on an extracted core as well. ol_gain drives the core alone with one
feedback unit and 2 pF a side.

The differential loop is broken at the core's input ports and the CM step is applied at its
outputs, so phase_margin_dm and the step response (overshoot 2.3 to 5.0 %, settled in 129 to
137 ns) run on whatever netlist of vga_core signoff supplies. The CM loop is broken at the OTA
outputs inside the core, which a flat extracted netlist does not expose, so phase_margin_cm always
comes from a copy of the core built from its schematic cells in the same deck.

Mismatch runs draw every device of the circuit, the comparator included: the kit's mismatch
switch covers every device, so each of the 20 samples has its own comparator offset.

The calibration at tt ends with code 31 in 52 clocks, with -0.228 mV left at the pins' input
reference (nominal devices, no mismatch).

The noise figure is .noise of the continuous-time amplifier; ngspice has no periodic noise
analysis, and the comparator and logic are idle after calibration.

The planted fault (tests/faults/comparator_inputs_swapped.patch) makes cal_typical fail, and the
run catches it.

## Crossings

`make crossings` (outside CI, schematic, 2026-12-25) runs five benches through `signoff sim
signoff/crossings.toml` at sf and fs with 1.62 V and -40 C (sf_cold, fs_cold) and at ff with
1.62 V and 85 C (ff_low_hot). Every run gave its figures and none misses a limit.

| figure | sf_cold | fs_cold | ff_low_hot | limit |
|---|---|---|---|---|
| cal residual, 0 dB, input-referred (mV) | -0.267 | -0.111 | -0.238 | +-2 |
| cal clocks | 52 | 52 | 52 | <= 64 |
| SFDR at 18 dB (dBc) | 97.0 | 84.9 | 86.0 | >= 60 |
| phase margin, differential (deg) | 80.8 | 60.3 | 72.7 | >= 55 |
| phase margin, CM (deg) | 76.9 | 65.6 | 74.6 | >= 55 |
| CM step overshoot (%) | 2.1 | 6.6 | 2.3 | |
| CM settling from enable (us) | 0.487 | 0.499 | 0.479 | <= 1 |
| 0 dB recovery from 0 V outputs | 1 | 1 | 1 | >= 1 |
| main tail V_DS (V) | 0.262 | 0.202 | 0.330 | >= 0.2 |
| CMFB tail V_DS (V) | 0.271 | 0.216 | 0.344 | >= 0.2 |
| CMFB pair V_DS (V) | 0.490 | 0.813 | 0.817 | >= 0.2 |
| output CM less VDD/2 (mV) | -1.92 | -1.43 | 0.84 | +-10 |

## Set-up and use

Two commands do all the work on a fresh machine of this kind, from the project's root:

    make cal      # builds the d_cosim library and runs the calibration at tt: prints residual_mv and code
    make test     # pytest of the spectrum code, then signoff run on every configuration in signoff/

`.ci/run` installs what these use (apt: make, patch; pip, in build/venv: pytest and numpy) and calls `make test`. The project needs these tools on the machine: ngspice
45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Python 3 with numpy, the
SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN.

What is not met or not built yet is in signoff/pending, which `make test` prints.

Outside CI:

    make switch   # R_on of the input switch against node voltage, ss, 1.62 V, -40 C
    make blocks   # the comparator and vcm_ref block benches
    make crossings  # cal, sfdr, stb, startup and headroom at sf and fs, 1.62 V, -40 C and ff, 1.62 V, 85 C

## Records

- Switch bench (`make switch`, schematic, ss, 1.62 V, -40 C, kit spinit in the run folder):
  R_on of one input switch is 65.0 Ohm at 0.81 V and at most 191.7 Ohm at 0.90 V. The 18 dB
  tap switch reads 8.03 times R_on,in.
- Block benches (`make blocks`, schematic, tt, kit spinit in the run folder): the comparator
  decides in 2.04 ns and kicks 13.1 mV back onto its inputs. vcm_ref settles in 191.7 ns.
- CPU time, this machine (8 cores, one ngspice thread a run): one cal run at ss_cold,
  `signoff sim signoff/vga.toml cal --corner ss_cold --samples 0`, 29 s; one SFDR run,
  `signoff sim signoff/vga.toml sfdr --corner tt`, 10.6 s.
- CI: the whole `.ci/run` on a fresh copy took 310 s of wall time on this machine (2026-12-25, ending SIGNOFF OPEN with the rows of signoff/pending open).

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | SPICE subcircuits, one block a file |
| rtl/ | vga_cal and its d_cosim wrapper, logic and reset benches, Makefile |
| benches/ | ngspice decks: ac, stb, startup, cal, sfdr, noise, trim, headroom, ol_gain, switch, block benches |
| nosvel/ | spectrum.py: SFDR, HD2, HD3, THD, SNR, SINAD, ENOB of a coherent record |
| tests/ | pytest cases of the spectrum code, their inputs and generator, planted faults |
| signoff/ | vga.toml, vga_core.toml (the core alone), crossings.toml (outside CI), the specification's vga.limits.toml (unchanged copy), pending |
| doc/ | design_review.rst, notes/ on each design failure met |
