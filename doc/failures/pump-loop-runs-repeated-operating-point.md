# The pump bench solved each loop run's operating point twice

**Seen.** In the CI run of commit eebc392 the 24 `pump` samples took 7391 CPU s, a quarter of all bench
runs but `compare`, and 170 to 500 s each. Every sample counted four solver fallbacks. The last loop run
of ff_cold sample 7 took 78 s run alone: 11.5 s for a KLU try that failed, 19 s for the operating point on
the default solver with the shunt, after dynamic and true gmin stepping had both failed and source
stepping had passed, and 47 s for the transient itself.

**Cause.** The loop deck holds the core at its quiet code, whose pair's emitters hang on a DAC that is
nearly off. KLU's operating point went to NaN from the deck's own guesses, and each probe and loop run of
a sample solved the same operating point again on the default solver.

**Fix.** Each sample solves the deck's operating point once, on the default solver with the shunt, and
ngspice's `wrnodev` writes it out. Every probe and loop run of the sample then starts from it as a
`.nodeset` on KLU. KLU takes a `.nodeset` only where every node has a diagonal entry, which the shunt
gives, and without the shunt it stops on "out of memory". The first form solved the point with `op`,
which ignores the deck's `.ic` on the filter. In the CI run of commit 879962b that op failed at every
ss_hot sample and at tt sample 5 (timestep too small at the bias block's `xqa`), where the transients'
own operating point, with the `.ic`, had passed in the CI run of eebc392. The point is now taken from a
transient of 0.1 ps, which starts from the `.ic` as the loop runs do. At ff_cold samples 1 and 2 the
`op` form gave every figure the same to the printed digit as the CI run of eebc392, with no fallback,
and a sample took 207 to 212 CPU s on an otherwise quiet machine
(`signoff sim signoff/pll.toml pump --corner ff_cold --samples 2`).
