# Settling run

The settling run (`benches/settle.py`, bench `settle`) closes the loop of `pll_top` with the bias block, pump, PFD, loop filter and the three `tspc_div4` dividers on transistors, and with the oscillator and the CML divider chain replaced by a model fitted at the same corner. The tank, the divider chain and the comparators are dropped from a copy of `pll_top`, the bias block's spare current outputs are loaded by diode-connected NMOS devices, and the reference comes from a 50 ohm source with 50 ps edges, as in the other loop benches.

The model is a phase integrator that follows the fitted frequency against `vctrl`. It drives a 1 GHz CMOS clock at its phase over 8, with the fitted rise and fall times, through 1 kOhm (about the on-resistance of the `cml2cmos` output inverter) into the feedback `tspc_div4`. The PFD and pump therefore see `fb` from a transistor divider. The integrator holds only the deviation of the phase from that of 8 GHz, so that its node stays small enough to keep its precision over microseconds.

## Fits

The fits are made by `benches/fit.py` at the corner of the run, through the corner's header and netlist, with the project's own subcircuits.

| Fit | Runs | Result |
|---|---|---|
| `oscillator_fit` | calibration by the logic's rules (`Loop.calibrate`), then oscillator runs at 0.4, 0.6 and 0.8 V, `vctrl` driven through the filter | band, code, parabola through the three frequencies, its slope and the `vctrl` of a target |
| `pump_points` | one deck with an operating point for each (`vctrl`, `icp`) point, `cp` held at that `vctrl`, the code set by `alter` | UP and DN current at each point |
| `pfd_fit` | 4 reference cycles of the pfd bench's deck, the reference alternately 250 ps ahead of and behind `fb` | shortest UP and shortest DN pulse (the reset path seen from each side) |
| `feedback_fit` | 40 ns of the tspc bench's deck | 20 to 80 % rise and fall time and duty of `c1g` |

The settling run uses the oscillator, pump and clock fits. The pump code is the one that the logic's gain step would choose. The count difference over 0.2 V is D = 51.2 Kvco/fref, with Kvco taken over 0.4 to 0.6 V when the oscillator runs above 32 fref at 0.6 V and over 0.6 to 0.8 V otherwise, and `icp` is the number of k from 0 to 14 for which D (217 + 14k) < 21825.

## Run

The filter is preloaded to the preset voltage of 0.6 V, and the preset, `por_n` and `div_rstb` are released together at 5 ns. A short run with the reference held low gives the first feedback edge, and the first reference edge is then placed 100 ps ahead of it. The closed run goes on in segments of five reference cycles. After each segment the phase errors at the PFD are taken from every reference edge so far, and the run stops once the mean of the last ten differs from the mean of the ten before by at most 0.5 ps, both at the segment's last cycle and one cycle earlier. A ringing error's drift passes through zero at each turning point for a single cycle, which one check alone could take for a settled loop. The bench fails if the run has not stopped after 300 cycles.

| Figure | Definition |
|---|---|
| `wander_ps` | peak-to-peak phase error over the last ten reference cycles |
| `phase_error_ps` | mean magnitude of the phase error over the last ten reference cycles |
| `mean_error_ps` | signed mean over the same cycles, positive when `fb` lags |
| `settle_time_ns` | from the first reference edge to the edge after which the error stays within 10 ps of the mean of the last ten cycles |
| `start_error_mhz` | fitted frequency at 0.6 V less 8 GHz |
| `drift_ps` | mean of the last ten errors less that of the ten before, at the end of the run |
| `clock_rise_ps`, `clock_fall_ps` | 20 to 80 % edges of `c1g` in the last ten cycles, against the fitted `clock_rise_fit_ps` and `clock_fall_fit_ps` |

The time step is at most 10 ps. Against 5 ps steps, this moves the phase errors of the first 200 ns by under 0.3 ps, where 20 ps moves them by up to 3 ps.

## Results

The figures below come from the `settle` bench in the CI run of commit 3cade75. The oscillator and the CML chain are the fitted model, and the bias, pump, PFD, filter and TSPC dividers are schematic.

| Corner | Band | Code | `icp` | Start error (MHz) | Settle time (ns) | Cycles | Wander (ps) | Mean phase error (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | 9 | 14 | 4 | -8.0 | 220 | 120 | 0.26 | -0.88 | 579 |
| `ss_hot` | 13 | 18 | 5 | -30.8 | 592 | 235 | 0.38 | -4.71 | 910 |
| `ff_cold` | 4 | 11 | 5 | 12.6 | 368 | 155 | 0.27 | 1.86 | 708 |

The CPU times were taken under the load of the whole sign-off, which ran about eight benches at once. The calibration and the oscillator fit are part of each.

## Limits of the model

The model does not load `vctrl` with the varactors, which add capacitance beside C3, and it carries no supply or substrate coupling from the core. The static phase error here is therefore that of the PFD, pump and filter alone.
