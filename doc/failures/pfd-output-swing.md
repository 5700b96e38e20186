# pfd: outputs too slow for the reset pulse once the dummies were on

## Seen

With the four output drivers made alike at 3u/4u and a dummy pump switch on each output, up reached only
0.69 V and dn 1.09 V during the reset pulse at zero offset. This is from a transient of the schematic at
`tt` with fb from a `tspc_div4` and the real pump and filter.

## Cause

Each output now carries 20 um of pmos and 10 um of nmos gate. The 1u/2u buffer after the flip-flop drove
the output drivers of upb directly and those of up through a 0.5u/1u pass gate, so the edges took longer
than the 110 to 150 ps of the reset pulse and the pulses were cut off before they reached the rails.

## Fix

A 2u/4u buffer after each flip-flop feeds an inverter and a pass gate of 2u/4u, which drive 4u/10u output
drivers. Every output swings rail to rail at every corner. The PFD draws 196 uA at `tt` instead of 139 uA
(`pfd` bench, schematic).
