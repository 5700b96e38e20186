# Cold start slow away from 27 °C

The model's cold start took 58 CPU seconds at tt, 937 at ff_cold and more than 30 minutes at ss_hot. The
same deck ran as fast as at tt with the temperature set to 27 °C, and with ideal resistors and capacitors
in place of `loop_filter` at 105 °C. The first 45 µs ran in a few seconds at every temperature. The time
went into the stretch in which `preset` holds the filter at `vpre` and the band search counts, so almost no
current flows in the kit's rppd resistors.

The rppd model (r3_cmc, with its thermal node) cut the time step to a crawl there at the default
tolerances when the temperature differed from its nominal one. Neither a larger `abstol` nor a larger
`vntol` alone cured it.

The cold start deck now sets `abstol=1e-10` and `vntol=1e-5`. The loop's currents are some hundred
microamperes and its voltages change by millivolts, so both are far below what the run resolves. The
whole 700 µs cold start at ss_hot with 105 °C then took 81 seconds and ended in band 12 and code 19, those of the
transistor calibration at ss_hot, with `locked` high.

In the CI run of commit 7bae998 the cold start of the `filter_resistor` fault (R1 ten times too small) at
ff_cold still crawled under trap integration and reached the bench's 30-minute limit, so the fault went
uncaught. The same deck under gear integration ran the whole 700 µs in 63 seconds and ended locked in band
3 with code 12. The cold start now uses gear.
