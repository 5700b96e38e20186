# Control logic

`pll_ctrl` sequences the start-up of the PLL, calibrates the band, tail code and pump current, closes the
loop and watches lock. It runs on `clk_ctl`, the reference divided by 4 (61.25 to 63.75 MHz), and counts
`clk_cnt`, the feedback divided by 4, so a window of W `clk_ctl` cycles counts W `clk_cnt` cycles exactly
when the oscillator runs at 32 times the reference. The RTL is in `rtl/`: `pll_ctrl.sv` holds the
sequencer and the register block, and `gray_counter.sv`, `sync_flops.sv` and `reset_sync.sv` hold the
count of `clk_cnt`, the two-flop synchronisers and the reset synchroniser.

## Ports

| Port | Dir | Description |
|---|---|---|
| `clk_ctl` | in | logic clock, reference divided by 4 |
| `clk_cnt` | in | feedback divided by 4, counted |
| `rst_n` | in | asynchronous reset, active low |
| `swing_lo`, `swing_hi` | in | swing above the low (0.7 V) and the high (0.9 V) threshold, from comparators clocked on the falling edge of `clk_ctl` |
| `phase_ok` | in | feedback within ±250 ps of the reference |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | in | register write port, written on the rising edge of `clk_ctl` |
| `reg_rdata[7:0]` | out | read data of `reg_addr`, combinational |
| `band[3:0]` | out | capacitor bank code |
| `code[4:0]` | out | tail current code |
| `icp[3:0]` | out | pump current code, 0.7 + 0.7·`icp`/15 of 250 µA |
| `preset` | out | pump holds `vctrl` at `vpre` |
| `pre_sel[1:0]` | out | `vpre` of 0.4, 0.6 and 0.8 V for 0, 1 and 2 (3 also gives 0.8 V) |
| `bias_en` | out | bias block on |
| `div_rstb` | out | releases the feedback and count dividers |
| `locked` | out | loop locked |
| `cal_fail` | out | amplitude window not reached, safe code in use |

## Clocks and resets

`rst_n` clears every flop at once and is released through two flops on `clk_ctl`, so a register write is
taken from the third rising edge after the release. `div_rstb` is low in `RESET` and `BIAS` and also clears
the 14-bit Gray counter in the `clk_cnt` domain. Because the count dividers are held while it is low,
`clk_cnt` has stopped when the counter leaves reset. The Gray count crosses into `clk_ctl` through two
flops and is converted to binary there. A count window takes the difference of two such samples taken W
cycles apart, so a window reads the true count rounded up or down.

`phase_ok`, `swing_lo` and `swing_hi` each pass two flops before any use. The comparators change their
outputs up to 2 ns after the falling edge of `clk_ctl`, which leaves the first flop a half-cycle path that
the flow must constrain as such.

`band`, `code` and `icp` come from flops, one cycle after the sequencer's own codes or the overrides.

## States

| State | `state` | Action | Leaves when |
|---|---|---|---|
| `RESET` | 0 | bias off, dividers held, preset at 0.6 V, band 8, safe code, `icp` 6 | `rst_n` released |
| `BIAS` | 1 | bias on, wait 64 cycles, then release the dividers | wait done |
| `BAND` | 2 | preset at 0.6 V and the safe code; wait 512 cycles, binary search on 256-cycle windows, then the band found and both neighbours on 2048-cycle windows | band chosen |
| `AMP` | 3 | amplitude search from the present code, 8 cycles a code | window found, or `cal_fail` with the safe code |
| `RECHECK` | 4 | present band and both neighbours on 2048-cycle windows at the present code | no move, or a move and back to `AMP` |
| `GAIN` | 5 | counts on 8192-cycle windows at `vpre` 0.6, 0.4 and 0.8 V, sets `icp`, returns to 0.6 V and waits 512 cycles | `icp` set, preset released |
| `TRACK` | 6 | loop closed, lock detection on 64-cycle windows | 64 consecutive `phase_ok` samples with a good count |
| `LOCKED` | 7 | `locked` high, checks on 256-cycle windows | 4 consecutive missed `phase_ok` samples or a count 2 off (loss of lock) |

Counting starts 512 cycles (about 8 µs) after every change of `preset` or `pre_sel`, 16 cycles after a band
change and 8 cycles after a code change.

## Calibration

**Band.** The binary search tries the bits from the top and keeps a bit when the 256-cycle count is at most
256. A count can read one high or low, which at 256 cycles is about 31 MHz, so the band found can be one off
the nearest. It and both neighbours are therefore counted on 2048-cycle windows, and the count nearer 2048
wins. Two bands at equal distance are counted again on 4096-cycle windows, which separates bands whose
distances differ by more than one 2048-cycle count. On a second tie the band counted first (the band found
by the search) stays.

**Amplitude.** At the start code, if `swing_lo` is high the code steps down while `swing_lo` stays high,
otherwise it steps up until `swing_lo` rises. The result is the lowest code with `swing_lo` high. The window
is found when `swing_hi` is low at that code. Otherwise, or when code 31 is passed without `swing_lo`,
`cal_fail` is raised and the safe code is used. The first search starts from the safe code.

**Recheck.** The frequency moves with the tail code, so the band is compared with its neighbours again at
the calibrated code, as in the band search. When the band moves, `AMP` runs once more from the present code
and `RECHECK` follows it. A move found after the second `AMP` is taken without a third.

**Gain.** N04, N06 and N08 are the counts of 8192-cycle windows at `pre_sel` 0, 1 and 2. When N06 is above
8192 the lock point lies below 0.6 V and D = N06 − N04, otherwise D = N08 − N06. `icp` is the number of k
in 0 to 14 with D·(217 + 14k) < 21825. This holds Icp·Kvco at 250 µA times 355.2 MHz/V of static pump
current, since D is 51.2·Kvco/fref for 0.2 V (72.75 at 355.2 MHz/V), and a D of 82.58 (403.2 MHz/V) gives
`icp` 4. The target lies below the plan's 403.2 MHz/V because about its balance the pump gives more charge
per unit of phase than its static current, and the loop's bandwidth follows that slope (`doc/model.md`).

`cal_fail` is cleared when a calibration starts and is set or cleared by each amplitude search.

## Lock detection

In `TRACK` the count runs on back-to-back 64-cycle windows, and a count within one of 64 is good. `locked`
rises when `phase_ok` has been high for 64 consecutive samples and the last full window was good. In
`LOCKED` the windows are 256 cycles long. Four consecutive samples with `phase_ok` low, or a window that
reads 2 or more away from 256, are a loss of lock: `locked` falls and the logic goes back to `BAND` when
`relock_calibrate` is set, otherwise to `TRACK`. `TRACK` waits for lock without a time limit. A loop railed 5 MHz from its target at 8 GHz keeps
`phase_ok` high for about 50 samples in a row, short of the 64 that lock needs.

## Registers

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0x0 | control | 0 `band_override_on`, 1 `code_override_on`, 2 `icp_override_on`, 3 `relock_calibrate` | read, write | 0 | override enables and the loss-of-lock action |
| 0x1 | band override | 3:0 | read, write | 8 | `band` while `band_override_on` |
| 0x2 | code override | 4:0 | read, write | 10 | `code` while `code_override_on` |
| 0x3 | icp override | 3:0 | read, write | 6 | `icp` while `icp_override_on` |
| 0x4 | safe code | 4:0 | read, write | 10 | start code of calibration and the code kept on `cal_fail` |
| 0x8 | status | 2:0 state, 3 `locked`, 4 `cal_fail` | read | 0 | |
| 0x9 | band | 3:0 | read | 8 | band chosen by the sequencer |
| 0xA | code | 4:0 | read | 10 | code chosen by the sequencer |
| 0xB | icp | 3:0 | read | 6 | `icp` chosen by the sequencer |

Other addresses read 0. The sequencer runs with overrides on, and its counts and comparator samples then
see the overridden codes.

## Verification

`benches/logic.py` is the `logic` bench. It lints `rtl/` with `verilator --lint-only -Wall`, synthesises
it with Yosys (`read_slang`, then `synth`) and fails on any warning, latch or check problem, then runs two
Icarus testbenches. `benches/logic/tb_pll_ctrl.sv` closes the loops of the logic around a behavioural
oscillator, detector and window detector and checks every outcome against a reference computed in the
testbench, and prints `failures`. `benches/logic/tb_reset.sv` holds the analog inputs unknown through reset
and prints `reset_unknowns`, the output bits that are unknown with reset asserted before and after clock
edges, after its release, after `div_rstb` rises and on a second assertion while running.

The oscillator model takes the band frequencies at 0.6 V, the gain at 0.4, 0.6 and 0.8 V, the swing at the
calibrated code and the frequency shift between the safe and the calibrated code from the `vco` bench of
the CI run of commit ed8dcd9 (schematic) at tt, ss_hot and ff_cold. The swing rises 50 mV a code. `vctrl`
follows `vpre` and the loop with a 200 ns time constant, and a loop whose lock point lies outside 0.35 to
0.85 V rails at the nearer end. A band is taken as correct when it lies within one 2048-cycle count
(32·fref/2048) of the nearest band's distance from the target. `icp` must be the rule's for some reading of
the model's three counts rounded up or down, and Icp·Kvco at the lock point must lie within 0.82 to 1.19
of 250 µA times 355.2 MHz/V.

| Case | Checked | Review finding |
|---|---|---|
| `registers` | reset values, overrides reach the outputs and release them, read-back | |
| `tt_245` to `ff_cold_255` | band, lowest code in the window, `icp`, lock within 4 µs of the preset release, status read-back, at the three corners and both reference ends | DR-2, DR-20 |
| `window_out_of_reach`, `window_skipped` | a swing that stays under 0.7 V, and one that jumps from under 0.7 V to over 0.9 V: `cal_fail` and the safe code | |
| `tie_upper_tied`, `tie_upper_clear` | bands at +0.7 and −1.99 counts, count clock placed so that the counts read +1 and −1 (a tie) or +1 and −2: the +0.7 band | DR-3 |
| `tie_lower_tied`, `tie_lower_clear` | the same with +1.99 and −0.7 counts: the −0.7 band | DR-3 |
| `band_moves` | safe code 20, target 4 MHz above the midpoint of bands 8 and 9: the search picks 9, the recheck at the lower code moves to 8 | DR-10 |
| `gain_count_plus_2`, `gain_count_minus_2` | the count at 0.8 V 2 off each way at ss_hot: `icp` follows the rule and Icp·Kvco stays in range | DR-13 |
| `railed_5mhz`, `railed_0p5pct` | loop railed 5 MHz short and 0.5 % over from the preset release: `locked` stays low for 200 µs | DR-4 |
| `drift_5mhz_hold` | locked loop railed 5 MHz short: `locked` falls, the logic stays in `TRACK` and `locked` stays low for 200 µs | DR-4 |
| `drift_0p5pct_recalibrate` | locked loop railed 0.5 % short with `relock_calibrate` set: `locked` falls, `BAND` runs and the loop locks in the new nearest band | DR-4 |
| `decision_0.0ns` to `decision_2.0ns` | comparator decision 0 to 2 ns after the falling edge in 0.5 ns steps at 255 MHz: band and code as the reference | DR-8 |

| Figure | Limit | Result | Run |
|---|---|---|---|
| `logic.failures` | 0 | 0 of 189 checks failed | `signoff sim signoff/pll.toml logic --corner tt`, RTL in Icarus around the model |
| `logic.reset_unknowns` | 0 | 0 | the same run, RTL in Icarus |

The planted fault `amplitude_search` (`tests/faults/amplitude_search.patch`) makes the upward amplitude
search stop at the first code above the high threshold. The cases that search upwards then end four codes
high, and the `logic_bench` row fails with 13 failed checks.

## Implementation

The logic is taken from RTL to a routed layout by the stock OpenROAD flow scripts (ORFS) on the kit's
`ihp-sg13g2` platform with `sg13g2_stdcell`. `flow/run.sh` empties the folder it is given (the `flow`
bench's run folder, or `build/flow`), runs the flow there to its `finish` target on one core
(`NUM_CORES=1`), and then reads the routed design with its extracted
parasitics in one OpenROAD session (`flow/figures.tcl`) for the slack at each corner, the power and the
cells. The design configuration is `flow/config.mk` and the constraints are `flow/pll_ctrl.sdc`. Yosys
reads the SystemVerilog with its built-in `read_slang`.

### Clocks and constraints

Port budgets count from the mean arrival of `clk_ctl` at the registers (signoff's `at_mean_arrival`), so
that they follow the clock tree. Before the tree is built they count from the clock port. Slack is judged
at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners.

| Item | Constraint | Reason |
|---|---|---|
| `clk_ctl` | 16 ns (62.5 MHz) | reference divided by 4 |
| `clk_cnt` | 14 ns | feedback divided by 4, 62.5 MHz in lock; calibration can run the oscillator above 8 GHz, and 14 ns covers 9.1 GHz |
| uncertainty | 0.4 ns setup, 0.05 ns hold, both clocks | a 255 MHz reference shortens `clk_ctl` to 15.69 ns, and 0.09 ns is left for divider jitter |
| `clk_ctl`, `clk_cnt` | asynchronous groups | the count crosses as a Gray code through two flops, and `div_rstb` releases the counter while `clk_cnt` is stopped |
| derate | 0.95 early, 1.05 late, cells and nets | |
| `swing_lo`, `swing_hi` | input delay 0 to 2 ns after the falling edge of `clk_ctl` | half-cycle path (DR-8); row `comparator_delay` bounds the comparators' decision at 2 ns |
| `reg_addr`, `reg_wdata`, `reg_we` | input delay 0.1 to 8 ns | launched by the host on `clk_ctl`, half a period for its flop and the wire |
| `reg_rdata` | output delay 0 to 4 ns | read combinationally from `reg_addr`, which leaves the read mux 3.6 ns |
| `rst_n`, `phase_ok` | input delay 0.1 to 8 ns | each passes two flops, and the budget bounds the wire |
| `band`, `code`, `icp`, `preset`, `pre_sel`, `bias_en`, `div_rstb`, `locked`, `cal_fail` | output delay 0 to 8 ns | codes and flags from flops that the sequencer waits on for whole cycles; half a period for the wire and the receiving gate |
| inputs, outputs | driven by `sg13g2_buf_4`, loaded with 20 fF | |

### Flow settings

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | `slow fast` | timing is repaired at both Liberty corners, not at the typical one alone |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.05 ns, 0.2 ns | |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.60 | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | the Liberty fanout limit of 8 binds the clock nets too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | once the tree is built, the hook sets `clock_tree_built`, reads the SDC again so that the budgets count from the tree, then repairs timing and legalises |
| `MAKE_TRACKS` | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| `FASTROUTE_TCL` | layer adjustment 0.3, Metal2 to Metal5 | |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | fillers go in after detailed routing, and the decaps carry Metal1 that the router never saw |

### Results

The figures come from the routed logic (`6_final.odb`) with the parasitics that OpenRCX extracted with
the platform's rules, printed by the `flow` bench in the CI run of commit 3cade75. The whole flow took
470 s on one core (469 s of CPU).

| Figure | Row | Limit | Result |
|---|---|---|---|
| `flow.setup_slack_ns` | `logic_setup` | at least 0 | 1.864 ns (slow; 2.916 ns at fast) |
| `flow.hold_slack_ns` | `logic_hold` | at least 0 | 0.0474 ns (fast; 0.1305 ns at slow) |
| `flow.drc_violations` | `logic_routing` | 0 | 0 |
| `flow.power_mw` | `logic_power` (stretch) | at most 1 mW | 2.310 mW, missed |
| `flow.cells`, `flow.area_um2` | | | 3378 cells, 50208 µm² without fillers |

The die is 406.5 µm square. In an earlier run of the flow, whose paths were not read again for this one,
the worst setup path was the combinational read from `reg_addr` to `reg_rdata` at the slow corner, the
worst hold path the second flop of a synchroniser at the fast corner, and the half-cycle path from
`swing_lo` kept 5.23 ns at the slow corner. In this run the worst setup and hold slacks are in the group of
`clk_ctl`.

Power is the timer's at the typical corner (1.2 V, 25 °C) with both clocks at 62.5 MHz and the default
activity on the inputs. Of the 2.310 mW, 1.287 mW is in the 376 flops and 0.968 mW in the clock tree,
which switch on every cycle whatever the data, and only 0.054 mW in the rest of the logic. The RTL gates no
clock, so the stretch row of 1 mW is missed.

`drc_violations` counts what the detailed router left. The flow's KLayout DRC was not run. Its own
`make lvs` is not used because it fails as installed, so the layout is not compared with its netlist.
