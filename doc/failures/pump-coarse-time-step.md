# pump bench: time step moved the edges

## Seen

With a largest time step of 20 ps, the loop run at `tt` measured the feedback 0.5 ps behind the reference
and a net charge of -0.3 fC a cycle. The same deck with a 2 ps step put the feedback 4.4 ps ahead of the
reference and the charge at -5.5 fC a cycle. The PFD sizes tuned with the 20 ps step had to be tuned again.

## Cause

The truncation-error control let the divider's and the PFD's 40 to 100 ps edges pass in two or three
steps, which moves their timing by a few ps and the pump's switching with it.

## Fix

The `pump` bench and the `pfd` bench run with a largest step of 5 ps, which lands within 0.2 ps and
0.2 fC of the 2 ps run. A reltol of 1e-4 changed neither figure.
