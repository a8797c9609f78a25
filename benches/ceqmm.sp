* ceqmm.sp -- C_EQ at 10 kHz, code 0, one mismatch sample
* ---------------------------------------------------------------------------

.include circuits/llacap.spice

* ---- Supply, reference and code 0 -------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
rcode0  0      code0  1k
rcode1  0      code1  1k
rcode2  0      code2  1k

* ---- Node drive through 100 Ohm ---------------------------------------------
vin     src    0      dc 0.8 ac 1
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
ac lin 1 10k 10k
let ceq = 1e12*imag(i(vsense)/v(f))/(2*pi*10e3)
echo "c0_pf = $&ceq"
.endc
.end
