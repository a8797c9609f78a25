* filter.sp -- power-up, then a 20 mV input step, code 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice
.param powered=0 level=0.8

* ---- Supply ramps from 0 V in 10 us ------------------------------------------
vdd     vdd    0      pwl(0 {vdd*powered} 10u {vdd})
iref    vdd    iref   10u
rref    vdd    iref   10meg
rcode0  vdd    code0  1k
rcode1  vdd    code1  1k
rcode2  vdd    code2  1k

* ---- Input: 0.8 V, 20 mV step at 250 us with a 1 ns edge, through 100 Ohm --
vin     src    0      pwl(0 {level} 250u {level} 250.001u {level+0.02})
rsrc    src    in     100

* ---- Filter and its load ----------------------------------------------------
xdut    vdd 0 in out iref code0 code1 code2  llacap
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 400u
let vin = v(in)
let vout = v(out)
let vnode = v(xdut.f)
let isupply = i(vdd)
let vsupply = v(vdd)
wrdata filter.dat vin vout vnode isupply vsupply

* DC gain from IN to OUT, 20 mV around 0.7 V and 0.9 V, supply on
alterparam powered = 1
alterparam level = 0.69
reset
op
let low = v(out)
set low = "$&low"
alterparam level = 0.71
reset
op
let gain = (v(out) - $low)/0.02
echo "dc_gain_07 = $&gain"

alterparam level = 0.89
reset
op
let low = v(out)
set low = "$&low"
alterparam level = 0.91
reset
op
let gain = (v(out) - $low)/0.02
echo "dc_gain_09 = $&gain"
.endc
.end
