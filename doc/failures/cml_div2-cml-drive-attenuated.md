# cml_div2: second and third dividers ran free

## Seen

In the first draft every instance coupled its clock through the same capacitive divider, which passes a
third of the drive to the NMOS clock gates. In the divider bench deck at `tt` with an 8 GHz tank drive of
0.4 V a side (schematic), the first divider divided, but the second put out about 9.3 GHz and the third
about 5.9 GHz instead of 2 and 1 GHz.

## Cause

The divider was sized for the tank, which swings 0.35 to 0.45 V a side. The second and third dividers are
driven by a CML output of about 0.15 V a side, so their clock gates saw about 55 mV a side. That is too little
to steer the tail current, and the latch loop oscillated at its own rate.

## Fix

The coupling capacitor is now sized from `itail`. The 3m instance keeps 0.3 of the tank swing to stay
within its 25 fF input budget, and the 1.6m and 1m instances pass 0.88 of the CML swing. All three stages
then divide at `tt`, `ss_hot` and `ff_cold`.
