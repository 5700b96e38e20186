# osc_core layout: empty npn13G2 cells

## Seen

The first extraction of the drawn core found no npn13G2 at all, and both tank lines lacked their
collectors (`signoff extract signoff/core.toml osc_core`).

## Cause

The script placed `npn13G2` before any library held it, so Magic made an empty cell of that name.

## Fix

The script reads `sg13g2_pr.gds` after `gds readonly true` before it places anything, so the kit's
cell keeps its own layers and is written back unchanged.
