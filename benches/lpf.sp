* lpf.sp -- whole filter's response at codes 6, 0 and 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice
.param bit0=0 bit1=1 bit2=1

* ---- Supply, reference and code ---------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode0  csrc0  0      {vdd*bit0}
vcode1  csrc1  0      {vdd*bit1}
vcode2  csrc2  0      {vdd*bit2}
rcode0  csrc0  code0  1k
rcode1  csrc1  code1  1k
rcode2  csrc2  code2  1k

* ---- Input through 100 Ohm --------------------------------------------------
vin     src    0      dc 0.8 ac 1
rsrc    src    in     100

* ---- Filter and its load ----------------------------------------------------
xdut    vdd 0 in out iref code0 code1 code2  llacap
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames

* Code 6, the row's
ac dec 50 100 1meg
let vout = v(out)
wrdata lpf.dat vout

* Codes 0 and 7, for the datasheet's curves
alterparam bit1=0
alterparam bit2=0
reset
ac dec 50 100 1meg
let vout = v(out)
wrdata lpf0.dat vout

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
ac dec 50 100 1meg
let vout = v(out)
wrdata lpf7.dat vout
.endc
.end
