# vco: singular matrix at the detector's rectifier node at ss_hot

## Seen

The CI run on a clean clone stopped the vco bench at ss_hot in its first gain deck with "singular
matrix: check node xpeak.rect", so every vco row went unmeasured there. All 32 AC runs of that deck had
written their results; the warning came from a gmin step of one operating point, which then converged.

## Cause

The mean-responding detector's nodes below the followers (rect, hold, pk, and the threshold chain above
its replica) reach the rest of the circuit only through rppd resistors. The r3_cmc model's conductance
falls at the large voltages that a gmin step can put across them, which leaves these nodes without a
path.

## Fix

The deck gives the detector's nodes starting values with `.nodeset`, at their rest levels below vcc as
read from an operating point at ss_hot; they only guide the search. The values sit in `benches/spice.py`
beside the one for `vvar`, which the pump bench's decks share. `signoff sim vco --corner ss_hot` then met
every vco row (689 CPU s, schematic).
