# osc_core: tap filters slower than their RC

## Seen

The first tap filters had 366 kOhm and two 1.35 pF MIMs each, a 160 kHz corner by their own RC. In the
`core` bench's run from bias off on the extracted core at tt (tail DAC off, bias currents stepped on),
the taps rose with a 1.75 us time constant, and tap 3 was still 6.4 mV short 9.2 us after the bias came
on, when the logic's band search opens its first count window. With one MIM a tap the time constant fell only to 1.05 us.

## Cause

The filter capacitors charge through the tap string and `vvar`'s source as well as through their own
resistors. The string is fed by current sources, so every tap's charging current lowers the string's
current below it and holds the lower taps back. The two runs fit a time constant of about 0.35 us that
does not scale with the capacitor, plus 0.70 us for each 1.35 pF.

## Fix

One 1.35 pF MIM a tap and 319 kOhm (13 segments of 48 um). The taps now settle with 0.94, 1.0 and
0.78 us and are within 0.07, 0.14 and 0.008 mV of their level 9.2 us after the bias steps on, at tt,
ss_hot and ff_cold (`core` bench, extracted layout, row `core_tap_settle`, at most 1 mV).
