# pump: bias disturbed when idle collapses

## Seen

With up held on and down steered to idle, the up current fell by up to 42 % (code 15) about 10 ns after
idle collapsed, was still 31 % low at 20 ns and took 60 ns to come within 5 %, while iref, the cascode
gate, dropped by 120 mV and vbn by 24 mV. At code 0 the up current was 17 % low at 10 ns and 21 % at
20 ns, and took 31 ns. This is from a transient of the schematic at `tt` with cp held at 0.6 V, run by
hand. With 0.5 ns pulses every 4 ns instead, every pulse after release stays within 2.5 % of its settled
charge (the waveforms of the `pump_static` release run at `tt`).

## Cause

The follower supplies about 120 uA at most, so a down current of 175 to 350 uA steered to idle for longer
than a few ns pulls idle and dn_src to the rail. The down cascodes then enter the triode region, and the
extra channel charge of 210 fingers, over 100 fC, is drawn from iref, which also biases the replica's
cascodes. The plain down source on a diode-fed vbn that came before, with the same hold capacitor,
disturbed the up current by only 3 % in the same case, because no node of its bias carried that much
channel.

## Fix

Larger hold capacitors on iref and vbn (4 pF each) halved the dip but slowed its recovery, and a separate
gate line for the output cascodes through 5 kOhm did not help, because the charge still came from iref.
The pump now has an idle hold stage that sources and sinks 1.5 to 2.7 times the top code's current at
each corner, from its own pairs on vbn and pbias, with 12.5 pF on idle. Through one-sided trains of 0.5,
2 and 4 ns pulses at every code the charge per pulse stays within 3.27 % of a lone short pulse's
(`pump_static`, row `pump_one_sided`, at tt, ss_hot and ff_cold on the schematic).
