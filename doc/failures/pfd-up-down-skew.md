# pfd: up and down pulses of different width

## Seen

The first PFD drove up and upb with 3u/4u inverters and dn and dnb with 1.5u/2u ones. With fb from a
`tspc_div4` and the pump at code 6, the zero of net pump charge lay at -14.1 ps at `tt`, -29.7 ps at
`ss_hot` and -4.0 ps at `ff_cold` (`pump` bench, schematic, no mismatch), so `ss_hot` missed the 25 ps of
the specification before any mismatch. In the `pfd` bench the low pulse of upb was 33.5, 53.2 and 22.0 ps
wider than the high pulse of dn.

## Cause

The two sides reached the pump through drivers of different strength into different gate loads, and the
reset gate's pmos stack took up and down in a fixed order. Their pulse widths therefore parted with the
corner, most at `ss_hot`, where the reset pulse is longest.

## Fix

The up and down paths are alike device for device. Each output drives the gate of the pump switch it
steers and a dummy of the switch on the other side (10 um nmos on up and upb, 20 um pmos on dn and dnb),
and the reset stack is split into two halves with the inputs in swapped order. The p/n ratio of 2.5 in the
output drivers centres the zero of net charge over the corners at 0.77, -4.18 and 3.84 ps (`pump` bench,
no mismatch), and the width differences are 3.9, 14.8 and -1.6 ps (`pfd` bench).
