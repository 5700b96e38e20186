# Pump currents' operating point without the core's wire loads

Once the drawn core lost its `cw_*` wire loads, the `model` bench stopped at ss_hot in its static
pump-current deck (the transistor top with the PFD and filter replaced by static levels, at 0.6 V). The
first operating point converged, but the second, with the pump steered down, failed in gmin and source
stepping and then in the transient operating point, with singular steps inside a varactor feed resistor
of the core.

The deck now starts the four bank plates at 0.6 V and the tail at 0.3 V by `.nodeset`. Run by hand on
the decks of that run, the operating point then converged at ss_hot, and at tt and ff_cold it gave the
same up and down currents as before to 1e-9.
