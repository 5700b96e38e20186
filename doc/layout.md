# Oscillator core layout

The oscillator core `osc_core` is the one drawn block of the PLL. It is drawn by the Magic script `layout/osc_core.tcl`, which places the kit's generators (cap_cmim, rppd, sg13_lv_nmos and sg13_lv_pmos) and the kit's npn13G2 cell from `sg13g2_pr.gds`, and draws every wire itself. `make draw` runs the script in batch from the project root and then `layout/add_extblock.py`, which adds the EXTBlock marker that Magic leaves out of its rppd cells, and `make layout` goes on to judge the drawn core alone with `signoff run signoff/core.toml`. The result is `build/layout/osc_core.gds`, which is never committed. `layout/render.py` renders it to `doc/osc_core_layout.png`.

The script reads the device sizes and nets from `analog/osc_core.sp`, so the drawing and the schematic cannot drift apart. `make draw` then extracts the drawn core with `signoff extract` and writes the netlist that every bench simulates, `build/layout/osc_core_merged.spice`, with `layout/merge_extracted.py`. The script writes each group of parallel MOS fingers with the same nets, model and sizes as one instance with the kit's `m`, drops the dummies whose terminals are all on `vss`, and keeps the `rfmode` varactor fingers, every resistor and every capacitor as extracted. It turns 1631 fingers into 82 instances and drops 320 dummies (`make draw` in the CI run of commit 5e8d241). The side of the fixed tank capacitor `xcf` is kept in the variable `xcf_side` at the top of the script, and the script stops if it differs from the schematic, since the capacitor is trimmed after extraction.

![osc_core layout](osc_core_layout.png)

## Floorplan

The tank lies at the top of the cell, with the coil outside it. `tank_p` and `tank_n` leave the top edge on TopMetal2 lines, 6 um wide and 190 um long, that run down the cell 43 um apart (centre to centre), mirror-symmetric about the cell's axis, to the collectors of the pair. The core stack holds these rows, from the top edge down:

| Rows | Contents |
|---|---|
| fixed capacitor | `xcf` on the axis, its top plate strapped to the `tank_p` line on TopMetal1 and its bottom plate to the `tank_n` line on Metal5 |
| bank, 4 rows | each bit's capacitors under the two lines, its switch on the axis with a substrate tap on each side, and its two plate resistors folded beside the capacitors; the switch's drain strips (`bank_p`) join on a Metal2 strap below it and its source strips (`bank_n`) on one above it, and each plate leaves on Metal4 on its own side |
| varactors, 4 rows | each group's coupling capacitors under the lines, its varactors outside them in an isolated p-well, and its feed resistors folded beyond the wells |
| coupling | `xc1` and `xc2` under the lines and the base resistors `xr1` and `xr2` between them |
| pair | `xq1` as eight npn13G2 cells left of the axis and `xq2` as eight cells right of it, in two rows of four, inside a substrate guard ring |
| tail DAC, 21 rows | 361 units of 7.2u/0.36u in common-centroid order directly below the pair, inside a ring of dummy units |

The support circuits stand in a second stack of rows right of the DAC, away from the tank: the tail reference and the tap string, the DAC switches, the code re-drivers, the band drivers and plate clamps, the plate dividers and tap filter resistors, the clamp and supply resistors, the plate and gate capacitors, the tap filter capacitors, and the bias and supply capacitors.

The DAC holds the 341 units of `xmt0` to `xmt4` and the 20 units of the gate-line diode `xmg` on a 19 by 19 grid. Each device's units are placed in pairs that are point-symmetric about the grid's centre, and the centre unit belongs to `xmt0`, so every device has its centroid at the centre of the array. The pairs are dealt out along the rows in proportion to each device's share, which spreads every bit over the array. A dummy unit with its gate, source and drain on `vss` stands at each end of every DAC row and in a row above and below the array, so every unit has the same neighbours. Each DAC row has substrate taps at both ends and between columns 4 and 5 and 13 and 14.

The emitters of each row of npn13G2 cells sit on a Metal3 bar, and each column drops on a 1.0 um Metal4 wire through both rows straight into the first DAC channel, so the tail return is a few micrometres long. The `tail` and `vss` spines are 3.0 um wide for the DAC's current. The collectors of each row and side share a Metal3 bus that rises to its TopMetal2 line through a via stack, and the bases of each side share a Metal2 bus.

Each varactor group shares an n-buried-layer well whose n-well ring carries a 1 um wide n+ tap on `vcc`. Inside it, each varactor's p+ guard ring, drawn 0.9 um from the device by the generator, is the p-well tap on `vctrl`. Magic extracts such a device as `sg13_lv_nmos` with its body on the isolated p-well's net, which matches the schematic's varactors (source, drain and body on `vctrl`) without any change. The kit's Magic extraction gives no capacitance for wells, so the junction of these p-wells to their isolation, which loads `vctrl`, is not in the extracted netlist. The eight wells cover about 1,600 um² in all.

## Wiring

Devices stand in rows, and every terminal is taken on its own vertical wire to a horizontal track of its net in the channel above or below its row. A net with terminals on both sides of a channel has one track between the two groups. The tracks of a net in different channels of the core stack are joined by a vertical wire of that net left of the stack, and those of the support stack by one right of it. A net in both stacks crosses below them on a track of its own, 1.5 um from its neighbours. `vctrl` takes the first track of its group, and its spine has the `vss` spine between it and the `vcc` spine, which keeps the supply's coupling into the control line to 28 fF. The tank lines, the pair's buses and the capacitors' via stacks are drawn apart from this scheme.

| Layer | Use |
|---|---|
| TopMetal2 | tank lines, 6 um wide |
| TopMetal1 | MIM top plates and their straps |
| Metal5 | MIM bottom plates |
| Metal4 | vertical wires joining the channels, capacitor terminals and emitter drops |
| Metal3 | channel tracks (1.0 um for `vss` and `tail`, 0.6 um for `vcc`, `vctrl` and `tail_bias`, 0.3 um elsewhere), collector buses and the emitter bar |
| Metal2 | terminal wires and the base buses |
| Metal1 | device terminals, resistor links and the taps |

## Ports

Every port of the subcircuit is labelled in the top cell with its schematic name.

| Port | Layer | Place |
|---|---|---|
| `tank_p`, `tank_n` | TopMetal2 | top edge, on the left and right line |
| `vctrl`, `vbase`, `vcc`, `vss` | Metal4 | top end of the net's vertical wire left of the core stack |
| `band0` to `band3`, `code0` to `code4`, `ibias`, `vvar`, `vdd` | Metal4 | top end of the net's vertical wire right of the support stack |

## Schematic changes for the layout

| Change | Reason |
|---|---|
| the seven `cw_*` wire loads removed | ideal elements fail LVS, and the extraction now gives the wiring |
| `xcvf` (36.5 um square) split into `xcvfa` and `xcvfb`, 25.81 um square each | a cap_cmim side stops at 30 um. The area is within 0.01 %, and the longer edge adds about 0.6 % of capacitance to this supply filter |

Every other device is drawn as it stands. LVS merges the parallel DAC units and the multi-cell devices by width and the series rppd segments by length, and drops the dummy units, whose terminals are all on `vss`. The long resistors are split into segments of at most 50 um, and the bank and varactor feed resistors into two folded segments.

## Results

Every figure below comes from the drawn layout and its extraction. The size, DRC, LVS and the fault come from `make draw` and `signoff run signoff/core.toml` in the CI run of commit 5e8d241; the capacitance table comes from `make draw` on commit 9bebd4a, before the tap filters were added.

| Item | Result |
|---|---|
| size | 405.2 x 586.77 um, `osc_core.area_um2` = 2.3776e+05 |
| DRC, kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| fault `core_via` | LVS fails in the planted copy, and passes on the clean one |

The capacitance that the extraction adds, summed over all of each net's capacitors:

| Net | Total |
|---|---|
| `tank_p` | 45.8 fF |
| `tank_n` | 46.9 fF |
| `base_p` | 17.3 fF |
| `base_n` | 17.4 fF |
| `tail` | 1157 fF |
| `vctrl` | 154 fF |

The wire loads that the schematic carried were 10 fF on each tank line, 3 fF on each base and 10 fF on the tail, so the extracted tank holds about 36 fF more on each side, which the trim of `xcf` (247 fF) takes up. Between the two plates of bank bits 0 to 3 the extraction finds 0.9, 1.8, 3.5 and 7.1 fF. In the first drawing, whose plate wires ran beside each other across the switch, it found 2.7, 5.9, 13.3 and 30.6 fF, in series with each bit's capacitors once its switch opened, and the bands spanned 75 % of the schematic's. Neighbouring control lines couple through their long parallel tracks, for example 111 fF between `band_n0` and `band_n1` and 267 fF between the DAC gate lines `gate3` and `gate4`.

## Merged netlist against Magic's

The `core_tone` bench of `signoff/core.toml` runs the core with the coil and the `core` bench's loads and bias for a settled transient in bands 0 and 15 at the safe code. It was run at tt on commit e76ea2d on both netlists, with `signoff sim signoff/core.toml core_tone --corner tt` and again with `-D merged=build/layout/osc_core_magic.spice`.

| Netlist | lv MOS | Band 0 | Band 15 | CPU |
|---|---|---|---|---|
| Magic's | 2021 | 7.3621 GHz, 666.94 mV | 8.3237 GHz, 1062.1 mV | 159.4 s |
| merged | 168 | 7.3621 GHz, 666.94 mV | 8.3237 GHz, 1062.1 mV | 20.4 s |

The two agree to every printed digit, because `m` is exact. Summing the fingers into `ng` instead is not exact, since the kit's fringe term goes as 1/`ng`, and the kit simulates `rfmode` devices finger by finger, so the varactor fingers are kept as extracted.

Resistance is not extracted (parasitics "c"). Electromigration, antennas and density are not checked.
