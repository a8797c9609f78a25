* dc.sp -- test input: a bench on a leaf schematic alone
r1 in 0 1k
.end
