# osc_core: varactor tap bias noise on the gates

## Seen

In the CI run of commit 610ad9f the `noise` bench gave the varactor taps 0.358, 0.289 and 0.325 ps of
the 0.960, 0.773 and 1.150 ps jitter estimate at tt, ss_hot and ff_cold (extracted core). A `.noise` run
of the bias block and the core's schematic at tt put 102 nV/√Hz at 1 MHz on `vvar` and 214 nV/√Hz on tap 2.

## Cause

The string's 10 uA came through short mirrors, and the taps reached the varactor gates through 20 kOhm
alone, so the flicker of `xmsn`, the thermal noise of the string's PMOS mirror and the noise of `vvar`'s
31 kOhm source went straight onto the gates and into the frequency.

## Fix

Each tap now reaches its varactors through 319 kOhm and 1.35 pF, every mirror of the string but `xmsn` is
2 um long, and `vvar` is fed with 40 uA through 7.8 kOhm, which brings its source impedance from about
34 to 8.6 kOhm at tt (`bias` bench, schematic). `xmsn` keeps the DAC unit's 0.36 um, because it copies
the tail reference's diode. At that diode's gate voltage a 2 um device carried 0.169, 0.147 and 0.196 of
the short copy's current at tt, ss_hot and ff_cold (operating points of the two devices alone). With the filters the taps give 0.087, 0.078 and 0.078 ps of 0.843, 0.699 and
1.068 ps (`noise` in the CI run of commit c2a7a5e, extracted core). The largest source is now the bias block's current into the tail.
