Design review
=============

The plan was reviewed once before design work by reading it against the specification and
the kit's models. Each finding below has a fix in the design and a run that covers it. The
second table holds two later cases worked through the plan, each tried on the circuit by the
shortest simulation that shows it.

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
       46.8 Ohm at 0.81 V and the 18 dB switch reads 8.04 times that.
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
     - Units of W=3 L=21.8 (65 um^2), so a unit sigma near 0.26% and a ratio sigma below
       0.3%.
     - Kit mismatch formula only. The ac run with mismatch samples has not been made yet
       and is on the pending list.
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
       and a 0 dB VGA whose mixer rises from 0 V (``recover_0db``, held by the project row
       ``startup_recovery``).
   * - 10
     - With rst_n released and en raised later, a search that ignores en finishes with the
       OTA off and leaves the code at a rail.
     - serious
     - vga_cal synchronizes en with two flops, starts the 12 settling clocks only when it is
       high, returns to waiting if en falls before done, and keeps trim after done.
     - ``make -C rtl logic``: late enable 10 us after reset release, and en dropped
       mid-search.
