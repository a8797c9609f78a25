* noise.sp -- output noise, 1 Hz to 100 kHz, code 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice

* ---- Supply, reference and code 7 -------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
rcode0  vdd    code0  1k
rcode1  vdd    code1  1k
rcode2  vdd    code2  1k

* ---- Input at 0.8 V through 100 Ohm ------------------------------------------
vin     src    0      dc 0.8 ac 1
rsrc    src    in     100

* ---- Filter and its load ----------------------------------------------------
xdut    vdd 0 in out iref code0 code1 code2  llacap
cload   out 0 5p

.control
noise v(out) vin dec 20 1 100k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
