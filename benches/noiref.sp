* noiref.sp -- IREF left open: power-up, OUT level and largest node voltage
* ---------------------------------------------------------------------------

.include circuits/llacap.spice
.param powered=0

* ---- Supply ramps from 0 V in 10 us; IREF unconnected; code 7 ---------------
vdd     vdd    0      pwl(0 {vdd*powered} 10u {vdd})
rcode0  vdd    code0  1k
rcode1  vdd    code1  1k
rcode2  vdd    code2  1k

* ---- Input at 0.8 V through 100 Ohm ------------------------------------------
vin     src    0      0.8
rsrc    src    in     100

* ---- Filter and its load ----------------------------------------------------
xdut    vdd 0 in out iref code0 code1 code2  llacap
cload   out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
let out_v = v(out)[length(v(out)) - 1]
echo "out_v = $&out_v"
let last = length(v(out)) - 1
print v(xdut.ibuf)[last] v(xdut.xbuf.first)[last] v(xdut.xbuf.mirror)[last] v(xdut.f)[last] v(xdut.xbuf.tail)[last]
alterparam powered = 1
reset
op
wrdata noiref.dat all
.endc
.end
