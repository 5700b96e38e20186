# pump bench: operating point lost with the core as the vctrl load

## Seen

At `ss_hot`, with the pump at code 6, the loop deck of the `pump` bench stopped with "Transient op failed,
timestep too small" and every node at NaN. The same deck solved at code 0, and it solved without the core.
The core hangs on vctrl in this deck only as the varactors' load, with its tail off.

## Cause

With the tail off, the emitters of the pair float. From the default starting point the Newton iterations
sent the HBT model's temperature limiting function a NaN, and gmin and source stepping did not recover.
Running the tail at code 1 alone did not help.

## Fix

The tank nodes start at vcc through `.ic`, and the tail runs at code 1, far below start-up. The bench fails
if the tank moves by more than 10 mV, so the core cannot start to oscillate unseen.
