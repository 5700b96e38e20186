# Pump currents' operating point without the core's wire loads

Once the drawn core lost its `cw_*` wire loads, the `model` bench stopped at ss_hot in its static
pump-current deck (the transistor top with the PFD and filter replaced by static levels, at 0.6 V). The
first operating point converged, but the second, with the pump steered down, failed in gmin and source
stepping and then in the transient operating point, with singular steps inside a varactor feed resistor
of the core.

Run by hand on the decks of that run and of a later one with another pump code, a `.nodeset` of the
bank plates and the tail cured the first deck only, and `.options rshunt=1e12` cured both but stalled the
operating point at tt and ff_cold. The deck is therefore run as before, and only when its operating point
fails is it run again with the 1 TOhm shunt on every node (1 pA a volt).
