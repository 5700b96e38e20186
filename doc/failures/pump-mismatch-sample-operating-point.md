# pump: operating point lost in single mismatch samples at ss_hot and ff_cold

## Seen

After the PFD gained its five-stage outputs, sample 5 of the pump bench at ss_hot and at ff_cold stopped
in its first loop deck ("probe4: Transient op failed, timestep too small"), so `ref_spur` and
`static_phase_mismatch` went unmeasured there. Every node of the deck read NaN, and dynamic gmin, true
gmin and source stepping all failed. Guiding the tank nodes to vcc with `.nodeset` in place of holding them
with `.ic` cured sample 5, and then sample 3 at ss_hot failed in the same way.

## Cause

The loop decks load `vctrl` with the core at its quiet code, where the tail DAC is nearly off and the pair's
emitters hang on it. Which sample loses the operating point follows the draw, and the draw order moved when
devices were added to the PFD. Once one iterate goes wrong, the HBTs' self-heating sees a NaN power
("temperature limiting function received NaN") and every node follows.

## Fix

The loop decks with the core keep the tank guided to vcc and set `rshunt` to 1 TOhm, which gives every
node a path to ground: 1.5 pA at vcc, far below the pump's 10 nA leakage budget. The pump bench with its 8
samples then met `ref_spur` and `static_phase_mismatch` at ss_hot (-76.2 dBc, 21.41 ps) and ff_cold
(-79.2 dBc, 8.31 ps) (signoff sim pump, schematic).
