# Dead state with the outputs at 0 V

At ss, 1.62 V and -40 C with the outputs discharged, the OTA inputs start near 0 V and the pair
carries less than the fixed load halves. The stage-1 outputs go to vdd and the stage-2 PMOS
turns off. With the start-up pull-downs removed from a copy of the design, every VGA in the
startup bench stayed at 0 to 40 mV, at 0 dB with the mixer at VDD/2, in calibration mode, and
with the mixer rising from 0 V.

The CMFB block has a start-up device. An NMOS detector on the sensed output CM against a 0.6 uA
pull-up holds node st high while the output CM is below about one VT, and st turns on two
pull-downs on the stage-1 outputs. In normal operation st sits near 20 mV. The startup bench
now starts every VGA from discharged outputs, and its recovery case, which prints
`recover_0db`, runs as benches/startup_recovery.sp.

The stb bench met the same two states: at ss_cold its operating point did not converge
directly and ngspice fell back to a transient operating point, which may settle in either. A
`.nodeset` of both outputs at VDD/2 now steers it to the working state, and the fallback is gone
from its log.

With vga_core from its extracted layout, the fallback came back at ss_cold, in the first whole
run of `signoff run signoff/vga.toml` on the extracted core (2026-12-25): in the ac bench (and in
two of its 20 mismatch samples at tt), the headroom bench and the stb bench, where the copy of
the core built from its schematic cells was the one that failed. The transient operating point
landed in the working state every time (the rows were met), but a direct solution is the one to
trust. The three benches now also set the stage-1 outputs (o1p, o1n of each vga_core) near
mid-supply, and `signoff sim signoff/vga.toml BENCH --corner ss_cold --samples 0` solves each of
them directly: gain error at 18 dB 0.0559 dB, bandwidth 8.06 MHz, main tail 0.211 V, CM error
-2.74 mV, the same figures as through the fallback to within 0.03 %.

The core's open-loop bench (ol_gain, signoff/vga_core.toml) fell back at tt as well. Its DC loop
closes through 100 MOhm and 1 F, which a transient operating point does not settle, and it read
67.3 dB there. With the same nodesets it solves directly and reads 68.5 dB at tt; ss_cold
(70.9 dB) and ff_hot (63.2 dB) solved directly before and did not move.
