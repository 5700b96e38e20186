# pll_ctrl: the band search could leave the nearest band out

## Seen

The tie case of the design review (two adjacent bands at +0.7 and −1.99 counts of a 2048-cycle window)
was worked by hand through the first version of the search, before the testbench ran. That version kept a
bit of the binary search when the 256-cycle count was below 256, compared the band found with the band
above it on 2048-cycle windows, and on equal distances added a second 2048-cycle count of each band.

## Cause

The band at −1.99 counts reads 255 or 256 on a 256-cycle window. When it reads 256 the search ends one band
lower, and the pair compared holds the −1.99 band and the one below it, not the +0.7 band. The sums of two
separate 2048-cycle counts could also still tie, because each count is rounded on its own: the +0.7 band
can read +2 over the two windows and the −1.99 band −2.

## Fix

The search keeps a bit when the count is at most 256 and then compares the band found with both of its
neighbours, as `RECHECK` does. Bands at equal distance are counted again on single 4096-cycle windows, on
which the two bands of the case read +1 or +2 and −4 or −3. The four tie cases of the logic bench cover both
orders of the bands and both readings. The band search now takes one more 2048-cycle window, about 33 µs.
