Switch stress, attempt 2: a driver pair for each select TG and a slow boost
===========================================================================

Rows: switch_stress_vds and switch_stress_gate (signoff/thole_sar.toml), both
at most 1.98 V, missed at ff_hot only.

Before: the 60 um and 120 um select gates coupled every fast move of the node
between the TGs into their drivers; sel_in_b went to -0.43 V and sel_in
0.25 V above the supply. After a full-scale step the boosted gate reached
vin+vdd within 0.3 ns while the top plate still held the last sample, which
put 2.25 V from gate to top plate on the sampling device (stress, ff_hot,
schematic, signoff sim of 2026-12-25).

Change: each select TG got two drivers of 16/32 um of its own, so the port
sees only the first driver's gate, and xmbg was made narrow, so the gate
rises over about 5 ns of the 714 ns track phase with the resistance
unchanged.

Result: the kicks past the rails and the gate-to-plate step were gone; the
rows still read a few tens of mV above 1.98 V from edge overshoot
(design notes, Sections 1.7 and 1.8).
