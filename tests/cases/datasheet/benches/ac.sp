* ac.sp -- test input: a bench on the level above the drawn cell
.include circuits/top.spice
xt in 0 top
.end
