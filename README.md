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

## Pins

| Pin | Direction | Function |
|---|---|---|
| `ref` | in | 245 to 255 MHz reference |
| `wck_p`, `wck_n` | out | 7.84 to 8.16 GHz write clock into 150 fF |
| `i_p`, `i_n`, `q_p`, `q_n` | out | quadrature strobe clocks at half the write clock |
| `rst_n`, `reg_addr`, `reg_wdata`, `reg_we`, `reg_rdata` | in, out | reset and register port of the control logic (`rtl/pll_ctrl.sv`) |
| `locked`, `cal_fail` | out | lock and failed-calibration flags |
| `vcc`, `vdd`, `vss` | supply | 1.5 V analog rail, 1.2 V logic and divider rail, ground |

## Results

Every figure below was printed in the CI run of `.ci/run` on a clean clone of commit 3cade75 with an
empty HOME, in which `signoff/core.toml` and `signoff/pll.toml` both ended SIGNOFF PASS. The oscillator
core is simulated from its extracted layout (merged netlist) and every other block from its schematic
with its `cw_*` wire loads. Model figures come from the behavioural loop fitted at each corner to those
transistor runs, logic figures from the RTL in Icarus, and logic timing from the routed logic. Each row
gives its worst corner.

| Row | Specification | Worst | Source | Bench, corner |
|---|---|---|---|---|
| Lowest frequency of band 0 | at most 7.84 GHz | 7.6918 GHz | extracted core | `vco`, ff_cold |
| Highest frequency of band 15 | at least 8.16 GHz | 8.2196 GHz | extracted core | `vco`, ss_hot |
| Overlap of adjacent bands | at least 25 % | 59.03 % | extracted core | `vco`, ss_hot |
| Start-up gain at the safe code 10 | at least 3 | 3.354 | extracted core | `vco`, ss_hot |
| Reference spur with mismatch, 8 samples | at most -42 dBc (stretch -45 dBc) | -77.0 dBc | extracted core | `pump`, ss_hot sample 5 |
| Static phase of zero pump charge with mismatch, 8 samples | at most 25 ps | 21.79 ps | extracted core | `pump`, ss_hot sample 2 |
| Wander over the last 10 reference cycles before the step, whole loop | at most 2 ps | 0.946 ps | extracted core | `loop`, tt |
| Oscillator cycles per feedback cycle before the step, whole loop | exactly 32 | 32 | extracted core | `loop`, every corner |
| Static phase error, whole loop | at most 25 ps | 7.462 ps | extracted core | `loop`, ss_hot |
| Drift of the ten-cycle mean before the step, whole loop | within ±0.5 ps | 0.349 ps | extracted core | `loop`, tt |
| Total power, both rails, locked | at most 36 mW | 28.93 mW | extracted core | `loop`, tt |
| Total power with the logic (goal) | at most 36 mW | 31.24 mW | extracted core and routed logic | `loop` and `flow`, tt |
| Settling run, wander over the last 10 cycles | at most 2 ps | 0.376 ps | fitted oscillator, transistor PFD, pump and filter | `settle`, ss_hot |
| Settling run, static phase error | at most 25 ps | 4.712 ps | fitted oscillator, transistor PFD, pump and filter | `settle`, ss_hot |
| Oscillator cycles per feedback cycle, ten cycles after the step | exactly 32 | 32 | extracted core | `loop`, every corner |
| Pump charge against the correcting charge, ten cycles after the step | 0.5 to 1.5 | 0.899 to 0.912 | extracted core | `loop`, ss_hot and ff_cold |
| Closed-loop bandwidth, worst of 99 cases | 4 to 6 MHz | 4.079 MHz | model | `model`, ss_hot |
| Phase margin, worst of 99 cases | at least 55 deg | 57.49 deg | model | `model`, ff_cold |
| Closed-loop bandwidth, ff at 105 C with the upper supplies, worst of 99 cases | 4 to 6 MHz | 5.772 MHz | model | `bandwidth`, ff_cold at 105 C |
| Phase margin, ff at 105 C with the upper supplies, worst of 99 cases | at least 55 deg | 58.19 deg | model | `bandwidth`, ff_cold at 105 C |
| Lock after calibration done, cold start | at most 4 us | 1.328 us | model with RTL | `model`, ff_cold |
| Tail code chosen less lowest passing code | 0 | 0 | model with RTL | `model`, every corner |
| Phase step, model against transistors | at most 20 % | 12.26 % | model and extracted core | `loop`, tt |
| Failed checks of the logic's testbench (189 checks in 25 cases) | 0 | 0 | RTL | `logic` |
| Output bits unknown after reset | 0 | 0 | RTL | `logic` |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 1.864 ns | routed logic | `flow`, slow corner |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.0474 ns | routed logic | `flow`, fast corner |
| Violations after detailed routing | 0 | 0 | routed logic | `flow` |
| Logic power at 62.5 MHz (stretch) | at most 1 mW | 2.310 mW, missed | routed logic | `flow`, typical corner |
| Integrated jitter, 10 kHz to 100 MHz, estimate without the PFD and dividers | at most 1.5 ps (stretch 1.2 ps) | 1.154 ps | extracted core, schematic blocks, device noise | `noise`, ff_cold |

The bandwidth and margin are the worst over 99 cases: lock points at 0.4, 0.6 and 0.8 V, references from
245 to 255 MHz in 1 MHz steps and gain counts 2 off either way. Each case takes the `icp` that the logic's
gain step chooses from its counts, the pump's static current at that code and lock point scaled by the
pump's measured gain about the settled phase, and the filter loaded by the core's fitted load on `vctrl`
(`doc/model.md`). That gain is the pump's net charge a cycle against phase between two runs 10 ps either
side of its balance, over its static current: 1.04 to 1.08 at tt, 0.95 to 1.07 at ss_hot and 1.11 to 1.12
at ff_cold, and 1.10 to 1.20 with fast transistors at 105 C and the upper supplies, where the cases give
4.586 to 5.772 MHz (`bandwidth`). At the three corners they give 4.161 to 4.911, 4.079 to 4.979 and 4.269
to 5.383 MHz. The gain step holds Icp·Kvco at 250 µA times 355.2 MHz/V of static current, below the plan's
403.2 MHz/V, because the loop follows that gain. In the same CI run the
detector's trip points lie +8.3 and +10.7 mV from 0.7 and 0.9 V at ss_hot and -7.5 and -9.5 mV at ff_cold,
within their 15 mV (`peak`), and the least step between adjacent bands is 0.846 of the mean step at ss_hot
(`bands`, row `band_steps`, at least 0.5). Every wander above comes from a noiseless transient and is not
random jitter.

The jitter is an estimate from the core's impulse sensitivity and the blocks' device noise from `.noise`,
combined through the loop equations, and not a transient noise run. In the same CI run it came to 0.903,
0.738 and 1.154 ps at tt, ss_hot and ff_cold, of which the filtered varactor taps gave 0.098, 0.086 and
0.089 ps (0.358, 0.289 and 0.325 ps before the filters, in the CI run of commit 610ad9f). The largest term
is the bias current into the tail, 0.70, 0.43 and 1.04 ps. It counts the bias noise at the tail node as a
current through the tail resistance, though most of it reaches the pair as a voltage on `vbase`, which the
emitters follow. That term and the totals are upper bounds. The edge noise of the PFD and the dividers is
not in it. In the same run the taps came within 0.07, 0.14 and 0.008 mV of their level 9.2 us after the
bias steps on (`core`, row `core_tap_settle`, at most 1 mV), the model's cold start with the taps settling
chose the same band at every corner (row `taps_start`), and the pump's charge per pulse through one-sided
trains up to a reference period stayed within 2.18, 3.27 and 3.27 % of a short pulse's (`pump_static` on
the schematic pump, row `pump_one_sided`, at most 5 %).

![phase noise by source at tt](doc/phase_noise_tt.png)

![lock transient](doc/lock_tt.png) ![model cold start at tt](doc/model_cold_start_tt.png)

![tuning curves at tt](doc/tuning_tt.png) ![tuning curves at ss_hot](doc/tuning_ss_hot.png)
![tuning curves at ff_cold](doc/tuning_ff_cold.png)

`doc/plots.py` (`make plots`) drew these from the `loop`, `model` and `vco` runs of the CI run named
above; the grey band is the output range of the specification. The tuning curves of the core's schematic
are not drawn beside them, since the schematic without its wire loads is not simulated.

## Known limits

- The jitter estimate leaves out the edge noise of the PFD and the dividers (`noise-pfd-divider`).
- The model's pump is fitted to short pulses, though the pump now holds its current through one-sided
  pulses.
- With mismatch the pump's idle hold stage drives only 0.902 times the top code's current at ss_hot
  (`pump` sample 3 in the CI run of commit 5e8d241, `review-DR-33`), against the 1.25 that the design
  review asks.
- The detector's trip points miss their window by -16.75 and -17.77 mV at ff and 105 C, outside the three
  corners (`peak` at ff_cold with the temperature set, commit e76ea2d).
- The PFD draws 263 uA at tt, over the 0.25 mA planned for it, because of its five-stage outputs.
- The DAC margin at ss_hot is 65.1 mV against 50 mV, and the start-up gain there 3.354 against 3
  (extracted core, the CI run of commit 5e8d241).
- The string's mirror `xmsn` keeps the 0.36 um of the tail DAC unit that it copies, so its flicker reaches
  the taps, filtered.
- The datasheet and the long sweeps are not built yet, so their rows stand in `signoff/pending`.
- The model's cold start and its phase step take the pump's secant gain over the 100 ps beyond the settled
  phase, not a fitted curve of its charge against phase (`review-DR-39`).
- CI time follows the machine: the benches took 70.9 minutes in the CI run of commit 3cade75 and 58.9
  minutes, with fewer runs, in that of commit 5e8d241, and nearly the same benches as the latter about
  twice that on a slower machine of the same kind (`review-DR-31`).
- The logic draws 2.310 mW at the typical corner against the 1 mW stretch row, mostly in its flops and clock
  tree, because the RTL gates no clock.

## Drawn core

`osc_core` is drawn by the Magic script `layout/osc_core.tcl` and judged alone by `signoff/core.toml` (DRC,
LVS and the `core` bench with the coil and modelled loads). `make draw` extracts it and writes the netlist
that every bench simulates, with parallel fingers merged by the kit's `m` (`layout/merge_extracted.py`).
Every other block is simulated from its schematic with its `cw_*` wire loads. `doc/layout.md` describes
the floorplan, the bank's switches and the agreement of the merged netlist with Magic's.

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
| `pump` | cascoded 4-bit linear DAC sources, steered, replica-biased UP, hold capacitor on `vbn`, preset follower, idle hold stage | 287 uA and Icp | `pump_static`, `pump` |
| `loop_filter` | R1 6.8 kOhm, C1 30 pF, C2 0.8 pF, R3 2 kOhm, C3 0.3 pF | | `filter` |
| `cml_buffer` | AC-coupled HBT CML stage into the PHY's 150 fF |  | `buffer` |
| `peak_detector` | emitter followers through 1 kOhm onto an RC mean, against a replica | 0.21 mA | `peak` |
| `comparator` | StrongARM and latch, clocked on the falling edge | | `comparator` |
| `bias` | current-mode bandgap, 20 uA outputs, vbase, vvar, ithr, vpre |  | `bias` |

`pll_top` has two resets: `por_n` for the reference divider and `div_rstb` for the feedback and count
dividers. Supply currents are those printed by the named bench at tt in the CI run named above; the others are printed in the CI log.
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

## Commands

```
make layout          # draws the core, then runs signoff/core.toml and signoff/pll.toml
make test            # the measurement code's tests
```

Both set up `build/venv` from `requirements.txt` on first use. `make gds` draws the core's GDS, and `make draw` also extracts it and writes its
merged netlist in `build/layout`. `make loop CORNER=x` runs `settle` and `loop`, the whole transistor
loop from its start in lock through a 100 ps phase step, `make benches CORNER=x` the block benches, `make
model CORNER=x` the behavioural loop (`model`) and then `loop`, whose step it compares with the model, `make bandwidth` the loop equations with fast transistors at 105 C and the upper supplies (`bandwidth`), `make logic` the control logic's testbench and reset test, `make swap STAGE=n` the
loop with the first n blocks on transistors, `make plots` redraws the figures from the last sign-off run,
and `make signoff` runs `signoff/pll.toml` alone. `make logic` also runs the logic's OpenROAD flow
(`flow/run.sh`, the `flow` bench) and exits zero when the bench, the reset test and the flow pass. `make
noise` runs the jitter estimate at the three corners and copies the plot of phase noise by source at tt
into `doc/`. The targets `datasheet` and `sweep` are not built yet. Each says so and exits non-zero.

`.ci/run` runs the tests, draws the core and runs both configurations at once on every core, and prints
the log of `signoff/core.toml` when `signoff/pll.toml` ends. Its log ends with its wall time, the total CPU
and the five longest bench runs. signoff starts the bench runs in the order of their rows, and the locked
rows of the whole transistor loop come first, so the three `loop` runs start at once. Every other bench
runs at nice 5 and one ngspice at a time, so that the loop's runs keep their cores and each bench run holds
about one core. `loop` alone runs its calibration's oscillator transients two at a time, its open and
static phase runs beside its settled runs, its fits beside its start and its model steps beside its
transistor step. The CI run of commit 3cade75 on a clean clone with an empty HOME took 70.9 minutes
(4251 s) and 27085 CPU s over 75 bench runs, and both configurations ended SIGNOFF PASS. The longest were
`loop` at ff_cold (2915 s), ss_hot (2449 s) and tt (2413 s), `model` at ss_hot (1480 s) and `vco` at
ff_cold (1266 s). The `loop` run at ff_cold ended 44 minutes after the clone, and the 24 `pump` samples
took 4030 CPU s. The `bandwidth` run (941 CPU s), whose rows then came last in `signoff/pll.toml`, started
53 minutes after the clone and ended 69 minutes after it, 2 minutes before the end. The CI run of commit
6c4f07e, which lists those rows first and has the same figures, took 75.2 minutes (4512 s) and 31334 CPU s
on a slower machine, over both the 75 minutes and the 30,000 CPU s of the plan (`review-DR-31`). Its
longest were `loop` at ff_cold (3495 s), tt (2885 s) and ss_hot (2876 s), `model` at ss_hot (1727 s)
and `vco` at ff_cold (1513 s), and its `bandwidth` run started 58 minutes after the clone. The CI run of commit 5e8d241, before the model's cases took the pump's gain about its balance and before the `bandwidth` bench,
took 58.9 minutes (3531 s) and 25997 CPU s. Machines of the same kind are not always that fast. The CI run
of commit 86af1cf, with nearly the same benches as commit 5e8d241, took 125.8 minutes (7545 s) and 55601
CPU s; `flow`, on the same RTL, took 1242 CPU s there against 532 s in the CI run of commit 5e8d241. The landing CI of that work did not end
within 120 minutes, so commit 86af1cf and the commits before it back to d6190c3 did not land, and their
work is in commit 3db119a. The landing CI of commit 23fb180 took 86.2 minutes (5173 s).
