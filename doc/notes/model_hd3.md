# Third-order distortion in the model

The model predicts the SFDR at 18 dB from block runs and is compared with the transistor
transient, so its third harmonic must come from something other than that transient. The
first cut took the closed-loop DC transfer at 18 dB and scaled its cubic by the loss of loop
gain between DC and three times the tone, |1 + T(0)| / |1 + T(3f)|. At tt on the extracted core
this predicted -65.1 dBc against -96.4 dBc from the transistors, 31 dB too pessimistic.

The DC cubic is not an output voltage error that the loop suppresses less at 1 MHz. Its OTA part
(-112 dBc at tt, read from the OTA input error against the output in the same sweep) is stage 2
driving a distortion current into the closed-loop output impedance, 6.8 Ohm at DC. At three
times the tone the same current sees 56 Ohm, a factor of 8, not the factor of 200 that the loop
gain ratio gives. The rest of the DC cubic belongs to the passives and needs no loop, and it
dominates at ss_cold (-86.7 dBc).

The model now adds three terms as phasors:
- the passive part, the DC cubic less the OTA's part;
- the OTA's DC part scaled by Z_out(3f) / Z_out(0) of the closed loop (ac run with a test
  current at the outputs);
- the input pair's own cubic (DC sweep of the schematic first stage with its outputs held) on
  the error voltage vout / A(f), which only a tone makes large.

The model bench at tt, ss_cold and ff_hot on the extracted core gave model less transistor
SFDR of -1.22, +0.24 and -2.80 dB (`signoff sim signoff/vga.toml model`, 2026-12-25). Adding the
terms by magnitude instead of as phasors gave -4.3 dB at tt, so the phases matter.
