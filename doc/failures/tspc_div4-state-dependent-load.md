# Feedback edge moved on alternate cycles

The first whole transistor loop at `tt` locked with a ratio of 32, but its phase error alternated by
2.3 ps from one reference cycle to the next, which put the wander over the last ten cycles at 2.7 ps
against the 2 ps of the specification. The oscillator's period was clean to 0.015 ps, and the feedback
period alternated by exactly that amount.

The count divider hangs on the feedback net. Its first stage clocked the net directly, and the charge that
its clock gates draw depends on the stage's state, which changes every feedback cycle. The feedback edge at
the PFD therefore moved on alternate cycles.

Every `tspc_div4` now takes its clock through two inverters, whose load on the pin is the same in every
state. The wander of the same run fell to 0.48 ps (`lock` at `tt`, schematic).
