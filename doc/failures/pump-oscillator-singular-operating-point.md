# pump bench: singular matrix in an oscillator run at ss_hot

## Seen

At `ss_hot`, mismatch sample 1 of the `pump` bench printed no figures. One of its oscillator runs, which
hold the core, the bias block and the core's loads but no pump, stopped on a singular matrix in the
operating point. With the bias block and peak detector that were in place at the time, a sweep of the
oscillator deck over every band at codes 8, 16, 24 and 31 and `vctrl` 0.6 and 0.7 V gave the warning twice
in 128 operating points: band 1 at code 8 ("check node xcore.var_tap2") and band 1 at code 16
("check node xcore.var_tap1"). Both repeated when run alone. With the present cells the same sweep gave
none, and samples 1 and 2 at `ss_hot` passed, but the hazard is unchanged.

## Cause

It is the fault described for the `vco` bench. Every operating point with an npn13G2 misses its first
Newton solve and goes on to gmin stepping. The varactor tap string of the core is fed and drained by
matched current sources, and `vvar` at its foot is set by the bias block's own current source, so a gmin
step can leave that island without a defined voltage. The oscillator decks of the `pump` bench lacked the
starting value that the `vco` bench gives `vvar`.

## Fix

The oscillator deck, and the loop deck where the core loads `vctrl`, give `vvar` a starting value of
0.5 V with `.nodeset`, which only guides the search. The same sweep with the old cells then gave no warning.
A singular matrix still fails the run and the sample.
