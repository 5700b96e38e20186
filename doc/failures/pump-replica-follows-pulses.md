# pump: the replica amplifier moves the up source after every pulse

## Seen

With the PFD's late pulse restored (see "pfd: the late side's pulse cut short by the reset"), the
`cycles` bench at `ss_hot` still gave a correction of 1.322 (schematic). The excess charge was 3.8 ps of
pump current in the first cycle and grew to 32 ps in the sixth, although the phase error fell over the
same cycles. Before the PFD change it had grown the same way, from 27 to 57 ps.

## Cause

The replica amplifier holds mid at cp by moving vbp, and mid can follow cp only through vbp. Every pump
pulse steps cp across C2, so the amplifier moved vbp after each pulse and the up source with it, and a run
of like pulses during a phase correction added up. The up current then exceeded the down current for the
following cycles, which the phase error does not account for.

## Fix

cp reaches the amplifier through the same 100 kOhm rppd and 2 pF filter (about 200 ns) that vpre uses
during preset, so the amplifier follows the slow movement of cp and ignores the pulses. The correction at
`ss_hot` is 1.072, and the excess stays between -1.4 and 8.7 ps over the ten cycles (`cycles`, schematic).
`pump_static` at `tt` still gives an up against down mismatch of 0.022 % and a release time of 0 ns.
