* openpin.sp -- code 3 with CODE2 left open: C_EQ and the open pin's level
* ---------------------------------------------------------------------------

.include circuits/llacap.spice

* ---- Supply, reference; CODE0 and CODE1 high, CODE2 unconnected ------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
rcode0  vdd    code0  1k
rcode1  vdd    code1  1k

* ---- Node drive through 100 Ohm ---------------------------------------------
vin     src    0      dc 0.8 ac 1
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
set num_threads=1
op
let open_v = v(code2)
echo "open_v = $&open_v"
ac lin 1 10k 10k
let ceq = 1e12*imag(i(vsense)/v(f))/(2*pi*10e3)
echo "c3_pf = $&ceq"
.endc
.end
