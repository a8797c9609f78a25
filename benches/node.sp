* node.sp -- loop gain through node F, codes 0 and 7
* ---------------------------------------------------------------------------

.include circuits/llacap.spice
.param code=0

* ---- Supply, reference and code --------------------------------------------
vdd     vdd    0      {vdd}
iref    vdd    iref   10u
rref    vdd    iref   10meg
vcode   csrc   0      {vdd*code/7}
rcode0  csrc   code0  1k
rcode1  csrc   code1  1k
rcode2  csrc   code2  1k

* ---- Input resistor from a 0.8 V source ------------------------------------
vin     src    0      0.8
rsrc    src    in     100
xr      in f 0  sky130_fd_pr__res_high_po  w=0.69 l=211.2

* ---- Loop broken between FO (return) and F (forward) ------------------------
* Middlebrook's double injection: series voltage, then shunt current.
vinj    f      fo     dc 0 ac 0
iinj    0      f      dc 0 ac 0

* ---- Device under test and its load -----------------------------------------
xdut    vdd 0 f fo iref code0 code1 code2 ibuf  active_cap
xbuf    vdd 0 f out out ibuf  opamp
cload   out 0 5p

.control
set wr_singlescale
set wr_vecnames
foreach value 0 7
  alterparam code = $value
  reset
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1k 2g
  let voltage_ratio = -v(fo)/v(f)
  set forward_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1k 2g
  let current_ratio = i(vinj)/(1 - i(vinj))
  let tv = {$forward_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  wrdata node{$value}.dat loop
end
.endc
.end
