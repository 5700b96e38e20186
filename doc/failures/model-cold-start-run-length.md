# Cold start shorter than the calibration

The `model` bench at ss_hot on the extracted core failed with "preset never fell" after its 700 us cold
start. The logic had run the band search at the safe code (band 13), the code search up to code 18, the
band search again at that code and RECHECK once more, so its gain step began at 327 us and its three
windows of 8192 `clk_ctl` cycles (131 us each) ended near 720 us. Every step was the logic's normal
sequence; the run was too short for it.

Fix: the cold start runs for 900 us.
