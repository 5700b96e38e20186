# Cold start stalled after the operating point

The first cold start of the behavioural loop reached 9 µs of simulated time in a few seconds and then
took more than five minutes for the next 5 µs. The written waveforms showed `vctrl` at about -6e9 V from
the start.

At the operating point the logic's outputs are not yet known, so the bridges gave `preset` low. `cp` then
had no DC path, because the behavioural pump is a current source and the filter holds only capacitors
towards ground, and the operating point left the filter at an absurd voltage. The oscillator model ran
at a negative frequency until the logic raised `preset`, and the preset source then drained the filter
slowly with the time step cut short at every logic event.

The bench now holds `preset` for the first 100 ns of the run whatever the logic drives, which is the
logic's own reset state, so the operating point puts `cp` at `vpre`. The full cold start at tt then took
63 CPU seconds for 700 µs (stand-in fits, schematic filter).
