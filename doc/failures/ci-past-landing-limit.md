# CI ran past the landing limit

**Seen.** The landing CI of commit 50e79cd stopped at its 120-minute limit. The CI run of commit c1a7bb6
on a clean clone had passed in 156.2 minutes (9373 s) with 68049 CPU s over 74 bench runs, on a machine
about half as fast as the one that the bench time-outs and CPU figures had come from.

**Cause.** The run was bound by CPU as much as by its longest run: 68049 CPU s on eight cores is at least
142 minutes. The `loop` runs took 5669 to 7872 CPU s, the 24 `pump` samples about 13,000 s, `vco` 3014 to
3385 s a corner, and `model`, `settle` and `noise` 1300 to 2540 s each. The `loop` run at ff_cold alone
ran 134 minutes, from its calibration through 40 cycles before the step and 38 after it. Under a full
load the same run takes more CPU than alone: the calibration of `model` at tt took 675 CPU s in that CI
run and 815 s in the CI run of commit 4c955fe, with less to simulate.

**Fix, in part.** The whole transistor loop starts at the settled phase that its PFD and pump runs
predict, in two-cycle segments from 20 cycles, and takes its step after 40 cycles at most. At ff_cold it
was still after 20 cycles (0.148 ps), and the run took 6122 CPU s and 92 minutes in place of 7872 s and
134 minutes (`signoff sim signoff/pll.toml loop --corner ff_cold` on the work tree before commit 4c955fe,
with 2.27 ps steps, extracted core). Oscillator-only runs leave out the held feedback divider. `vco`,
`pump`, `peak`, `pump_static`, `pfd`, `divider`, `tspc` and `core` make only the runs that their figures
read, and the pump currents of the fits come from one deck of operating points. Every bench but `loop`
runs at nice 5, so that the loop's runs keep their cores. The CI run of commit 4c955fe shows that this is
not yet enough. On a machine that then ran the same work about a third slower (`flow` 1571 CPU s
against 1146 s), `loop` took 5806 and 5916 CPU s at tt and ss_hot, `vco` 2997 to 3192 s and `model` 1738
to 2628 s, and the `loop` run at ff_cold was still running at 120 minutes.

**Second cut.** The calibration that `loop`, `model`, `settle` and `noise` each make runs the oscillator
transient that its search most likely asks for next beside the one it needs, and `loop` runs its open and
static phase runs beside its settled runs, so its start took 15 to 20 minutes in place of 27 to 32. The
`.ac` survey of `vco`, `bands` and `core` sweeps each band only about its resonance, on the same grid
points, and `vco`, `peak`, `pfd`, `tspc`, `model` and `noise` make fewer or shorter runs. The CI run of
commit 86af1cf took 125.8 minutes (7545 s) and 55601 CPU s, still over the landing limit on that machine.
A shorter swing run in the calibration (11 ns in place of 17.5 ns) moved the detector margins by at most
0.053 mV on the stored traces, but it moved the start's vctrl by up to 0.25 mV and its frequency error from
0.04 to 0.12 MHz at tt (`signoff sim signoff/pll.toml loop` at tt and ss_hot, stopped at the transistor
run), and the whole loop's drift at tt was already 0.442 ps against 0.5 ps, so it was
left out.

**Third cut.** The landing CI of that work did not end within 120 minutes either, so commit 86af1cf and
the commits before it back to d6190c3 did not land; their work is in commit 3db119a. A sign-off could then run
up to 16 ngspice processes on eight cores, since `model`, `settle`, `noise` and `vco` each ran two at once
beside the three `loop` runs. Eight copies of one 5 ns oscillator deck run at once on this machine took
1.25 times the CPU of one alone, twelve 1.30 and sixteen 1.59 times. Every bench but `loop` now runs one
ngspice at a time, with the same runs and figures, and no run guessed ahead is lost. The CI run of commit
5e8d241 took 58.9 minutes (3531 s) and 25997 CPU s, with both configurations SIGNOFF PASS, but on a
machine about 2.3 times as fast as that of the CI run of commit 86af1cf (`flow`, which neither change
touches, 532 CPU s against 1242 s), so it does not show how much of the gain is the change. On a machine
as slow as that one the same benches would need about twice the time, and CI would again be near the
landing limit. A lock run and a step run from the same start side by side, the step after four cycles, cut
the whole loop's longest run from about 236 ns to about 170 ns (`signoff sim signoff/pll.toml loop --corner
tt`: the step run ended 24 minutes after its start beside a 10-minute lock run), but moved `step_error_pct` from 13.05 %
to 14.05 %, and the locked rows take the lock figures over the ten cycles before the step, so it was left
out.
