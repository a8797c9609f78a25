* core_ceq.sp -- C_EQ at 10 kHz, 20 mV peak, code 7, extracted core
* ---------------------------------------------------------------------------

* The drawn core is the only listed cell; the levels around it stay schematic.
.include circuits/llacap.spice
.include build/xschem/bias.spice
.include build/xschem/opamp.spice

* ---- Supply, reference and code 7 -------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode   csrc   0      {vdd}
rcode0  csrc   code0  1k
rcode1  csrc   code1  1k
rcode2  csrc   code2  1k

* ---- Node drive: 0.8 V, 20 mV peak at 10 kHz, through 100 Ohm --------------
vin     src    0      dc 0.8 sin(0.8 0.02 10k)
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

* ---- Fundamental over the last three periods --------------------------------
* C_EQ is Im(I/V)/w, from the cosine and sine averages of the node voltage and
* current over whole periods, which drop the DC level.
.control
set num_threads=1
tran 0.1u 500u
let phase = 2*pi*10e3*time
let vcos = v(f)*cos(phase)
let vsin = v(f)*sin(phase)
let icos = i(vsense)*cos(phase)
let isin = i(vsense)*sin(phase)
meas tran vc avg vcos from=200u to=500u
meas tran vs avg vsin from=200u to=500u
meas tran ic avg icos from=200u to=500u
meas tran is avg isin from=200u to=500u
let c7_pf = 1e12*(ic*vs - is*vc)/(vc*vc + vs*vs)/(2*pi*10e3)
print c7_pf
.endc
.end
