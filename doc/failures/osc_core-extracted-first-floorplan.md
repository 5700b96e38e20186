# Start-up gain of the first drawn core

On the first floorplan of the drawn core, whose bank, varactor and base resistors sat at the far ends of
the net spines, the `core` bench gave a start-up gain of 2.55 at the safe code at `tt` (extracted layout,
fixed capacitor of 266 fF), against 6.23 on the schematic. Bit 0 of the bank moved the resonance by 4 MHz
instead of 55 MHz, and the resonances fell by 9 to 16 %.

Each base carried about 190 fF of wiring (88 fF to the other base, 53 fF to a clamp net), against its
150 fF coupling capacitor, so the share of the opposite swing at each base fell by about half. Each bank
plate carried 160 to 200 fF, which stayed in series with the bank capacitor when its switch opened.

The resistors were moved beside the tank so that these nets stay off the far spines. With the fixed
capacitor at 242 fF the `core` bench then gave 5.93 at `tt`, and at the 217 fF that centres the band plan
it gives 6.08 at `tt` and 3.92 at `ss_hot` over bands 0 to 14 (extracted layout). The bank steps came back
to about 75 % of the schematic's, so the band plan is narrower than on the schematic.
