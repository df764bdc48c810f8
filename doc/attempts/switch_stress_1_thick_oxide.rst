Switch stress, attempt 1: thick oxide in the bootstrap
======================================================

Rows: switch_stress_vds and switch_stress_gate (signoff/thole_sar.toml), both
at most 1.98 V, missed at ff_hot only.

Before: the clamp grounded the stack node while the boosted gate was still
at vin+vdd, and pass_gate and boost_bot were kicked below ground at each
track edge. xmpu saw 2.17 V drain to source, and xmgs and xmpd 2.06 to
2.09 V gate to channel (stress, ff_hot, schematic, signoff sim of
2026-12-25).

Change: xmtc, xmgs, xmpd, xmpu and xmbg moved to thick oxide
(g5v0d10v5). They see at most 2.53 V against a 5.0 V gate rating in the same
bench after the change.

Result: the thin-oxide devices still read above 1.98 V, through the select
gates kicked past the rails (attempt 2) and the tracking devices
(design notes, Section 1.6).
