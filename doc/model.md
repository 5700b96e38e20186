# Behavioural loop model

The model bench (`benches/model.py`, bench `model`) measures the blocks at the corner, evaluates the loop equations for the bandwidth and phase margin rows, and runs the cold start of the whole PLL with the control logic in ngspice. The same script with the argument `compare` (bench `compare`) applies one phase step to the model and to the whole transistor loop and compares the two responses. Every figure of `model` comes from the model, fitted to transistor runs at the same corner, with the core from its extracted layout. `compare` also reports a figure of the whole transistor loop.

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
| Pump gain | net pump charge a cycle against the reference's offset, from the settled phase to 100 ps beyond it, in the pump bench's deck at the loop's `icp`, over its static current at that code (`pump_gain`) |
| Core on `vctrl` | AC run of the loop deck at the lock point, a current into `cp`: the load on `vctrl` and the share and time constant with which the varactor gates follow it, fitted from 0.7 to 8 MHz |

## Loop equations

The open-loop gain is Icp·Kvco·Z(f)/(32·s), delayed by half a reference period for the PFD's sampling and by the measured reset pulse, which delays the pump charge by about its width. The reset pulse costs about 0.2° of margin and is printed as `reset_margin_cost_deg`. The bench evaluates 18 cases: lock points at 0.4, 0.6 and 0.8 V, references of 245 and 255 MHz and gain counts 2 off either way. In each case the tuning curve is moved so that 32·fref falls at the lock point, and the `icp` is the one that the gain step chooses from its counts.

The gain step counts `clk_cnt` over 8192 cycles of `clk_ctl` at `vpre` of 0.4, 0.6 and 0.8 V, so a count is N = floor(8192·f/(32·fref)). The count offset of a case is taken from N04 and added to N08, which moves the count difference by the offset in either segment. If N06 > 8192, D = N06 − N04, otherwise D = N08 − N06. The code is the number of k from 0 to 14 with D·(217 + 14k) < 24774, and it selects 0.7 + 0.7·icp/15 of the nominal pump current. The pump current of each case is measured at its code and lock point.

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

The bench fails when `cal_fail` rises or when `preset` has not fallen with 6 µs of the run left. The run writes `model_cold_start.txt` with `vctrl`, the detector output, `preset`, `locked`, `cal_fail`, the code and the band at every reference edge, and `make plots` draws its lock transient into `doc/model_cold_start_tt.png`.

### Start with the taps settling

The varactor taps rise from 0 V through their filters when `bias_en` is asserted, and the oscillator runs fast until they settle. A second cold start gives the oscillator a settled fraction of the taps, a first-order lag of `bias_en` with the time constant that the `core` bench's run from bias off gives on the extracted core (`benches/taps.py`), and adds a1·d + a2·d² to its frequency for the deficit d. a1 and a2 are fitted to oscillator runs at the calibrated band and code at 0.6 V with the filtered taps started 10 % and 30 % below their levels. The fit holds for small deficits only. Near 0 V the varactors pass their capacitance minimum and the excess falls again, but that part of the rise lies inside the logic's bias wait, before any count.

| Figure | Definition |
|---|---|
| `taps_band_chosen`, `taps_code_chosen` | band and code that the logic chooses with the taps settling |
| `taps_band_shift`, `taps_code_shift` | their distance from the band and code of the settled cold start (row `taps_start` on the band) |
| `taps_tau_us` | the taps' slowest time constant |
| `taps_excess_10pct_mhz` | frequency excess of the fit at a 10 % deficit |

## Phase step against transistors

`compare` starts the whole transistor loop in lock (`Loop.start_in_lock`) within 0.2 MHz of 32·fref, with the `icp` that the gain step chooses, and places the first reference edge at the settled phase that its own PFD and pump runs predict (`Loop.static_phase`). The run goes on in steps of five cycles until the mean phase error of the last ten cycles lies within 0.5 ps of the ten before, and fails when it still moves after 60 cycles. That mean is the settled value of the transistor loop. Every later reference edge then comes 100 ps earlier, and the error is taken at each reference edge for 150 ns; the bench fails unless the transistor and model trajectories have both crossed their settled values by then, so the window holds each one's first swing and the undershoot after it. The model runs 1 µs in lock at the same `icp`, takes its settled value the same way, and draws the same step as a charge from its phase node.

A 100 ps step is about thirty times the static phase error of the transistor loop, and it keeps the detector within its linear range and inside the ±250 ps window. `step_error_pct` is the largest difference between the two trajectories, each less its own settled value, as a share of the step, so a constant offset between the loops shows in full. `step_error_bare_pct` is the same against the model on the bare filter with the static pump current.

## Results

The figures below are from the model, fitted to transistor runs with the core from its extracted layout, in
the CI run of commit ac90093.

| Corner | Band, code | `bandwidth_mhz` (worst case) | `phase_margin_deg` (worst case) | `lock_us` | `code_error` | `pump_gain` | Core load, gate share |
|---|---|---|---|---|---|---|---|
| tt | 9, 14 | 4.233 (0.4 V, 245 MHz, 0, icp 7) | 58.31 (0.4 V, 245 MHz, 0, icp 7) | 1.152 | 0 | 0.951 | 1.5 pF, 0.135 |
| ss_hot | 13, 18 | 4.409 (0.4 V, 245 MHz, +2, icp 7) | 59.53 (0.4 V, 255 MHz, -2, icp 9) | 1.168 | 0 | 0.963 | 1.5 pF, 0.13 |
| ff_cold | 4, 11 | 4.049 (0.4 V, 245 MHz, 0, icp 7) | 55.35 (0.4 V, 245 MHz, 0, icp 7) | 1.312 | 0 | 0.949 | 1.4 pF, 0.15 |

On the bare filter with the static pump current the same cases give 5.35, 5.42 and 4.56 MHz and 64.7,
64.8 and 63.0 deg (`bandwidth_bare_mhz`, `phase_margin_bare_deg`), so the core's load on `vctrl` and the
varactor gates' following take about 1 MHz of bandwidth and 5 to 8 deg of margin.
