# vco: drift room negative at tt

## Seen

With the bank step of about 83 MHz at 8 GHz and `vvar` falling 0.41 mV/K, `drift_room_mv` was -7.9 mV at tt
for codes and band chosen at -40 C and the oscillator at 105 C (band 9), and +20.5 mV the other way
(`vco` bench, schematic). At fixed code 14 the tank ran 18.9 MHz lower at 105 C than at -40 C at
`vctrl` 0.6 V in band 8, 11.5 MHz lower at 0.4 V and 27.5 MHz lower at 0.8 V.

## Cause

The varactors' threshold falls about 0.50 mV/K, faster than the replica behind `vvar`, so at hot their
gates stand relatively higher and their capacitance rises; their slope also drops at hot near the top of
the lock span. A target just above a decision point, chosen cold, then needed more than 0.8 V at hot.

## Fix

The `vvar` replica runs in weak inversion (80 um over 1 um at 10 uA) with a 31 kOhm offset, which keeps
`vvar` near 0.5 V at tt and makes it fall about 0.35 mV/K faster, and the bank capacitors are 7 % smaller,
which brings the step at 8 GHz to about 77 MHz. The varactor coupling capacitors grew by a quarter to keep
the gain near 410 MHz/V at ff_cold. `drift_room_mv` is now 48.3 mV at tt and 66.8 mV at ff_cold, the worse
of the two directions in each case (`vco` bench, schematic).
