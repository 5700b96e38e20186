* a subcircuit line without its name

.subckt
r1 a b 1k
.ends
