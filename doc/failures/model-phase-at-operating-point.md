# Phase of the oscillator model at the operating point

The Verilog-A oscillator integrates its phase with `ddt`, which has no solution at the operating point,
where the frequency term stands alone. The operating point put the phase node at 6e19 cycles. A branch
on `analysis("static")` that tied the phase to its start value did not take effect in the operating
point of ngspice.

The model now ties both phases to their start values while `$abstime` is zero and integrates from the
first time point on. The phase then starts at its set value and reached 62.5 cycles after 1 µs at
62.5 MHz in the first test deck, as it should.
