# Main tail in calibration mode at fs, 1.62 V, -40 C

At the fs crossing (`make crossings`, extracted core) the main tail of the VGA in calibration
mode had 0.1995 V against the project's 0.2 V. In calibration mode the floating midpoint of the
calibration resistors passes the output CM whole to the OTA inputs, and there the output CM sat
5.3 mV below VDD/2 (doc/notes/finger_width_corners.md). The CM error over the corners and
crossings ran from -5.3 mV (fs_cold) to +3.6 mV (ff_low_hot), so its centre sat 0.9 mV low and
the fs end took the tail under 0.2 V.

We re-centred the CM error instead of moving the pair. The lower four segments of the vcm_ref
divider are 0.6% longer (L=29.175 against 29), so vcm sits about 2.5 mV above VDD/2: +2.36 mV
at tt, +1.98 at ss_cold and +2.71 at ff_hot (`signoff run signoff/vcm_ref.toml`, extracted
cell). At fs_cold the same headroom run now gives a CM error of -2.63 mV and 0.2018 V on the
main tail (`signoff sim signoff/crossings.toml headroom --corner fs_cold`, extracted core and
vcm_ref, 2026-12-25). The price is 2.5 mV of vcm_ref's own +-5 mV budget and a CM error at the
other end of the range near +6 mV, inside the +-10 mV of output_cm_error.

Since every mirror runs 1.185 times ibias (doc/notes/hot_bandwidth.md), the pair needs about
5 mV more V_GS, and the same crossing run gives 0.197 V (`make crossings`, 2026-12-25). It is
listed in signoff/pending as crossings_tail_headroom.
