# The whole loop is released while the oscillator is still settling

**Seen.** In compare runs at tt and ss_hot on commit 0f8a11d, started in lock within 0.2 MHz and at the
settled phase that the PFD and pump runs predicted, the phase error moved away from its start by 1.0 ps at
tt and 2.2 ps at ss_hot over the first five cycles, and then crept back with the loop's slow mode (135 ns
at tt). The drift check before the phase step held only after 40 cycles at both corners, so that
`compare` simulated 160 ns of its 310 ns before the step. The `open` run of that start measured the
oscillator 1.58 MHz fast at tt, where the settled runs had found it 0.11 MHz slow.

**Cause.** The dividers are released at 5 ns, while the oscillator frequency is still settling after the
start. In the 20 ns settled runs it ran 1.8 MHz fast at 3 ns, 1.3 MHz at 5 ns and 0.2 MHz at 18 ns,
while `vctrl` and the varactor network settled after the tank's start. The settled runs measure the
frequency only over their last 2.5 ns, so the loop starts from a point that they have not measured, and
about 1 ps of phase goes into the slow mode.

**Tried.** With the dividers released at 20 ns, as the settled runs end, the phase error no longer moved
away at tt and moved 1.0 ps in the first cycle at ss_hot, and the drift check held after 25 and 30
cycles. In the CI run of commit b028e7c, which released `compare` alone at 20 ns, the tt run gave
12.61 % after 25 cycles. That run took about two hours, and its last run to end was `compare` at
ff_cold, which holds after 20 cycles either way and so only gained the 15 ns that the later release adds
to its `open` run and to its closed run. The release was put back to 5 ns for every bench, so the
finding stands open; a start that is released late only where it shortens the run is the fix to try next.
