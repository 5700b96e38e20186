# Starting error after the oscillator swap

When the transistor core replaced the phase-domain stand-in, the loop deck stopped before its first
reference edge with a starting frequency error of -11.6 MHz, above the 5 MHz the start procedure allows.

The vctrl of 32 times the reference had been found with vctrl forced by an ideal source. That source holds
the varactors' source and drain at an AC ground. In the loop they sit on the filter, whose C3 of 0.3 pF
lets the common-mode second harmonic of the varactor current move vctrl, so the rectified charge lifted
vctrl by about 17 mV within 2 ns of start-up and the tank ran at another frequency.

The search now preloads the filter to the trial vctrl and measures the oscillator with the reference held
low and the feedback dividers in reset, exactly as the loop run starts. The starting error after the fix
was -0.13 MHz at `tt` (stage 8 of `make swap`, schematic).
