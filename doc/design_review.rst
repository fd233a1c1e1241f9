Design review
=============

The plan was reviewed once before design work by reading it against the specification and
the kit's models. Each finding below has a fix in the design and a run that covers it. The
second table holds two later cases worked through the plan, each tried on the circuit by the
shortest simulation that shows it. The third holds the review of the first circuit.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An input switch in series at the pin carries the signal outside the loop. At ss,
       1.62 V and -40 C its NMOS is near threshold at 0.81 V, so HD3 falls between -36 and
       -58 dBc.
     - serious
     - Every switch sits at the virtual ground. All are LVT transmission gates built from
       units of two fingers, with 8/k units for tap k, so R_on,k = k R_on,in.
     - ``sfdr`` at every corner. ``make switch`` at ss, 1.62 V, -40 C: R_on,in is
       65.0 Ohm at 0.81 V and the 18 dB switch reads 8.03 times that.
   * - 2
     - d_cosim holds its outputs at zero until its first step, so the operating point would
       see g_sel = 0000 with the OTA open loop. Verilator's two-state registers miss a reset
       that is low from time zero.
     - serious
     - The operating point is solved with en low and every bias off. The decks hold rst_n
       low across two rising clock edges and raise en after that.
     - ``cal`` at every corner and sample, ``make -C rtl reset`` in Icarus.
   * - 3
     - A CMFB of the wrong sign runs the output CM to a rail, yet settles against its own
       final value and prints a margin near 90 degrees.
     - serious
     - ``startup`` prints ``cm_settle_us`` only when the final CM is within 50 mV of VDD/2.
       ``stb`` prints a margin only when the low-frequency loop gain is positive and above
       20 dB.
     - ``startup`` and ``stb`` at every corner.
   * - 4
     - The pin-referred residual is largest at 0 dB (noise gain 2), so a bench held at
       18 dB misses samples that fail.
     - serious
     - After done the cal bench steps all four gains and reports the worst. A half-step cell
       of I_u/2, steered by cal, centres the residual. Comparator sigma at most 1.5 mV.
     - ``cal`` (``residual_mv`` is the worst gain).
   * - 5
     - The second pole budgeted as gm2/C_L ignores C1 and C2, and the OTA-input pole of the
       switches was left out, so the margin had no room.
     - serious
     - Cc of 6 pF MIM with a 1.5 kOhm nulling resistor. C1, C2 and the switch bus are in the
       simulated loop.
     - ``stb`` at every corner, ``ac`` for the 18 dB bandwidth.
   * - 6
     - The CI time of 63 cal runs and the long SFDR transient was not counted.
     - serious
     - The cal transient ends 600 ns after its last window, the SFDR deck has no logic, and
       CPU times are measured and kept in the README.
     - README, CPU time.
   * - 7
     - A narrow res_high_po unit gives an 8:1 ratio sigma near 0.7%.
     - minor
     - Units of W=3 L=21.8 (65 um^2). The kit's body and head terms give a unit sigma near
       0.29% and a ratio sigma near 0.31%, so 3 sigma of the 8:1 ratio is 0.08 dB.
     - Kit mismatch terms of the body and the head. A deck of 100 single units and 50 8:1
       pairs at tt with mismatch, 40 seeds, gave 0.292% a unit and 0.302% a ratio.
       ``gain_mismatch_*`` rows in 20 samples.
   * - 8
     - Gain switches sized with regular devices load the OTA inputs with up to 0.8 pF.
     - minor
     - Merged into finding 5. LVT switches, with the P side at half the N width.
     - ``stb`` at ss_cold.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - At 0 dB with the mixer still at 0 V, the OTA inputs fall so low that the pair carries
       less than the fixed load half. The stage-1 outputs go to vdd, the outputs to 0 V, and
       the amplifier stays dead after the mixer comes up. Shown at ss_cold with the start-up
       device removed: every VGA of the startup bench ended at 0 to 40 mV.
     - serious
     - A start-up device in the CMFB block pulls the stage-1 outputs down while the sensed
       output CM is below about one VT, and is off in normal operation.
     - ``startup`` at every corner, from discharged outputs at 0 dB and in calibration mode,
       and ``startup_recovery``, a 0 dB VGA whose mixer rises from 0 V (``recover_0db``, held
       by the project row ``startup_recovery``).
   * - 10
     - With rst_n released and en raised later, a search that ignores en finishes with the
       OTA off and leaves the code at a rail.
     - serious
     - vga_cal synchronizes en with two flops, starts the 12 settling clocks only when it is
       high, returns to waiting if en falls before done, and keeps trim after done.
     - ``make -C rtl logic``: late enable 10 us after reset release, and en dropped
       mid-search.

Review of the first circuit
---------------------------

The landed first circuit was read and simulated with the kit's spinit, at tt unless a corner is
named. Each case below was reproduced on that circuit before the repair, and the run named in
the last column holds it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The trim DAC was not binary. At 18 dB the step was 0.61 mV for the LSB but -0.46 mV
       at codes 15 to 16, 31 to 32 and 47 to 48 (DNL -2.16 LSB), because the bits were
       fingers of 1 to 8 um and the pfet's current per um depends on finger width.
     - serious
     - Every source is one finger of W=1 L=5: a unit is two fingers, bit k is 2^k units, the
       half-step cell one finger and the bias diode 32 fingers.
     - ``trim``: DNL -0.05 to +0.03 LSB at the three corners on the schematic, -0.046 to
       +0.018 LSB on the extracted core (rows ``trim_dnl_low``, ``trim_dnl_high``).
   * - 12
     - The trim step followed 1/gm1 of a pair near weak inversion: 0.40 mV at tt and 0.34 mV
       at ss_cold, a span of +-12.6 mV against about +-16 mV.
     - serious
     - I_u sized for the new pair's gm1: 10 uA into 32 diode fingers, 0.625 uA a unit.
     - ``trim``: step 0.53 mV and span +-16.7 mV at tt, +-14.2 mV at ss_cold (rows
       ``trim_step_typical``, ``trim_span_*``).
   * - 13
     - The regular pfet diodes of the CMFB and the load line needed 1.34 to 1.38 V cold. At
       ss_cold the CMFB tail had 0.12 V and the main tail 0.16 V, and the output CM sat
       19.4 mV from VDD/2.
     - serious
     - Every first-stage and CMFB PMOS is LVT, the CMFB pair is wider, the main pair is
       W=320 at 120 uA a side, and the CM error is re-nulled with a 50 uA CMFB tail.
     - ``headroom`` at 18 dB and in calibration mode: tails and CMFB pair at least 0.21 V at
       the three corners; CM error within 0.8 mV on the schematic and -2.74 to +1.93 mV on
       the extracted core (rows ``*_headroom``, ``output_cm_error``), and in
       ``make crossings``.
   * - 14
     - The open-loop gain with the 0 dB load was 47 dB at tt and 44 dB at ff_hot: the LVT pair
       at L=0.5 has gds/Id near 0.2 /V, and the 2.5 kOhm feedback load left stage 2 a gain of
       3.7.
     - serious
     - Stage 1 cascoded, with the cascode gate one diode above the tail; long fixed loads;
       stage 2 at 400 uA with a wider L=1 device.
     - ``ol_gain`` of the extracted core alone: 63.2 to 70.9 dB (row ``open_loop_gain`` in
       ``signoff/vga_core.toml``); ``gain_mismatch_*`` rows in 20 samples.
   * - 15
     - ``make switch`` and ``make blocks`` ran plain ngspice without the kit's spinit, so the
       input switch read 46.8 Ohm instead of 61.1 Ohm (65.0 Ohm as first read off a 50 mV
       sweep, see row 24).
     - minor
     - Both targets copy the spinit into their run folder.
     - The records in the README.
   * - 16
     - vcm_ref's supply switches and the comparator's pair and tail carried one finger's
       junction area for the whole device.
     - minor
     - Whole-width areas and perimeters.
     - Reading. The cal figures did not move.
   * - 17
     - The differential loop crossed at 31 to 70 MHz beside a nulling zero near 25 to 30 MHz,
       so the margin rested on poles that extraction moves.
     - minor
     - The nulling resistor is sized near 1/gm2 with stage 2's new gm. The stb deck breaks the
       differential loop at the core's ports, and adds a CM step through the ports, so both
       run on the extracted core. The CM loop's inner break stays on the schematic cells.
     - ``stb``: 61 to 78 degrees, crossover 27 to 34 MHz and CM step overshoot 2 to 5 % on
       the schematic; 59.8 to 77.0 degrees, crossover 26 to 33 MHz and overshoot 3.5 to
       7.1 % on the extracted core (row ``phase_margin_dm``).
   * - 18
     - Comments that the runs contradicted: the reference density in bias.spice, the DAC's
       unit widths, and a CM error of 0.25 mV in a note.
     - minor
     - Each comment and note rewritten after the repairs.
     - Reading.

Review of the signed-off design and of the tracking plan
--------------------------------------------------------

The signed-off design was read and run through ``signoff sim`` on the schematic core, and the
plan of the tracking mode was worked by hand. Rows 19 to 28 are findings 16 to 25 of that
review, in order. Rows 19 to 24 belong to the tracking mode. Its logic and transistor runs are
built; the model's runs with a mixer offset and over temperature are not, and stand in
signoff/pending as ``tracking_model``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - Decisions fall on the 100 ns clock grid, so a tone at 10 MHz p/q is sampled on q phases
       only and biases a sign-sign loop: at 666.67 kHz it settles 4.5 to 6.2 mV off at the
       pins, at 1 MHz it walks in a dead zone up to 10 mV.
     - serious
     - Tracking runs only in the receiver's idle slots, while track is high, and the code is
       held under a burst. It runs in the calibration configuration (row 31), where no signal
       reaches the comparator.
     - ``logic``: with track low after done, 2 ms with cmp and the gain pins toggling, no
       cmp_clk and no code change (row ``logic_bench``). ``track`` at every corner (rows
       ``track_recovery_clocks`` and ``track_residual_18db``).
   * - 20
     - With track high and en dropped for a sleep, every decision has one sign and the code
       reaches a rail in 1.6 ms, 18 mV at the pins when en returns.
     - serious
     - The synchronised en gates tracking: cmp_clk stops and the counter and code hold while
       en is low, and decisions resume 12 clocks after en and 18 dB are back.
     - ``logic``: en low for 5 ms with track high and an offset that would drive the code to a
       rail, code and counter unchanged and no cmp_clk (row ``logic_bench``).
   * - 21
     - With no signal the decisions next to the zero crossing are nearly all one sign, so
       the code toggles every T decisions and the held residual is anywhere within one step,
       2.36 mV at 0 dB with the comparator term.
     - medium
     - The half-step cell becomes the tracked code's LSB, so the toggle is half a step.
     - ``track``: residual after track falls -0.198 to +0.086 mV at 18 dB and -0.354 to
       +0.155 mV at 0 dB over the four corners (row ``track_residual_18db``). ``trim``: fine
       DNL -0.099 LSB worst (rows ``trim_fine_dnl_low`` and ``_high``).
   * - 22
     - A 4.5 mV code step inside a 1024-point ADC record at 1 Vppd puts a spur near
       -45 dBc at the first bins, and 11% of records would see one.
     - medium
     - No code change under a burst (row 19).
     - ``logic``: the same 2 ms case as row 19, and a monitor over every case that fails any
       code change while cmp_clk is high (row ``logic_bench``).
   * - 23
     - A 45 us tracking bench and a 61 us tracking SFDR bench at three corners would add
       about 36 minutes of CI on eight cores.
     - medium
     - One short tracking bench with T = 2 and a 1.0 mV step (row 36), 28.6 us of transient,
       and no tracking SFDR bench.
     - ``track`` takes about 100 s of wall time a corner. CI wall time in the README.
   * - 24
     - The DAC acts through the noise gain G + 1 and a mixer offset m through G, so a code
       that nulls 18 dB leaves m (G - 8) / (9 G) at the pins, -7/9 m at 0 dB.
     - medium
     - Tracking runs in the calibration configuration (row 31), where the mixer's offset does
       not reach the comparator, so it is not nulled at any gain and passes with the gain. The
       datasheet says so.
     - The configuration is run by ``track``. The model's run with a mixer offset at every
       gain is not built (signoff/pending, ``tracking_model``).
   * - 25
     - The stb deck drove the pins from ideal sources. Behind a mixer's source resistance
       the feedback factor rises toward 1, and with the mixer off it is 1 at every gain,
       while the string and the OTA's input capacitance form a pole near the crossover. On
       the extracted core at ff_hot, 18 dB fell from 77.2 degrees (0 Ohm) to 55.9 (2.5 kOhm)
       and 9.1 (open); 0 dB with an open input had 29.4 degrees.
     - serious
     - A MIM capacitor from each output to each tap of the string (1.0, 0.8, 0.4 and 0.45 pF
       to taps 1, 2, 4 and 8) and the nulling resistor at l = 5 um. Five attempts are in
       doc/notes/source_impedance_margin.md. The datasheet states the source range, 0 Ohm
       to an open input.
     - ``stb`` steps all four gains at 0 Ohm, 2.5 kOhm and 1 MOhm a side at every corner,
       with every cell extracted: worst 68.3 degrees at 2.5 kOhm and 57.1 with an open
       input, both at ff_hot and 0 dB (rows ``phase_margin_dm_2k5`` and
       ``phase_margin_dm_open``), and 57.5 at the sf crossing (``make crossings``). ``ac``:
       4.30 MHz at 18 dB, ss_cold (row ``bandwidth_18db``).
   * - 26
     - The input CM range was unstated. At ss, 1.62 V, -40 C the input switch is 61.1 Ohm at
       0.81 V (its comment said 57) and 192 Ohm at 0.90 V, and with the mixer's CM 90 mV
       high SFDR at 18 dB fell from 85.3 to 70.8 dBc.
     - medium
     - The datasheet states VDD/2 +- 50 mV. The switch comment gives 61.1 Ohm. ``make switch``
       read 65.0 Ohm before, because it interpolated over a 50 mV sweep step; it now steps
       10 mV.
     - ``sfdr`` with the mixer's CM at VDD/2 - 50 mV and + 50 mV at every corner: 93.1 dBc
       at the low edge and 76.5 dBc at the high edge, both at ss_cold (rows
       ``sfdr_18db_cm_low`` and ``sfdr_18db_cm_high``). ``make switch``: 28.8 Ohm at 0.76 V
       and 137.9 Ohm at 0.86 V.
   * - 27
     - The circuit fault held by the model, the short MSB of the trim DAC, reaches
       ``model_trim_dnl_low`` through the trim bench's levels unchanged, so no model equation
       is exercised.
     - minor
     - A circuit fault whose model figure comes through the model's equations, with the
       tracking model.
     - Planned with the tracking model; in signoff/pending as ``model_equation_fault``.
   * - 28
     - The main tail in calibration mode had 0.1995 V at fs, 1.62 V, -40 C on the extracted
       core, against the project's 0.2 V.
     - minor
     - vcm sits 2.5 mV above VDD/2 (the divider's lower half 0.6% long), which centres the
       output CM error over the corners and crossings (doc/notes/calibration_tail_headroom.md).
     - ``make crossings``: 0.2018 V at fs, 1.62 V, -40 C, and the output CM error within -2.6 to
       +6.1 mV over the crossings. With the boosted bias of row 29 the tail there fell to
       0.197 V, and signoff/pending lists it as ``crossings_tail_headroom``.


Review of the landing with every cell drawn
-------------------------------------------

The landing that drew vga_fb, vcm_ref and sa_comp was read, and run through ``signoff sim`` on
the four extracted cells with ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_cold (ff, 1.98 V,
-40 C, low R and C) added to a copy of the configuration. Rows 29 to 33 are its findings 26 to
30, in order. Finding 26 added ss_hot to the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The 18 dB bandwidth at ss_hot was 3.64 MHz against 4 MHz. The input pair runs near
       weak inversion on a current mirrored from the fixed ibias, so gm1 falls as the
       temperature rises, and the high-C corner raises the Miller and lead capacitors.
     - serious
     - Every NMOS mirror at 1.185 times ibias (five DAC-line fingers return 5/32 of the nb
       current into the nb diode), the drivers at L=0.7 W=160, whose smaller gate moves the
       pole of the stage-1 outputs up, the Miller plates at 26 um (5.4 pF), the nulling
       resistor at l = 4.25 um and the lead capacitors at 0.9 pF (tap 1) and 0.4 pF (tap 8).
       Supply power at tt rose from 2.13 to 2.51 mW.
       The attempts are in doc/notes/hot_bandwidth.md.
     - ``ac`` at the four corners: 4.48 MHz at ss_hot (row ``bandwidth_18db``). ``stb``:
       55.9 degrees worst with an open input (ff_hot, 0 dB). ``model``: -2.56 dB at ff_hot
       (row ``model_sfdr_agreement``), which set the drivers' length. Figures of the CI run
       with the input pair in its isolated p-well (row 30).
   * - 30
     - The headroom bench drove VDD/2 only. With the mixer's CM at VDD/2 - 50 mV the main
       tail had 0.175 V at ss_cold and 0.166 V at fs, 1.62 V, -40 C.
     - medium
     - Rows at both edges of the input CM range. The input pair sits in an isolated p-well
       (deep n-well) with its bulk on the tail and is 1.1 times as wide (W=352). The higher
       tail passed more current to the CMFB's controlled halves and raised the output CM, so
       the CMFB diodes are 0.925 of those halves (doc/notes/tail_headroom_cm_edges.md).
     - ``headroom`` at cm_shift -0.05 and +0.05 at every corner (rows
       ``tail_headroom_cm_low``, ``tail_headroom_cm_high``, ``output_cm_error_cm_low`` and
       ``output_cm_error_cm_high``): 0.202 V at ss_cold at the low edge, and -6.95 to
       +6.86 mV of output CM error. ``cal`` at both edges (rows ``cal_cm_low`` and
       ``cal_cm_high``). At fs, 1.62 V, -40 C the tail has 0.191 V (``make crossings``), which
       stands in signoff/pending.
   * - 31
     - Tracking in normal mode at a forced 18 dB depends on the source: the noise gain is
       9 at 0 Ohm, 5 at 2.5 kOhm and 1 with the mixer off, so the comparator's offset refers
       to the input up to nine times larger than in the power-up search.
     - serious (plan)
     - Tracking runs in the calibration configuration, as the power-up search does. The
       mixer's own DC offset is not tracked, and the datasheet says so.
     - ``track`` at every corner, with the pins through 1 MOhm a side while track is high
       (rows ``track_recovery_clocks``, 162 clocks worst against 176, and
       ``track_residual_18db``).
   * - 32
     - stb drove its CM copy from ideal sources at 0 dB only. Behind 1 MOhm a side the CM
       margin was lower at every corner read.
     - minor
     - The CM copy steps through the same sources and gains as the differential loop.
     - ``stb``: row ``phase_margin_cm_open``, 61.7 degrees worst (ff_hot, 0 dB).
   * - 33
     - stb printed the phase margin only. The open-input loop at 0 dB has a region of flat
       loop gain above the nulling zero, so its gain margin can be small while the phase
       margin looks ample.
     - minor
     - Each case prints its gain margin, the largest loop gain where the phase lies past
       -180 degrees. The nulling resistor went from l = 4.5 to 4.25 um, which lowers that
       flat gain at ss_cold.
     - ``stb``: row ``gain_margin_dm``, 10.6 dB worst (ss_cold, 0 dB, open input).


Review of the revised tracking plan
-----------------------------------

The revised tracking section was read against the built circuit and its cases worked by hand.
Rows 34 to 36 are its findings 31 to 33, in order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - With the mixer's CM 50 mV below the output CM, 26 mV across each input resistor at 0 dB
       drives about 10 uA a side, and the two sides' ratio mismatch turns it into 0.22 mV
       sigma at the pins. The calibration midpoint floats, so neither the search nor tracking
       sees this term.
     - serious
     - The term is in both 0 dB residual budgets of the datasheet, and the yield is run at
       the low edge of the input CM range.
     - ``cal``, 20 mismatch samples at ss_cold with the pins at VDD/2 - 50 mV: 20 of 20
       within -0.76 to +0.85 mV (row ``residual_offset_yield_cm_low``).
   * - 35
     - If vga_cal does not drive trim_half, or the core's cal gate is renamed trim_half as it
       stood, the seven-bit LSB reaches nothing or steers the wrong way, and the held residual
       spans 1.5 coarse steps. The logic bench cannot see either.
     - serious
     - trim_half is an output of vga_cal and of the d_cosim vector, low in the search and
       high at done. The half cell's switches take the same gates as a bit's, so trim_half
       high steers it as trim0 high steers its unit.
     - ``trim`` over the 128 codes: fine DNL -0.099 to +0.018 LSB (rows
       ``trim_fine_dnl_low`` and ``_high``). ``track``: the code walks one fine
       step at a time from the search's code to the null, and the residual after track falls
       is within one fine step at every corner. ``cal``: code 31 and -0.230 mV at tt, as
       before the pin. The logic bench checks trim_half low in the search and high at done.
   * - 36
     - After the search and 1.55 us of synchronisation and settling, a 1.5 mV step is 6.5
       fine steps at ss_cold, which ends the bench past 30 us.
     - medium
     - A 1.0 mV step at the pins, and one source of 1 MOhm a side while tracking, since the
       pins are disconnected in the calibration configuration.
     - ``track`` ends at 28.6 us: four or five fine steps, eight or ten decisions, at every
       corner, with room for six.

Two lesser points of the same review are built as well. en reaches the analog blocks two clocks
before vga_cal, so a decision counts only if en and track are still seen high two clocks after
it is read (logic bench, en falling around a decision). A receiver without idle slots gets no
tracking, which the datasheet states. The comparator's kick and noise, left open by the review
of the landing with every cell drawn, are run by the kickback bench: the differential kick is
gone by the next decision at every corner (row ``kick_residue``), and the noise estimate adds 0.22 to 0.39 mV as
3 sigma at the pins at 0 dB (doc/notes/comparator_kickback.md).
