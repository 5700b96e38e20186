# viewtank-pll

viewtank-pll is an integer-N charge-pump PLL for IHP SG13G2 that multiplies a 245 to 255 MHz reference by
32. It delivers the 7.84 to 8.16 GHz write clock (WCK) of a graphics-DRAM PHY and quadrature strobe clocks
at half that rate. The oscillator is an npn13G2 cross-coupled pair on an LC tank whose bases are
AC-coupled and biased apart from the collectors, tuned by a 16-band cap_cmim bank and staggered MOS
varactors, with a 5-bit tail-current DAC that the control logic sets to the lowest code whose swing lands
in the peak detector's window. Every block is a hand-written ngspice subcircuit on the kit's lv MOS,
npn13G2, rppd, rsil and cap_cmim devices.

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

Every figure below comes from the schematic (no block is drawn yet) and was printed by the named bench in
`signoff run signoff/pll.toml`, the run that CI makes. Where a row holds at three corners, the worst corner
is given.

| Row | Specification | Result | Bench, corner |
|---|---|---|---|
| Lowest frequency of band 0 | at most 7.84 GHz | 7.683 GHz | `vco`, ff_cold |
| Highest frequency of band 15 | at least 8.16 GHz | 8.342 GHz | `vco`, ss_hot |
| Overlap of adjacent bands | at least 25 % | 36.6 % | `vco`, ff_cold |
| Start-up gain at the safe code 24 | at least 3 | 5.58 | `vco`, ss_hot |
| Wander over the last 10 reference cycles | at most 2 ps | 0.092 ps | `lock`, tt |
| Oscillator cycles per feedback cycle | exactly 32 | 32 | `lock`, tt |
| Static phase error | at most 25 ps | 9.74 ps | `lock`, tt |
| Total power, both rails, locked | at most 36 mW | 28.6 mW | `lock`, tt |
| Reference spur, loop bandwidth and margin, lock time, jitter, model agreement | see the specification | not built | listed in `signoff/pending` |

The whole transistor loop in `lock` starts from band 8 and tail code 15 with the filter preloaded to the
vctrl of 8.000 GHz, found by open-loop runs of the same deck (starting error -0.11 MHz), and with the
reference 20 ps ahead of the first feedback edge. It settles as shown below. Its 300 ns and the search
before them took 432 CPU seconds in the CI run. The wander is that of a noiseless transient and is not
random jitter.

![lock transient](doc/lock_tt.png) ![tuning curves](doc/tuning_tt.png)

The blocks' own rows, also from that run:

| Row | Limit | Worst | Bench |
|---|---|---|---|
| Filter in the hand loop, bandwidth and margin | 4 to 6 MHz, at least 55 deg | 5.00 MHz, 65.0 deg | `filter`, tt |
| `phase_ok` at -200, +200 ps and at -300, +300 ps | 1 inside, 0 outside | as required | `pfd`, every corner |
| UP against DN current, code 4, vctrl 0.4 to 0.8 V | at most 2 % | 0.10 % | `pump_static`, ss_hot |
| Least Vce in the first divider, tank drive | at least 0.3 V | 0.437 V | `divider`, ss_hot |
| First divider halves 7.3 and 8.7 GHz | divides | divides | `divider`, every corner |
| First divider input, a side | at most 25 fF | 22.3 fF | `divider`, ss_hot |
| WCK and I/Q buffer swing into 150 fF | at least 300 mV | 376, 335 mV | `buffer`, ss_hot |
| Detector trip points against 0.7 and 0.9 V | within 15 mV | 7.0, 8.6 mV | `peak`, ss_hot, ff_cold |
| Comparator, falling edge, decisions, delay at 2 mV | edge only, no error, 2 ns | as required, 0.83 ns | `comparator`, ss_hot |
| cml2cmos duty cycle | 45 to 55 % | 49.6 % | `tspc`, ff_cold |

## Blocks

| Cell | Function | Supply at tt | Bench |
|---|---|---|---|
| `osc_core` | npn13G2 pair, bank, varactors, tail DAC (0.22 mA a code) | 3.43 mA on vcc at code 15 | `vco` |
| `coil_pi` | 0.8 nH centre-tapped coil, pi model, Q from `coil_q` | | `vco` |
| `cml_div2` | master-slave ÷2 with HBT latches over an NMOS clock pair | 2.99 mA, first instance | `divider` |
| `cml2cmos` | 1 GHz CML to CMOS, preamplifier into AC-coupled self-biased inverters | 0.22 mA on vdd | `tspc` |
| `tspc_div4` | two TSPC ÷2 stages with reset, buffered clock input | 0.07 mA at 1 GHz | `tspc` |
| `pfd` | tristate PFD with 142 ps reset and the ±250 ps window detector | 0.14 mA | `pfd` |
| `pump` | steered UP and DN sources, replica-biased UP, preset follower | 0.33 mA and Icp | `pump_static`, `pfd` |
| `loop_filter` | R1 6.8 kOhm, C1 30 pF, C2 0.8 pF, R3 2 kOhm, C3 0.3 pF | | `filter` |
| `cml_buffer` | AC-coupled HBT CML stage into the PHY's 150 fF | 4.04 mA (WCK), 2.45 mA (I, Q) | `buffer` |
| `peak_detector` | emitter followers onto a hold capacitor against a replica | 0.13 mA | `peak` |
| `comparator` | StrongARM and latch, clocked on the falling edge | 4 uA | `comparator` |
| `bias` | current-mode bandgap, 20 uA outputs, vbase, vvar, ithr, vpre | 0.37 mA | `bias` |

Supply currents are those printed by the named bench at tt (`make benches CORNER=tt`), from the
schematic. `analog/pll_top.sp` holds the hierarchy and is included by the loop benches. Each block's failures on the
way are kept in `doc/failures/`, the loop's bring-up from behavioural stand-ins is in `doc/loop_bringup.md`,
and the design review's findings, with the run that covers each, are in
`doc/design_review.rst`.

## Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off command. `signoff` supplies each
bench with the kit's models at the corner and with the cells' netlists, and judges every figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is open stands in
`signoff/pending`.

## Set-up

```
make loop            # the whole transistor loop at tt; CORNER=ss_hot or ff_cold for the others
make test            # the measurement code's tests
```

`make benches CORNER=x` runs the block benches, `make swap STAGE=n` runs the loop with the first n blocks on
transistors and the rest behavioural, `make plots` redraws the figures above from the last sign-off run,
and `make signoff` runs the whole sign-off. The targets `model`, `noise`, `logic`, `layout`, `datasheet` and
`sweep` are not built yet; each says so and exits non-zero.
