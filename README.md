# viewtank-pll

viewtank-pll is an integer-N charge-pump PLL for IHP SG13G2 that multiplies a 245 to 255 MHz reference by
32. It delivers the 7.84 to 8.16 GHz write clock (WCK) of a graphics-DRAM PHY and quadrature strobe clocks
at half that rate. The oscillator is an npn13G2 cross-coupled pair on an LC tank whose bases are
AC-coupled and biased apart from the collectors, tuned by a 16-band cap_cmim bank and eleven staggered MOS
varactors a side, with a 5-bit tail-current DAC that the control logic sets to the lowest code whose swing
lands in the peak detector's window. The pump current is set by a linear 4-bit code, 0.7 to 1.4 of 250 uA.
Every block is a hand-written ngspice subcircuit on the kit's lv MOS, npn13G2, rppd, rsil and cap_cmim
devices.

```
ref ─┬─► pfd ─► pump ─► loop_filter ─► vctrl ─► osc_core + coil_pi ──► cml_buffer ─► wck_p/n
     │   ▲  └► phase_ok                            │  │
     │   │                                         │  └► peak_detector ─► comparator x2 ─► swing_lo/hi
     │   │                                         ▼
     │   │                                cml_div2 (8 → 4 GHz, I and Q) ─► cml_buffer x2 ─► i_p/n, q_p/n
     │   │                                         ▼
     │   │                                cml_div2 (4 → 2) ─► cml_div2 (2 → 1) ─► cml2cmos ─► tspc_div4 ─┐
     │   └───────────────────────────── fb (250 MHz) ◄─────────────────────────────────────────────────┘
     │                                                              fb ─► tspc_div4 ─► clk_cnt
     └─► tspc_div4 ─► clk_ctl (62.5 MHz)
bias: bandgap-referenced currents, vbase, vvar, ithr and the preset voltage vpre
```

## Results

Every figure below was printed by the named bench in the CI run of `.ci/run` on a clean clone of commit
7bae998 with an empty HOME, which took 100 minutes on eight cores. Its specification rows ended OPEN, 52 of
56 met and the other 4 pending, but the run ended in SIGNOFF FAIL because the `filter_resistor` fault's
`model` run at ff_cold reached its 30-minute limit in the cold start. The cold start has since moved to
gear integration, and the CI run of commit 82bddd6 passed in 83 minutes. The oscillator core has since
been drawn (see "Drawn core" below), which removed its `cw_*` wire loads from the schematic. In the CI run
of commit 1a1c440 that followed, the whole transistor `lock` run at tt no longer settled within its
window (0.525 ps between the last two 10-cycle means, against 0.5 ps), so its four rows are listed as
unmet in `signoff/pending`, and the `model` bench stopped at ss_hot in its static pump deck. That deck is
now run a second time with a 1 TOhm shunt on every node when its operating point fails, and a `model` run
at ss_hot on commit 5322888 then gave 5.56 MHz and 64.7 deg (model fitted to the schematic). The other rows below have not been updated from that run. `signoff/pll.toml` still simulates the core's schematic, so transistor
figures come from the schematic. Model figures come from the behavioural loop fitted at each corner to
transistor runs of the schematic, and logic figures from the RTL in Icarus. Where a row is judged at three
corners, the worst corner is given.

| Row | Specification | Result | Source | Bench, corner |
|---|---|---|---|---|
| Lowest frequency of band 0 | at most 7.84 GHz | 7.722 GHz | schematic | `vco`, ff_cold |
| Highest frequency of band 15 | at least 8.16 GHz | 8.324 GHz | schematic | `vco`, ss_hot |
| Overlap of adjacent bands | at least 25 % | 56.8 % | schematic | `vco`, ss_hot |
| Start-up gain at the safe code 10 | at least 3 | 3.64 | schematic | `vco`, ss_hot |
| Reference spur with mismatch, 8 samples | at most -42 dBc (stretch -45 dBc) | -76.2 dBc | schematic | `pump`, ss_hot sample 5 |
| Static phase of zero pump charge with mismatch, 8 samples | at most 25 ps | 21.41 ps | schematic | `pump`, ss_hot sample 2 |
| Closed-loop bandwidth, worst of 18 cases | 4 to 6 MHz | 4.55 to 5.51 MHz | model | `model`, ff_cold and ss_hot |
| Phase margin, worst of 18 cases | at least 55 deg | 63.0 deg | model | `model`, ff_cold |
| Lock after calibration done, cold start | at most 4 us | 1.152 us | model with RTL | `model`, ss_hot |
| Tail code chosen less lowest passing code | 0 | 0 | model with RTL | `model`, every corner |
| Phase step, model against transistors | at most 20 % | 8.04 % | model and schematic | `compare`, ss_hot |
| Settling run, wander over the last 10 cycles | at most 2 ps | 0.331 ps | fitted oscillator, schematic PFD, pump, filter | `settle`, tt |
| Settling run, static phase error | at most 25 ps | 4.47 ps | fitted oscillator, schematic PFD, pump, filter | `settle`, ss_hot |
| Wander over the last 10 reference cycles | at most 2 ps | 0.450 ps | schematic | `lock`, tt |
| Oscillator cycles per feedback cycle, whole loop | exactly 32 | 32 | schematic | `lock`, tt |
| Static phase error, whole loop | at most 25 ps | 3.01 ps | schematic | `lock`, tt |
| Total power, both rails, locked | at most 36 mW | 29.25 mW | schematic | `lock`, tt |
| Oscillator cycles per feedback cycle, ten cycles from lock | exactly 32 | 32 | schematic | `cycles`, every corner |
| Pump charge against the correcting charge | 0.5 to 1.5 | 0.936 to 1.058 | schematic | `cycles`, ff_cold and ss_hot |
| Failed checks of the logic's testbench | 0 | 0 of 189 | RTL | `logic` |
| Output bits unknown after reset | 0 | 0 | RTL | `logic` |
| Jitter, logic timing and routing | see the specification | not built | | listed in `signoff/pending` |

The bandwidth and margin are the worst over lock points at 0.4, 0.6 and 0.8 V, references of 245 and 255
MHz and gain counts 2 off either way, each case with the `icp` that the logic's gain step chooses from its
counts. The bandwidth farthest from 5 MHz is 5.51 MHz at ss_hot (0.6 V, 255 MHz, count 2 low, `icp` 10)
and the least is 4.55 MHz at ff_cold (0.4 V, 245 MHz, count 2 high, `icp` 6). The cold start runs the
control logic through d_cosim around the Verilog-A oscillator, the averaged phase detector and pump and
the filter's own netlist, from reset to lock, and chooses the band and code that the transistor
calibration chose at every corner (band 8 code 15, band 12 code 19 and band 3 code 12). `doc/model.md`
describes the model, `doc/settle.md` the settling run and `doc/control_logic.md` the logic.

![model cold start at tt](doc/model_cold_start_tt.png)

The whole transistor loop in `lock` chooses its band and tail code by the logic's rules with its own
oscillator runs and the real peak detector (band 8, code 15, `icp` 6 at tt). Settled open
runs of 20 ns with the dividers held preload the filter to the vctrl of 32·fref (0.6385 V, settled
starting error -0.21 MHz) and the varactor bias network to its operating point, and the reference is
placed 20 ps ahead of the first feedback edge. The run fails when the mean phase error of its last ten
cycles differs from that of the ten before by more than 0.5 ps; it moved 0.471 ps. The wander is that
of a noiseless transient and is not random jitter. `cycles` runs ten reference cycles on transistors from
lock at every corner, with a phase error near 80 ps, and judges the count and the pump's correction.
`compare` starts the same whole transistor loop in lock at every corner, places the reference 100 ps
ahead and compares the phase error over 200 ns with the model's. The transistor loop has not settled
within those 200 ns, so its settled value is taken as the offset that matches the model's trajectory in
the mean. `lock` took 2054 CPU seconds in the CI run and `compare` up to 2027 at ff_cold.

![lock transient](doc/lock_tt.png)

![tuning curves at tt](doc/tuning_tt.png) ![tuning curves at ss_hot](doc/tuning_ss_hot.png)
![tuning curves at ff_cold](doc/tuning_ff_cold.png)

The cold start, the lock transient and the tuning curves above were drawn by `doc/plots.py` (`make plots`)
from the `model` and `lock` runs at tt and the `vco` runs at each corner of that CI run; the grey band is
the output range of the specification.

The project's own rows, from the same CI run:

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| Filter in the hand loop, bandwidth and margin | 4 to 6 MHz, at least 55 deg | 5.00 MHz, 65.0 deg | `filter`, tt |
| `phase_ok` at -200, +200 ps and at -300, +300 ps | 1 inside, 0 outside | as required | `pfd`, every corner |
| UP against DN current, all 16 codes | at most 2 % | 0.117 % | `pump_static`, ss_hot |
| Pump code linearity | at most 0.25 step | 0.043 step | `pump_static`, ss_hot |
| Icp within 5 % after preset release | at most 20 ns | 5.41 ns | `pump_static`, ss_hot |
| Least Vce in the first divider, tank drive | at least 0.3 V | 0.468 V | `divider`, ss_hot |
| First divider I/Q error | at most 3 deg | 0.93 deg | `divider`, ss_hot |
| First divider input, a side | at most 25 fF | 22.35 fF | `divider`, ss_hot |
| Detector trip points against 0.7 and 0.9 V, loaded tank | within 15 mV | -9.1, -11.3 mV | `peak`, ff_cold |
| Drift room of the lock vctrl, -40 to 105 C both ways | at least 0 mV | 20.0 mV | `vco`, ss_hot |
| Swing at the safe code | at most 1200 mV | 804.6 mV | `vco`, ff_cold |
| DAC saturation margin at code 31 | at least 50 mV | 67.3 mV | `vco`, ss_hot |
| lv MOS stress at the calibrated code | at most 1.32 V | 1.274 V | `vco`, ff_cold |
| Sideband from 20 mV of 62.5 MHz ripple on the band bits' supply | at most -60 dBc | -82.4 dBc | `vco`, ss_hot |

The detector's trip points at ss_hot are +8.8 and +11.0 mV, so the thresholds sit centred between ss_hot
and ff_cold. Further figures of the `vco` runs: the oscillator gain at 0.6 V is 402.4, 383.2 and 412.4
MHz/V at tt, ss_hot and ff_cold, within 4.65 % of its mean over 0.4 to 0.8 V (ss_hot), and the frequency
moves by 7.55, 6.15 and 4.22 MHz from the safe code to the calibrated code.

Known limits of the present design:
- The pump's idle follower sources or sinks about 120 uA, so the idle node collapses during long one-sided
  pulses. A class-AB follower that holds it lost the loop decks' operating point and is not taken yet.
- The detector's trip points miss the window by 16.5 and 17.8 mV at the fast process and 105 °C, outside
  the three corners (a `peak` run at ff_cold with the temperature set, not part of CI).
- The PFD draws 263 uA at tt, over the 0.25 mA planned for it, because of the five-stage outputs
  that keep the late pulse's width.
- The CI run took 100 minutes against the 30 it aims at, 30 of them in the fault that timed out. The whole transistor `lock` run at tt and
  the three `compare` runs each take about half an hour of one core, and the planted faults rerun `vco`
  and `model` at every corner after them.

## Drawn core

`osc_core` is drawn by the Magic script `layout/osc_core.tcl` and judged alone by `signoff/core.toml`,
with the coil's pi model and modelled buffer, detector and divider loads outside the cell
(`benches/core.py`). `doc/layout.md` describes the floorplan. The figures below come from the drawn layout
and its capacitance extraction, in a run of `signoff run signoff/core.toml` on the commit that added them.

| Row | Limit | Result | Source | Bench, corner |
|---|---|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 | drawn layout | `drc` |
| LVS, Magic and netgen | match | match | drawn layout | `lvs` |
| Start-up gain at the safe code, least over the bands | at least 3 | 3.707 (5.745 at tt, 8.726 at ff_cold) | extracted layout | `core`, ss_hot |
| Area | reported | 428.66 by 544.89 um | drawn layout | `lvs` |

The planted fault `core_via` leaves out the via between the fixed capacitor's bottom plate and the
`tank_n` line, and LVS fails on it. The extracted core holds 1648 lv MOS, one for each finger of the tail
DAC, against 76 devices in the schematic. A transient of the `vco` bench runs about 15 times slower on it,
and the bench reached its 30-minute limit at tt and ss_hot, so the range rows are not yet judged on the
extracted core and the fixed capacitor stays at the schematic's 266 fF. Band 0 at the safe code
resonates at 7.24 GHz on the extracted core at tt (`core` bench). The extraction adds about 48 fF to each
tank line against the 10 fF wire load that the schematic carried, and the bank's steps fall to about 75 %
of the schematic's.

![osc_core layout](doc/osc_core_layout.png)

## Blocks

| Cell | Function | Supply at tt | Bench |
|---|---|---|---|
| `osc_core` | npn13G2 pair, 16-band bank, staggered varactors, tail DAC; safe code 10 | | `vco` |
| `coil_pi` | 0.8 nH centre-tapped coil, pi model, Q from `coil_q` | | `vco` |
| `cml_div2` | master-slave ÷2 with HBT latches over an NMOS clock pair |  | `divider` |
| `cml2cmos` | 1 GHz CML to CMOS, preamplifier into AC-coupled self-biased inverters | | `tspc` |
| `tspc_div4` | two TSPC ÷2 stages with reset, buffered clock input | | `tspc` |
| `pfd` | tristate PFD, identical UP and DN paths, and the ±250 ps window detector | 263 uA | `pfd` |
| `pump` | cascoded 4-bit linear DAC sources, steered, replica-biased UP, hold capacitor on `vbn`, preset follower | 236 uA and Icp | `pump_static`, `pump` |
| `loop_filter` | R1 6.8 kOhm, C1 30 pF, C2 0.8 pF, R3 2 kOhm, C3 0.3 pF | | `filter` |
| `cml_buffer` | AC-coupled HBT CML stage into the PHY's 150 fF |  | `buffer` |
| `peak_detector` | emitter followers through 1 kOhm onto an RC mean, against a replica | 0.21 mA | `peak` |
| `comparator` | StrongARM and latch, clocked on the falling edge | | `comparator` |
| `bias` | current-mode bandgap, 20 uA outputs, vbase, vvar, ithr, vpre |  | `bias` |

`pll_top` has two resets: `por_n` for the reference divider and `div_rstb` for the feedback and count
dividers. Supply currents are those printed by the named bench at tt in the CI run named above, from the schematic; the others are printed in the CI log.
`analog/pll_top.sp` holds the hierarchy and is included by the loop benches. Each block's failures on the
way are kept in `doc/failures/`, the loop's bring-up from behavioural stand-ins is in
`doc/loop_bringup.md`, and the design review's findings, with the run that covers each, are in
`doc/design_review.rst`.

## Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator,
Yosys, OpenROAD, Magic, KLayout and netgen, GNU make, Python 3 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command. `.ci/tools` checks each of them and stops with its name when one
is missing. `signoff` supplies each bench with the kit's models at the corner and with the cells'
netlists, and judges every figure against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. What is open stands in `signoff/pending`.

## Set-up

```
make loop            # lock at tt, the settling run and ten cycles from lock; CORNER=ss_hot or ff_cold
make test            # the measurement code's tests
```

Both set up `build/venv` from `requirements.txt` on first use. `make benches CORNER=x` runs the block
benches, `make model CORNER=x` the behavioural loop model and its phase step against the transistor loop,
`make logic` the control logic's testbench and reset test, `make swap STAGE=n` the loop with the first n
blocks on transistors and the rest behavioural, `make plots` redraws the figures above from the last
sign-off run, and `make signoff` runs the whole sign-off. `make logic` exits non-zero while the logic's
OpenROAD flow is not built. `make draw` builds the core's GDS in `build/layout`, and `make layout` draws it
and runs `signoff/core.toml`, then exits non-zero because the loop benches still simulate the core's
schematic. The targets `noise`, `datasheet` and `sweep` are not built yet; each says so and exits
non-zero.
