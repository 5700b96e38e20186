# pump: idle hold stage weak under mismatch at ss_hot

## Seen

The `pump` bench prints the idle hold stage's drive against the top code's current (`idle_drive_ratio`)
for each mismatch sample. In the CI run of commit c2a7a5e it ranged from 1.34 to 2.37 at tt and 1.70 to
3.03 at ff_cold, but at ss_hot it fell to 0.902 in sample 3 and 1.208 in sample 4, against 1.51 in the
nominal run. In sample 3 the stage sank only 285 uA at vctrl 0.8 V with `idle` forced 150 mV above `cp`,
while it sourced 674 uA.

## Cause

At 0.8 V only the nmos pair of the stage works (the pmos pair is off above about 0.65 V at 1.14 V), so the
sink side had that pair's 10 uA alone, mirrored 64 times from a 0.25 by 0.13 um diode. The kit gives such
a diode about 22 mV of threshold mismatch at one sigma against its output, which at the diode's low
overdrive moves the mirrored current by a third. The source side had the same weakness at 0.4 V, where
only the pmos pair works, with a 0.5 um diode.

## Fix

Each pair's part now counts twice on the side where it works alone (the nmos pair into the sink side,
the pmos pair into the source side, with the opposing mirrors doubled as well so that the 2:1 dead zone
stays), and both output diodes are 1 um wide with 64 times that at the outputs.

Run by hand on the `pump` bench's hold-drive and top-code decks, with the 24 mismatch headers of the CI
run of commit 7e78f65 and the three nominal corners: the 1 um diodes alone raised the nominal sink at
ss_hot and 0.8 V from 472 to 550 uA and the weakest sample to 1.22 times the top code; with the doubled
parts the weakest of the 24 samples is 1.96 (ss_hot sample 3, sink at 0.8 V), 2.35 in the nominal run at
ss_hot. The `pump_static` bench, run by hand on the schematic pump at the nominal corners, kept the
one-sided trains within 3.26, 3.54 and 2.87 % of a short pulse's charge at tt, ss_hot and ff_cold (2.18,
3.26 and 3.27 % before, row `pump_one_sided`, at most 5 %), and the pump's supply rose by 11 to 13 uA.
The model's pump is still fitted to short pulses, so the fault stays partly open
(`review-DR-33` in `signoff/pending`).
