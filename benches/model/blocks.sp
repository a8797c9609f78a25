* ---------------------------------------------------------------------------
* blocks.sp -- the model's parameters from the blocks, codes 0 to 7
* ---------------------------------------------------------------------------
* The circuit part of the model bench: benches/model.py puts the corner's
* header and the cells ahead of it and writes the analyses after it.  The
* bias cell feeds every block as it feeds the core, each output behind an
* ammeter.  The signal chain is broken between blocks: the CCII's Z outputs
* are held at mirror_in's input level, mirror_in takes a current source at
* the Z current and drives a source at the squarer's input level, and the
* squarers take current sources at mirror_in's output current, so each block
* is read alone.

.param code = 7
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4)}
.param iz_a = 933n  iz_b = 933n  vz = 0.68  vsq = 0.72  cw_x = 0

* ===========================================================================
* Supply and bias cell
* ===========================================================================
Vdd      vdd       0          {vdd}
Iref     vdd       iref       10u
Rref     vdd       iref       10meg
Vc0      cd0       0          {vdd*b0}
Vc1      cd1       0          {vdd*b1}
Vc2      cd2       0          {vdd*b2}
Rc0      cd0       code0      1k
Rc1      cd1       code1      1k
Rc2      cd2       code2      1k
Xbias    vdd 0 iref code0 code1 code2 b_icc b_is b_ima b_imb b_iaa b_iab b_ifa b_ifb b_io b_ibuf bias
Vicc     b_icc     c_icc      0
Vis      c_is      b_is       0
Vima     b_ima     m_ima      0
Vimb     b_imb     m_imb      0
Viaa     b_iaa     s_iaa      0
Viab     b_iab     s_iab      0
Vifa     b_ifa     s_ifa      0
Vifb     b_ifb     s_ifb      0
Vio      b_io      s_io       0
Vibuf    b_ibuf    n_ibuf     0

* ===========================================================================
* CCII with C_X: the kit's MIM and the drawn X wiring behind an ammeter
* ===========================================================================
* Y is driven straight, so Vy reads Y's own current.
Vy       c_y       0          dc 0.8 ac 1
Xccii    vdd 0 c_y c_x c_x c_zp c_zn c_icc c_is ccii
Vx       c_x       c_xm       0
XCx      c_xm      0          sky130_fd_pr__cap_mim_m3_1 W=44.05 L=44.05 MF=1 m=1
Cxw      c_xm      0          {cw_x}
Vzn      c_zn      0          {vz}
Vzp      c_zp      0          {vz}

* ===========================================================================
* mirror_in, sides A and B: Z current in, OUT at the squarer's input level
* ===========================================================================
Iza      m_ina     0          dc {iz_a} ac 1
Izb      m_inb     0          dc {iz_b} ac 1
Xmia     vdd 0 m_ina m_outa m_ima mirror_in
Xmib     vdd 0 m_inb m_outb m_imb mirror_in
Vouta    m_outa    0          {vsq}
Voutb    m_outb    0          {vsq}

* ===========================================================================
* Squarers and mirror_out: mirror_in's currents in, FO held at 0.8 V
* ===========================================================================
Iina     vdd       s_ina      dc 14u ac 0
Iinb     vdd       s_inb      dc 14u ac 0
Xsqa     vdd 0 s_ina s_fo s_iaa s_ifa squarer
Xsqb     vdd 0 s_inb s_ob s_iab s_ifb squarer
Xmo      vdd 0 s_ob s_fo s_io mirror_out
Vfo      s_fo      0          dc 0.8 ac 0

* ===========================================================================
* Node F's own parts: C_F with R_d, and the buffer's input
* ===========================================================================
Vf       n_f       0          dc 0.8 ac 0
Xrd      n_f n_fd 0           sky130_fd_pr__res_high_po w=2.85 l=1.4
XCf1     n_fd      0          sky130_fd_pr__cap_mim_m3_1 W=69.66 L=69.66 MF=1 m=1
XCf2     n_fd      0          sky130_fd_pr__cap_mim_m3_1 W=69.66 L=69.66 MF=1 m=1
XCf3     n_fd      0          sky130_fd_pr__cap_mim_m3_1 W=69.66 L=69.66 MF=1 m=1
XCf4     n_fd      0          sky130_fd_pr__cap_mim_m3_1 W=69.66 L=69.66 MF=1 m=1
Vb       n_b       0          dc 0.8 ac 0
Xbuf     vdd 0 n_b n_out n_out n_ibuf opamp
Cload    n_out     0          5p
.end
