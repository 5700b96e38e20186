# The whole loop was released while the oscillator was still settling

**Seen.** In compare runs at tt and ss_hot on commit 0f8a11d, started in lock within 0.2 MHz and at the
settled phase that the PFD and pump runs predicted, the phase error moved away from its start by 1.0 ps at
tt and 2.2 ps at ss_hot over the first five cycles, and then crept back with the loop's slow mode (135 ns
at tt). The drift check before the phase step held only after 40 cycles at both corners, so that
`compare` simulated 160 ns of its 310 ns before the step. The `open` run of that start measured the
oscillator 1.58 MHz fast at tt, where the settled runs had found it 0.11 MHz slow.

**Cause.** The dividers were released at 5 ns, while the oscillator frequency was still settling after
the start. In the 20 ns settled runs it ran 1.8 MHz fast at 3 ns, 1.3 MHz at 5 ns and 0.2 MHz at 18 ns,
while `vctrl` and the varactor network settled after the tank's start. The settled runs measure the
frequency only over their last 2.5 ns, so the loop started from a point that they had not measured, and
about 1 ps of phase went into the slow mode.

**Fix.** The compare bench releases its dividers at 20 ns, as the settled runs end, and its `open` run
measures the frequency over the same window as they do. In compare runs at tt and ss_hot with the later
release, the phase error no longer moved away at tt, moved 1.0 ps in the first cycle at ss_hot, and the
drift check held after 25 and 30 cycles. `lock` and `cycles` keep the release at 5 ns. The later one
adds 15 ns to each of their runs, and it was not run there.
