# The compare bench's session kept every node and ran out of memory

**Seen.** In the CI run of commit beed564 every `compare` run stopped at its 60-minute time-out, and
the same bench run alone at the three corners on commit 4242d55 (with up to seven other runs on eight cores)
did too. The kernel's log showed ngspice killed for want of memory at about 9 GB, after which the bench's
next try (the default solver, about twice as slow as KLU) could not finish in time.

**Cause.** `Session.run_to` in `benches/settle.py` sent `delete all` before each segment to clear the
last segment's breakpoint. ngspice's `delete all` removes the saves as well as the breakpoints, and the
session gave its `save` once, before the first segment, so the transient started with no save and kept
every node of the whole loop: about 30 MB a nanosecond, 9 GB for the 280 ns of `compare`. A 2 ns run of the
same deck kept 73 MB with its three saved vectors and 130 MB without them.

**Fix.** The first segment gives its saves after the delete and before `tran`; later segments only
resume, and a transient that has started keeps the saves it started with.
`tests/test_settle.py` runs two segments of an RC ladder through ngspice's pipe and finds only the saved
vector and time.
