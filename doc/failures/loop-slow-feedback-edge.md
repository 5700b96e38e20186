# Static phase error of 58 ps with the transistor PFD

With every block on transistors, the loop at `tt` locked with a ratio of 32 but settled with the feedback
58 ps ahead of the reference, against 25 ps in the specification. The same PFD and pump, driven through
50 ohm with 50 ps edges in the `pfd` bench, balanced within 1.5 ps at the same vctrl of 0.787 V.

In the loop the feedback edge came from the output inverter of `tspc_div4`, sized for a light load, and
rose in 164 ps (10 to 90 %) into 200 um of wire, the PFD, the window detector and the count divider. The
PFD's DN flip-flop, clocked by that slow edge, released from its reset 14 to 17 ps after UP, and the loop
balanced the extra DN charge with a large lead of the feedback.

The output stage of `tspc_div4` is now three times wider, with a matching predriver, and the feedback edge
rises in 65 ps. The static phase error of the whole loop fell to 9.7 ps, with 0.09 ps of wander over the
last ten cycles (`lock` at `tt`, schematic). What remains is mostly the PFD's reset skew of 11.7 ps.
