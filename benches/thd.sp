* thd.sp -- THD of the node current, 2 kHz, 200 mV peak-to-peak, code 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice

* ---- Supply, reference and code --------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode   csrc   0      {vdd}
rcode0  csrc   code0  1k
rcode1  csrc   code1  1k
rcode2  csrc   code2  1k

* ---- Node drive: 0.8 V, 100 mV peak at 2 kHz, through 100 Ohm --------------
vin     src    0      dc 0.8 sin(0.8 0.1 2k)
rsrc    src    sense  100
vsense  sense  f      0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 2.5m
let inode = i(vsense)
wrdata thd.dat inode
.endc
.end
