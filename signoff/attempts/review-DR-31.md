# CI inside 75 minutes on 8 cores

The design review's DR-31 asks for CI inside 75 minutes on 8 cores. The row stays open in
`signoff/pending` with its best figure. Each attempt below names its commit and the run that measured it.
The commits from d6190c3 to 86af1cf did not land, since no landing CI of theirs ended within 120 minutes.
Their work came back as one commit, 3db119a; the CI runs named for them were made on those commits.

| Attempt | Commit | Run | Result |
|---|---|---|---|
| Bank fault at the `.ac` band table, filter fault at the filter's AC run, merged extraction of the core, `lock` and `compare` started near their settled phase | 259ec5c to fe14671 | landing CI of fe14671 | 94.6 minutes (5678 s) |
| Pump deck's operating point solved once a sample and handed to the KLU tries | 948288d, e127f7a | CI run of b028e7c | `pump` 7391 to 5604 CPU s over 24 samples, same worst figures |
| `lock` run in five-cycle segments until its drift is within half its limit | 39c1862 | CI run of b028e7c | `lock` 3217 to 2228 CPU s at tt |
| Dividers of `compare` released at 20 ns | 8e4cf3d, 879962b | CI run of b028e7c | drift check from 40 to 25 cycles at tt, but `compare` at ff_cold took 29.5 minutes to its start and passed its time-out; undone in eb9438d |
| `vco` one ngspice at a time | 3364aed | CI run of b028e7c | its runs held three cores until 30 to 34 minutes in, later than with two runs at a time; undone in eb9438d |
| Independent ngspice runs of each loop bench side by side (calibration's first band runs and detector rest, gain-step oscillator runs in pairs, static phase beside the open run, compare's fits and model steps, noise sources beside the impulse-sensitivity run) | 7e78f65 | CI run of 7e78f65 | 109.5 minutes (6569 s), 41786 CPU s against 119.6 minutes and 44540 CPU s for c2a7a5e; `compare` 2852 to 3486 CPU s against 3366 to 4227 s, but it still starts 49 to 50 minutes in and its transistor step runs alone, so CI stays over 75 minutes |
| One `loop` bench in place of `lock`, `cycles` and `compare`, whose locked rows come first so that its three runs start at once | d6190c3 | CI run of c1a7bb6 | 156.2 minutes (9373 s) and 68049 CPU s on a machine about half as fast (`peak` at tt 968 CPU s against 468 to 527 s); the `loop` runs took 5669 to 7872 CPU s and ended 98 to 135 minutes in |
| The whole loop started at its predicted settled phase, checked every two cycles from 20 and stepped after 40 at most; 50 steps a cycle of 32 fref; oscillator-only runs without the held feedback divider; fewer and shorter runs in `vco`, `pump`, `peak`, `pump_static`, `pfd`, `divider`, `tspc`, `core`, `model` and `settle`; the fits' pump currents from one deck of operating points | 4c955fe | `signoff sim signoff/pll.toml loop --corner ff_cold` on the work tree, then the CI run of 4c955fe | `loop` at ff_cold 6122 CPU s and 92 minutes against 7872 s and 134 minutes; the CI run had not ended at 120 minutes, on a machine that then ran the same work about a third slower (`flow` 1571 CPU s against 1146 s); `loop` took 5806 and 5916 CPU s at tt and ss_hot, `vco` 2997 to 3192 s and `model` 1738 to 2628 s, against 6005, 5669, 3014 to 3385 and 1663 to 2229 s in the CI run of c1a7bb6 |
| Every bench but `loop` at nice 5, so that the loop's runs keep their cores | 33a6da9 | CI run of 86af1cf | measured with the row below |
| The calibration's oscillator runs two at a time (the likely next run beside the one the search needs), one 5 ns run fewer a calibration, the open and static phase runs beside the settled runs; the `.ac` survey windowed about each resonance; only the drift points that `vco` reads; shorter `peak` runs, `pfd` probe without the pump and filter, `tspc` run to 66.5 ns at 10 ps steps; the core's `.ac` in `model` without its op and to 100 MHz; 20 kicks in `noise` | 86af1cf | CI run of 86af1cf on a clean clone | 125.8 minutes (7545 s) and 55601 CPU s over 73 bench runs; the `loop` starts took 15 to 20 minutes against 27 to 32, and `loop` at ff_cold ended 91 minutes in (6287 CPU s); `vco` 2481 to 2743 CPU s a corner, the 24 `pump` samples 9209 s |
| Every bench but `loop` one ngspice at a time: the calibration, start and noise runs of `model`, `settle` and `noise`, and the jobs of `vco` | 5e8d241 | CI run of 5e8d241 on a clean clone | 58.9 minutes (3531 s) and 25997 CPU s over 74 bench runs, both configurations SIGNOFF PASS, the figures of the README's results table and of the behavioural-loop document's tables the same as in the CI run of 86af1cf; the machine was about 2.3 times as fast (`flow`, which no change touches, 532 CPU s against 1242 s), so the run does not tell the change from the machine. Eight copies of one 5 ns oscillator deck run at once took 1.25 times the CPU of one alone, twelve 1.30 and sixteen 1.59 times, so runs beyond the cores cost CPU |
| Lock run and step run side by side from the same start, the step after four cycles | not committed | `signoff sim signoff/pll.toml loop --corner tt` on the work tree after 3db119a, with the two runs | the step run (about 170 ns) ended 24 minutes after its start, beside a 10-minute lock run, and the bench took 2549 CPU s; the lock rows and the drift were unchanged, `step_error_pct` 14.05 % against 13.05 % and the first crossing at 92 ns against 96 ns; left out, since the locked rows take the lock figures over the last ten cycles before the step and that run stepped after four |

The landing CI of commit db7418e took 109 minutes (6557 s) and 40052 CPU s over 74 bench runs. At that
CPU time eight perfectly packed cores need 83 minutes, above the 75 that DR-31 sets. signoff starts the
bench runs in the order of the locked rows, so the three `compare` runs (3079 to 3424 CPU s, one thread
each) started 38 to 42 minutes into the CI run of commit b028e7c and set its wall time. Sharing one calibration and start between the loop
benches at a corner (d82a2d1) would save about 400 to 900 CPU s a run in 13 runs, but the tool notes
forbid benches to share results, so it was undone in ef350f5 before any CI ran it.
