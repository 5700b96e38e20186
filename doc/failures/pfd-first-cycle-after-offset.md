# PFD window read in the cycle of the offset change

**Seen.** In the CI run of commit 86af1cf the `pfd` bench stopped at ss_hot with "the level is not held
from cycle to cycle", so the four window rows had no figure there. A quarter period after the first
reference edge 300 ps behind fb, `phase_ok` stood at 0.736 V against a 0.57 V threshold and was low one
cycle later.

**Cause.** Commit 4c955fe cut each offset segment from three cycles to two and read both, on the belief
that `phase_ok` follows a new offset within its cycle. At ss_hot its fall takes longer than the quarter
period before the sample. That change had been run at tt only.

**Fix.** Each segment is three cycles again and its first cycle is left out, as before commit 4c955fe.
`signoff sim signoff/pll.toml pfd` on the work tree then met the four rows at tt, ss_hot and ff_cold, with
every figure equal to that of the CI run of commit c1a7bb6 at the same corner. The CI run of commit 5e8d241 met the four rows at every corner. Commits 4c955fe, c1a7bb6 and
86af1cf did not land; their work is in commit 3db119a.
