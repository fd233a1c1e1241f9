# Output common mode with mismatch

The output CM error is judged at nominal devices (output_cm_error, +-10 mV), where it runs from
-0.2 to +6.3 mV over the four corners. The headroom bench with 20 mismatch samples at tt, added
as the stretch row output_cm_error_mismatch, gave -8.5 to +14.2 mV, with 5 samples beyond
+-10 mV (CI run of 2026-12-25). vcm_ref alone accounts for a sigma of 1.5 mV (30 samples,
README). The rest most likely comes from the CMFB: its error amplifier has diode loads, so
its gain is near gm_pair / gm_diode, and the offset of its pair and the mismatch between the
fixed and the controlled load halves would reach the output CM with little loop gain to shrink
them. No run has yet split the spread between these terms.

With the input pair's bulk on the tail and the CMFB diodes at 0.925 of the controlled halves
(doc/notes/tail_headroom_cm_edges.md), the nominal error runs from -1.5 to +2.5 mV over the
four corners, and the same 20 samples at tt give -6.5 to +10.7 mV with one beyond +-10 mV (CI
run of 2026-12-25, merged netlists). The spread itself did not change much; the mean moved.

Not yet mended. A CMFB amplifier with more gain, or larger CMFB devices, is the next step; the
item stands in signoff/pending as output_cm_mismatch.
