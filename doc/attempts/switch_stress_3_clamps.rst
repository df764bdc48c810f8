Switch stress, attempt 3: wider clamp devices
=============================================

Rows: switch_stress_vds and switch_stress_gate (signoff/thole_sar.toml), both
at most 1.98 V, missed at ff_hot only.

Before: with the clamp devices xmgs and xmgc at 1 um the boosted gate fell
slowly at the hold edge, and boost_bot was kicked below ground there.

Change: xmgs and xmgc widened from 1 to 2 um (4 um also tried), so that the
gate falls fast at the hold edge.

Result: 2.0004 V (drain to source) and 2.007 V (gate to channel) at ff_hot
(stress, ff_hot, schematic, 2026-12-25). What is left is the
overshoot of sample_b and the select driver outputs by about 20 mV past the
1.98 V rail at each edge, and a pin tracked at 0 V that dips 4 mV below
ground through its 100 ohm source: the supply itself is 1.98 V at ff_hot, so
a 1.98 V limit leaves no room for any edge overshoot. On the extracted
switch the rows read 1.9954 and 2.0027 V (stress, ff_hot, signoff sim of
2026-12-25; design notes, Sections 1.9 and 3.20).
