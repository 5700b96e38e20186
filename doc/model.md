# Behavioural loop model

The model bench (`benches/model.py`, bench `model`) measures the blocks at the corner, evaluates the loop equations for the bandwidth and phase margin rows, and runs the cold start of the whole PLL with the control logic in ngspice. The same script with the argument `loop` (bench `loop`) runs the whole transistor loop from its start in lock through one phase step, applies the same step to the model, and compares the two responses. With the argument `bandwidth` (bench `bandwidth`) it makes only the fits and the loop equations, for the rows `bandwidth_fast_hot` and `phase_margin_fast_hot`, which the specification's corners do not reach: fast transistors at 105 °C with the upper supplies (the ff_cold corner with its temperature set to 105 °C). Every figure of `model` comes from the model, fitted to transistor runs at the same corner, with the core from its extracted layout. `loop` reports the figures of the whole transistor loop beside the comparison.

## Block fits

The fits use `benches/fit.py` and the project's own subcircuits through the corner's header and netlist.

| Quantity | Source |
|---|---|
| Band and code | `Loop.calibrate`, by the logic's rules, on oscillator runs with `vctrl` driven through the filter |
| Tuning curve of the calibrated band and code | parabola through oscillator runs at 0.4, 0.6 and 0.8 V |
| Other bands | 1/f² linear in the band, least squares over the bands that the band search ran at its search code, at 0.6 V |
| Code shift | line through the codes run in the calibrated band at 0.6 V, the safe code among them |
| UP and DN current | one operating point a code, `cp` held at the lock point, at every code that a case chooses and at codes 0 and 15 |
| PFD reset pulse | mean of the shortest UP and DN pulses of the transistor PFD |
| Detector | margin of `pk` over `th_lo` at the lowest passing code and the code below it, and the rest distance of `th_hi` above `th_lo` |
| Filter | transimpedance of `loop_filter` by AC analysis, kit devices |
| Pump gain about its balance | at each lock point, net pump charge a cycle against the reference's offset between two runs 10 ps either side of the offset of zero charge, in the pump bench's deck at the loop's `icp` with `cp` on the filter, over its static current at that code and lock point (`pump_slope_gain_400mv`, `_600mv`, `_800mv`). The runs start about the settled lead at 0.6 V and move onto the zero of the line through them when it lies more than 10 ps from their middle. The loop equations take it. |
| Pump gain over the step | net pump charge a cycle against the offset from the settled phase to 100 ps beyond it, at 0.6 V, over the static current (`pump_gain`). A large-signal figure, which the cold start and the model's step take. |
| Core on `vctrl` | AC run of the loop deck at the lock point, a current into `cp`: the load on `vctrl` and the share and time constant with which the varactor gates follow it, fitted from 0.7 to 8 MHz |

## Loop equations

The open-loop gain is Icp·Kvco·Z(f)/(32·s), delayed by half a reference period for the PFD's sampling and by the measured reset pulse, which delays the pump charge by about its width. The reset pulse costs about 0.2° of margin and is printed as `reset_margin_cost_deg`. The bench evaluates 99 cases: lock points at 0.4, 0.6 and 0.8 V, references from 245 to 255 MHz in 1 MHz steps and gain counts 2 off either way. The gain step's `icp` moves in steps, so the widest case can lie between the ends of the reference range. In each case the tuning curve is moved so that 32·fref falls at the lock point, and the `icp` is the one that the gain step chooses from its counts.

The gain step counts `clk_cnt` over 8192 cycles of `clk_ctl` at `vpre` of 0.4, 0.6 and 0.8 V, so a count is N = floor(8192·f/(32·fref)). The count offset of a case is taken from N04 and added to N08, which moves the count difference by the offset in either segment. If N06 > 8192, D = N06 − N04, otherwise D = N08 − N06. The code is the number of k from 0 to 14 with D·(217 + 14k) < 21825, and it selects 0.7 + 0.7·icp/15 of the nominal pump current. The pump current of each case is its static current, measured at its code and lock point, times the pump's gain about its balance at that lock point.

| Figure | Definition |
|---|---|
| `bandwidth_mhz` | closed-loop −3 dB bandwidth of the case farthest from 5 MHz |
| `phase_margin_deg` | least phase margin over the cases |
| `bandwidth_worst_*`, `margin_worst_*` | lock point, reference, count offset, `icp`, pump current and Kvco of each worst case |

## Cold start

The oscillator is `model/vco_model.va` (cell `vco_model`), compiled by OpenVAF into the run folder at run time. It has two states. The feedback phase is kept in reference cycles relative to the reference, which keeps the node small over the 650 µs of calibration. The count phase is the oscillator phase over 128, and `clk_cnt` is a sine of it. While `preset` is high the feedback phase is held at a quarter period behind the reference, which is where the loop starts when the logic releases `preset`. The model uses only continuous-time Verilog-A.

The phase detector is averaged. Its output is a smooth sawtooth of the feedback phase, linear within half a reference period with unity slope, so the pump current is Icp times the phase error as a share of the period. UP current flows for a lagging feedback and DN current for a leading one, each from its own fitted line against the code, and the reset pulse adds (Iup − Idn) times its width once a period. `phase_ok` is high within ±250 ps. While `preset` is high the pump drives `cp` to `vpre` through 1 mS instead. The comparators are replaced by the fitted detector margin against the code. The filter is the project's `loop_filter`.

The logic is `rtl/pll_ctrl.sv`, run by Icarus through d_cosim behind a wrapper with one input and one output vector that the bench writes into its run folder. The XSPICE bridges are set to 1 ps and 100 ps, because their 1 ns default would delay every decision. `clk_ctl` is a sine at fref/4 into an ADC bridge.

| Figure | Definition |
|---|---|
| `lock_us` | from the fall of `preset` to the later of the rise of `locked` and the last reference edge at which the phase error is more than 10 ps from its settled value |
| `code_error` | magnitude of the code chosen by the logic less the lowest code whose transistor swing passes the detector's low trip point |
| `calibration_us` | time of the fall of `preset` |

The run stops 6 µs after `locked` rises, or at 900 µs where it never does, and the bench fails when `cal_fail` rises or when `preset` has not fallen with 6 µs of the run left. The run writes `model_cold_start.txt` with `vctrl`, the detector output, `preset`, `locked`, `cal_fail`, the code and the band at every reference edge, and `make plots` draws its lock transient into `doc/model_cold_start_tt.png`.

### Start with the taps settling

The varactor taps rise from 0 V through their filters when `bias_en` is asserted, and the oscillator runs fast until they settle. A second cold start gives the oscillator a settled fraction of the taps, a first-order lag of `bias_en` with the time constant that the `core` bench's run from bias off gives on the extracted core (`benches/taps.py`), and adds a1·d + a2·d² to its frequency for the deficit d. a1 and a2 are fitted to oscillator runs at the calibrated band and code at 0.6 V with the filtered taps started 10 % and 30 % below their levels. The fit holds for small deficits only. Near 0 V the varactors pass their capacitance minimum and the excess falls again, but that part of the rise lies inside the logic's bias wait, before any count.

| Figure | Definition |
|---|---|
| `taps_band_chosen`, `taps_code_chosen` | band and code that the logic chooses with the taps settling |
| `taps_band_shift`, `taps_code_shift` | their distance from the band and code of the settled cold start (row `taps_start` on the band) |
| `taps_tau_us` | the taps' slowest time constant |
| `taps_excess_10pct_mhz` | frequency excess of the fit at a 10 % deficit |

## Whole loop and phase step

`loop` starts the whole transistor loop in lock (`Loop.start_in_lock`) within 0.2 MHz of 32·fref, with the `icp` that the gain step chooses, and places the first reference edge at the settled phase that its own PFD and pump runs predict (`Loop.static_phase`). What that prediction and the start's frequency miss settles in the run. The start's oscillator runs go two at a time where the next one is known: beside each run that the calibration needs goes the one that its search most likely asks for next, and the open run and the static phase runs go beside each settled run after the first. A guess that misses costs CPU time and changes no result. A 0 V source between the pump and the filter meters the pump current. The run goes on in steps of two cycles from 20 cycles until the mean phase error of the last ten cycles lies within 0.5 ps of the ten before, or until 40 cycles have passed. That mean is the settled value of the transistor loop, and its last drift is held by the row `lock_drift`. Every later reference edge then comes 100 ps earlier, and the error is taken at each reference edge for 150 ns. The comparison needs the transistor and model trajectories to have crossed their settled values by then, so that the window holds each one's first swing and the undershoot after it. A comparison that cannot be made leaves out its own figures and prints why, and the bench stops with an error only when a simulation fails. The model runs 1 µs in lock at the same `icp`, takes its settled value the same way, and draws the same step as a charge from its phase node.

| Figure | Definition |
|---|---|
| `wander_ps` | peak-to-peak phase error over the last 10 reference cycles before the step |
| `ratio` | oscillator cycles per feedback cycle over those cycles |
| `phase_error_ps` | mean phase error magnitude over those cycles |
| `power_mw` | power of both rails over those cycles |
| `step_ratio` | oscillator cycles per feedback cycle over the 10 reference cycles from the step |
| `correction` | net pump charge over those cycles against the static pump current at the loop's `icp` times the sum of their phase errors, each less the settled value, since the pump gives no net charge at the settled phase |
| `step_error_pct` | largest difference between the two step trajectories, each less its own settled value, as a share of the step |
| `step_error_bare_pct` | the same against the model on the bare filter with the static pump current |

In the CI run of commit 3cade75, on the extracted core:

| Corner | Cycles before the step | `wander_ps` | `phase_error_ps` | `power_mw` | `correction` | `step_error_pct` | `step_error_bare_pct` | First crossing, transistors and model |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 0.946 | 2.547 | 28.93 | 0.912 | 12.26 | 9.03 | 100 and 112 ns |
| ss_hot | 20 | 0.945 | 7.462 | 25.21 | 0.899 | 10.38 | 10.33 | 104 and 116 ns |
| ff_cold | 20 | 0.384 | 1.608 | 33.39 | 0.912 | 11.68 | 8.85 | 96 and 104 ns |

`ratio` and `step_ratio` were 32 at every corner. The model on the bare filter with the static pump current agrees as well as or better than the fitted one, and the fitted model crosses 8 to 12 ns after the transistors, which is the open fault DR-39 of the design review.

A 100 ps step is at least 14 times the static phase error of the transistor loop in that run, and it keeps the detector within its linear range and inside the ±250 ps window. Because each trajectory is taken from its own settled value, a constant offset between the loops shows in full in `step_error_pct`.

## Results

The figures below are from the model, fitted to transistor runs with the core from its extracted layout, in
the CI run of commit 3cade75. The row at ff and 105 C is the `bandwidth` bench, which runs no cold start.

| Corner | Band, code, `icp` | `bandwidth_mhz` (worst case) | Least to most | `phase_margin_deg` (worst case) | `lock_us` | `code_error` | `pump_slope_gain_*` at 0.4, 0.6, 0.8 V | `pump_gain` | Core load, gate share |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 14, 4 | 4.161 (0.4 V, 249 MHz, +2, icp 4) | 4.161 to 4.911 | 59.43 (0.4 V, 245 MHz, +2, icp 4) | 1.168 | 0 | 1.043, 1.083, 1.054 | 0.943 | 1.8 pF, 0.085 |
| ss_hot | 13, 18, 5 | 4.079 (0.4 V, 253 MHz, +2, icp 5) | 4.079 to 4.979 | 60.39 (0.4 V, 254 MHz, -2, icp 7) | 1.184 | 0 | 0.953, 1.065, 0.973 | 0.942 | 1.8 pF, 0.085 |
| ff_cold | 4, 11, 5 | 4.269 (0.4 V, 247 MHz, +2, icp 4) | 4.269 to 5.383 | 57.49 (0.4 V, 245 MHz, +2, icp 4) | 1.328 | 0 | 1.111, 1.119, 1.112 | 0.938 | 1.6 pF, 0.095 |
| ff, 105 C | 4, 11, 6 | 5.772 (0.8 V, 247 MHz, -2, icp 7) | 4.586 to 5.772 | 58.19 (0.4 V, 245 MHz, +2, icp 6) | | | 1.102, 1.181, 1.199 | | 1.7 pF, 0.090 |

On the bare filter with the static pump current the same cases give 4.03, 4.19 and 3.95 MHz and 64.1,
65.2 and 61.8 deg at the three corners, and 4.24 MHz and 62.8 deg at ff and 105 C (`bandwidth_bare_mhz`, `phase_margin_bare_deg`). The core's load on
`vctrl`, the varactor gates' following and the pump's gain together take 4.4 to 4.8 deg of margin.
