* ceqmm.sp -- C_EQ at 10 kHz, 20 mV peak, code 0, one mismatch sample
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
vin     src    0      dc 0.8 sin(0.8 0.02 10k)
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
* The row's own stimulus, as ceq.sp: at code 0 the CCII carries no standing
* current, and its small-signal (AC) input capacitance reads 1.6 % to 2.5 %
* above the 20 mV figure.  Four periods with a 0.5 us step, the last three
* read: 0.02 % from ceq.sp's 0.1 us step, at a quarter of the time
set wr_singlescale
set wr_vecnames
tran 0.5u 400u
let vnode = v(f)
let inode = i(vsense)
wrdata ceq0.dat vnode inode
.endc
.end
