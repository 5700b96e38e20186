# The loop bench ran past its time-out on a slower machine

**Seen.** `signoff sim signoff/pll.toml loop --corner tt` on commit d6190c3, alone on an eight-core
machine, stopped at its 90-minute time-out during the 150 ns after the step. The whole loop had settled
after 35 cycles, from 3.54 ps to -1.89 ps, with a drift of 0.335 ps between its last two ten-cycle means.

**Cause.** That machine ran the whole transistor loop at about 15 CPU s a nanosecond, and the `peak`
bench at tt took 997 CPU s alone against 468 to 527 s under load in the CI run of commit 7e78f65. The
90 minutes had been set from the `compare` runs on the faster machine of that CI run, 48 to 58 minutes
under load.

**Fix.** Each long bench's time-out in `signoff/pll.toml` is about twice its longest run seen under load,
and `loop` has 150 minutes. The run's length is bounded by its cycle count (at most 75 before the step),
not by the time-out.

Commit d6190c3 and the commits after it up to 86af1cf did not land; their work is in commit 3db119a.
