# A pump mismatch sample passes its time-out under load

**Seen.** In the landing CI of commit db7418e, the `pump` bench at ss_hot, mismatch sample 2, had not
finished after its 10 minutes, so the stretch spur row had one value missing and the spec check failed.
The same sample took 428 CPU s and about 7 minutes in the CI run of commit b028e7c.

**Cause.** At that sample every KLU try of the loop decks fails (`klu_fallbacks = 4`), so the default
solver takes each run after the failed try. With eight bench runs and the vco bench's second ngspice on
eight cores, the sample's wall time grows past 10 minutes.

**Fix.** The bench's time-out is 20 minutes. The design and the sample are unchanged.
