# pump: preset oscillates with the sources on

## Seen

Once the sources stayed on through preset, vctrl oscillated between 0.53 and 0.67 V with a period of about
550 ns after a preset step to 0.6 V. With that fixed, a step of vpre from 0.4 to 0.8 V drove vctrl to
0.94 V before it settled. Both are from transients of the schematic at `tt`, run by hand.

## Cause

During preset idle and cp are one node. The replica amplifier moved vbp to keep mid at cp, which changed
the up current into that same node, and the follower and the replica loop fought each other. After the
amplifier was given vpre instead of cp, a step of vpre made it slew vbp to move mid across the Miller
capacitor, and for that time the up sources delivered several times the down current into cp.

## Fix

The replica amplifier takes vpre during preset, through a 100 kOhm rppd and 2 pF, so that it moves over
about 200 ns and the follower can absorb the difference. The peak after the 0.4 to 0.8 V step is now
0.785 V and the preset settles as before. At release the amplifier's input passes from the filtered vpre to
cp, which the follower has held at vpre.
