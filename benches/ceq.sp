* ceq.sp -- C_EQ at 10 kHz, 20 mV peak, codes 0 and 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice
.param bit0=0 bit1=0 bit2=0

* ---- Supply, reference and code --------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode0  csrc0  0      {vdd*bit0}
vcode1  csrc1  0      {vdd*bit1}
vcode2  csrc2  0      {vdd*bit2}
rcode0  csrc0  code0  1k
rcode1  csrc1  code1  1k
rcode2  csrc2  code2  1k

* ---- Node drive: 0.8 V, 20 mV peak at 10 kHz, through 100 Ohm --------------
vin     src    0      dc 0.8 sin(0.8 0.02 10k)
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 500u
let vnode = v(f)
let inode = i(vsense)
wrdata ceq0.dat vnode inode
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
tran 0.1u 500u
let vnode = v(f)
let inode = i(vsense)
wrdata ceq7.dat vnode inode
.endc
.end
