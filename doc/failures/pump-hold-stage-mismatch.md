# pump: idle hold stage weak under mismatch at ss_hot

## Seen

The `pump` bench prints the idle hold stage's drive against the top code's current (`idle_drive_ratio`)
for each mismatch sample. In the CI run of commit c2a7a5e it ranged from 1.34 to 2.37 at tt and 1.70 to
3.03 at ff_cold, but at ss_hot it fell to 0.902 in sample 3 and 1.208 in sample 4, against 1.51 in the
nominal run. In sample 3 the stage sank only 285 uA at vctrl 0.8 V with `idle` forced 150 mV above `cp`,
while it sourced 674 uA.

## Cause

Found with the `pump` bench's hold-drive and top-code decks, run by hand on the 24 mismatch headers of the
CI run of commit 7e78f65 with the output diodes widened and the pairs' parts changed one at a time: at the
ends of the `vctrl` range the weak side's 10 uA comes from one input pair alone (the nmos pair above about
0.65 V on the sink side, the pmos pair below about 0.5 V on the source side), mirrored 64 times from a
0.25 or 0.5 um output diode. The kit gives the 0.25 um diode about 22 mV of threshold mismatch at one
sigma against its output, which at its low overdrive moves the drive by a third.

## Fix

Not made yet. A first fix (commit c7de1ed) counted each pair's part twice on the side where it works alone
and widened both output diodes to 1 um with 64 times that at the outputs. In its CI run the `pump` bench
gave at least 1.96 times the top code's current over the 24 samples, and `pump_static` kept the one-sided
trains within 3.26, 3.54 and 2.87 % at tt, ss_hot and ff_cold. But at tt the `compare` bench's large-signal
pump gain fell from 0.941 (CI run of commit 7e78f65) to 0.624, the settled lead from -0.17
to -13.37 ps, and its phase step error rose to 33.98 % against the 20 % of `model_agreement`, while it came to
13.47 and 13.43 % at ss_hot and ff_cold. The likely cause, not yet checked by a run, is that the stronger
stage already conducts during the short lock pulses at tt and takes part of their charge, so its dead zone
needs room against those pulses and not only the drive. The change was undone (commit f5966d8). A fix must
show the ratio above 1.25 at every sample and corner and leave the `loop` bench's figures unchanged before the
fault is closed (`review-DR-33` in `signoff/pending`).
