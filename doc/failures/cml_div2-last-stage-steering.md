# cml_div2: third divider skipped edges at a corner crossing

## Seen

With every clock pair at 37.5 uA/um at balance, the divider bench deck run at slow MOS, hot (105 °C), low
supply, best-case resistors and capacitors and worst-case HBTs (schematic, 20 uA ideal bias) showed
`chain_divides` at 0 for a 0.35 V tank drive at 7.3 and 8.7 GHz. The first and second dividers divided,
and the third divider put out periods between 470 and 920 ps instead of 920 ps.

## Cause

The low-value resistors cut the CML swing at that crossing, and the second divider's output fed the third
divider's clock pair with about 0.1 V a side. At that density the clock pair steered only part of the tail
current, so the latch outputs drooped into plateaus while held. The plateaus in the second divider's output
left the third divider's clock near balance for part of each cycle, and it toggled on its own.

## Fix

The 1m instance runs its clock pair at 25 uA/um, which steers more of its current for the same drive. The
chain then divides at every crossing that was run. At `ss_hot` it still divides with every bias current
lowered to 14 uA (70 %) and fails at 12 uA. The bias block's currents follow the resistor corner, so the
swing holds better on the chip than with the ideal 20 uA of this run.
