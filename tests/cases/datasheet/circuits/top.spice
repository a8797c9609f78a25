* top.spice -- test input: a level holding the drawn cell
.subckt top a b
xc a b core
.ends top
.subckt core a b
r1 a b 1k
.ends core
