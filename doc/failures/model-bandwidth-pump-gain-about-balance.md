# model: the loop's bandwidth above 6 MHz with the pump's gain about its balance

## Seen

With the pump's gain taken as its charge slope between two runs 10 ps either side of its balance, at each
lock point, and references from 245 to 255 MHz in 1 MHz steps, the loop equations gave 6.567 MHz with
fast transistors at 105 C and the upper supplies (lock point 0.8 V, 247 MHz, gain counts 2 low, `icp`
10) and 6.033 MHz at ff_cold, above the 6 MHz of the bandwidth row (`signoff sim signoff/pll.toml
bandwidth --corner ff_cold --at temp=105` and `signoff sim signoff/pll.toml model --corner ff_cold` on
commit e1a9b05, model with the extracted core). At ff_cold the model had given 4.180 MHz with the secant
from the settled phase to 100 ps beyond it, and it had run only at the three corners and at references of
245 and 255 MHz.

## Cause

The gain step held Icp·Kvco at 250 uA times 403.2 MHz/V of static pump current. About its balance the
pump gives 1.04 to 1.08 times its static current per unit of phase at tt, 0.94 to 1.06 at ss_hot, 1.10 to
1.12 at ff_cold and 1.08 to 1.19 at ff and 105 C (`pump_slope_gain_*` in the runs above). Near the balance
the reset cuts the late side's pulse before the PFD's outputs and the pump's switches have settled, so the
difference of the pulse widths grows faster than the phase: at ff and 105 C, 0.6 V and `icp` 9 it moved by
28 ps for 20 ps of phase, and the UP charge by 1.5 times its static current per unit of phase. That was
read from two runs of the bench's balance decks with the four steering switches metered, run by hand.

## Tried and left out

- Two inverters between the PFD's reset gate and its flip-flops, which lengthen the reset by about two
  gate delays. In the same hand runs the slope fell to 0.81 to 0.96 of the static current over the four
  conditions and three lock points, a spread about as wide as before at a lower mean. A longer reset also
  widens the static phase that mismatch gives in proportion, and that row stands at 21.79 ps against 25 ps
  at ss_hot (`pump` bench, CI run of commit 5e8d241).
- The up outputs' drivers of the PFD sized for fast falling edges (8 um nmos, 6 um pmos), so that the
  up steering pair makes before it breaks: the slope at ff and 105 C went from 1.178 to 1.159 of the
  static current.

## Fix

The gain step's target is now 250 uA times 355.2 MHz/V: `icp` is the number of k from 0 to 14 with
D (217 + 14k) < 21825, in `rtl/pll_ctrl.sv`, `benches/loop.py` and the logic's testbench. The loop
equations were evaluated again by hand from the fits of four runs (the oscillator, the pump's currents at
every code and lock point, its slopes at two codes, and the core) for targets from 19819 to 24774. Every
case at the three corners and at ff and 105 C lay within 4 to 6 MHz for targets from 21603 to 22049, and
21825 is the middle of that span. In the CI run of commit 3cade75 (clean clone, empty HOME, SIGNOFF PASS) the
cases gave 4.161 to 4.911 MHz at tt, 4.079 to 4.979 MHz at ss_hot, 4.269 to 5.383 MHz at ff_cold and 4.586
to 5.772 MHz at ff and 105 C, with phase margins of at least 57.49 deg, and the pump's slopes were 1.04 to
1.08, 0.95 to 1.07, 1.11 to 1.12 and 1.10 to 1.20 times its static current. The whole transistor loop's
step then differed from the model's by 10.38 to 12.26 %, and the jitter estimate at ff_cold came to
1.154 ps, against 1.070 ps in the CI run of commit 5e8d241, inside the 1.2 ps of the stretch row.
