# pump: idle hold stage weak under mismatch at ss_hot

## Seen

The `pump` bench prints the idle hold stage's drive against the top code's current (`idle_drive_ratio`)
for each mismatch sample. In the CI run of commit c2a7a5e it ranged from 1.34 to 2.37 at tt and 1.70 to
3.03 at ff_cold, but at ss_hot it fell to 0.902 in sample 3 and 1.208 in sample 4, against 1.51 in the
nominal run. In sample 3 the stage sank only 285 uA at vctrl 0.8 V with `idle` forced 150 mV above `cp`,
while it sourced 674 uA.

## Cause

The stage's weaker side sets the ratio. Its input pairs on `vbn` and `pbias` carry a mismatch offset that
comes straight off the 150 mV by which the drive run forces `idle`, and at ss_hot the sinking side has the
least headroom at the top of the `vctrl` range, so an unlucky sample loses most of its sink current there.

## Fix

Not made yet. The sinking side needs more current or more area in its input pair, and the `pump` and
`pump_static` benches must show the ratio above 1.25 at every sample and corner before the fault is closed
(`review-DR-33` in `signoff/pending`).
