# Loop bring-up

The loop was first closed on behavioural stand-ins (`benches/standins.sp`): a phase-domain oscillator of
280 MHz/V through 8 GHz at 0.6 V, smooth CML and CMOS clocks at the divided phase, an XSPICE tristate PFD
with a 150 ps reset, a 360 uA pump and an ideal filter. The blocks were then swapped for their transistor
subcircuits one at a time, from the filter back along the loop to the oscillator, and the loop was run at
`tt` after each swap with the start procedure of the `lock` bench. The stand-ins stay in the benches and
are never part of a product netlist.

Each row below is `make swap STAGE=n` at `tt`, from the schematic, with every earlier block still on
transistors. The power column counts the transistor blocks alone. The last row is the `lock` bench, where
the PFD joins and the loop is the product's hierarchy in `analog/pll_top.sp`.

| Stage | Block added | Starting error (MHz) | Wander (ps) | Mean phase error (ps) | Ratio | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | none, all stand-ins | 0.00 | 0.42 | -3.06 | 32 | 0 | 6 |
| 1 | `loop_filter` | 0.00 | 0.44 | -3.02 | 32 | 0 | 8 |
| 2 | `pump` and `bias` | 0.00 | 0.04 | -3.38 | 32 | 1.09 | 114 |
| 3 | `tspc_div4` | -0.01 | 0.03 | -3.47 | 32 | 1.20 | 201 |
| 4 | `cml2cmos` | 0.00 | 0.03 | -3.48 | 32 | 1.50 | 195 |
| 5 | third `cml_div2` | 0.01 | 0.02 | -3.46 | 32 | 3.05 | 214 |
| 6 | second `cml_div2` | 0.00 | 0.06 | -3.46 | 32 | 5.46 | 225 |
| 7 | first `cml_div2`, I/Q and WCK buffers, peak detector, comparators | 0.00 | 0.04 | -3.39 | 32 | 23.3 | 286 |
| 8 | `osc_core` and `coil_pi` | -0.13 | 0.14 | 4.33 | 32 | 28.5 | 425 |
| lock | `pfd` | -0.11 | 0.09 | -9.74 | 32 | 28.6 | 597 |

Three swaps failed on the first try and are described in `doc/failures/`: the divider's clock load that
moved the feedback edge on alternate cycles (`tspc_div4-state-dependent-load.md`), the forced vctrl of the
frequency search that missed the oscillator's own operating point (`loop-forced-vctrl.md`), and the slow
feedback edge that skewed the transistor PFD (`loop-slow-feedback-edge.md`). The table shows the runs after
those fixes.
