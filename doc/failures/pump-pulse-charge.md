# pump: short pulses deliver twice the charge of the phase error

## Seen

The `cycles` bench at tt (band 9, code 18, icp 6, schematic) starts the whole transistor loop in lock with
the reference 79 ps ahead of the first feedback edge. Over its ten cycles the pump put 354 fC into the
filter, against 183 fC for its static 443 uA times the 412 ps sum of the measured phase errors, so
`correction` is 1.94 against at most 1.5. Cycle by cycle the charge was that of the phase error plus 40 to
50 ps of pump current at large errors and about 20 ps near zero error. The same start with the feedback
81 ps ahead of the reference instead, in a run outside the bench, gives 0.94, so the excess comes with
the long UP pulses. The bench gives 2.72 at ss_hot and 1.57 at ff_cold.

## Cause

A run of the first three cycles with the pump's inner nodes saved shows two effects.

- The UP pulse at the pump's switches outlasted the DN pulse by the phase error plus 41 ps in the first
  cycle and plus 24 to 26 ps in the next two, because UP fell 37 to 41 ps after DN at the end of every
  reset. The PFD drives `up` and `upb` into two 20 um pmos switches and `dn` and `dnb` into two 10 um
  nmos switches through identical outputs, so the UP edges are the slower ones.
- While the UP pair changes over, both switches are partly off, and the source node `up_src` charges
  from 0.80 V to 0.96 V on the rising edge and to 1.05 V on the falling one. That charge then runs into
  `cp`, with peaks of 670 uA against the static 443 uA.

## Fix

The PFD's four outputs were given the same load, a pump switch of each type (see "pfd: up and down pulses
of different width"). That brought the correction to 1.477 at `tt`, 1.36 at `ff_cold` and 1.725 at
`ss_hot`, and two further causes then showed. The late side's pulse lost width in the PFD's output stages
(see "pfd: the late side's pulse cut short by the reset"), and the replica amplifier moved the up source
after every pulse (see "pump: the replica amplifier moves the up source after every pulse"). With both
fixed, the correction is 0.988 at `tt`, 1.072 at `ss_hot` and 0.936 at `ff_cold` (`cycles`, schematic),
and the excess over the ten cycles stays within -10.3 and 8.7 ps of pump current a cycle at every corner.
The changeover of the up steering pair was left as it is.
