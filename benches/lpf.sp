* lpf.sp -- whole filter's -3 dB frequency, code 6
* ---------------------------------------------------------------------------

.include circuits/llacap.spice

* ---- Supply, reference and code 6 -------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode   csrc   0      {vdd}
rcode0  0      code0  1k
rcode1  csrc   code1  1k
rcode2  csrc   code2  1k

* ---- Input through 100 Ohm --------------------------------------------------
vin     src    0      dc 0.8 ac 1
rsrc    src    in     100

* ---- Filter and its load ----------------------------------------------------
xdut    vdd 0 in out iref code0 code1 code2  llacap
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 100 1meg
let vout = v(out)
wrdata lpf.dat vout
.endc
.end
