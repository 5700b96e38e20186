# core_via fault stopped in its build

Once `make draw` extracted the core to write its merged netlist, the `core_via` fault's build (`make
draw`) failed: `signoff extract` refuses a layout that does not match its schematic, so the planted
missing via stopped the build before the sign-off's LVS could catch it, and `signoff/core.toml` failed
its faults check (CI run of commit ac90093).

Fix: `make gds` draws the GDS alone, `make draw` builds on it, and the fault's build is `make gds`.
