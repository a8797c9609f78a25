// ---------------------------------------------------------------------------
// llacap.va -- behavioural model of the active capacitor at node F
// ---------------------------------------------------------------------------
// C_EQ(code) = C_F + k_a(code)·C_X, seen at F against VSS.
//   C_F     = c_f + c_y0 at code 0, where the CCII's loop is idle and does
//             not bootstrap Y's own capacitance
//   code    = b0 + 2·b1 + 4·b2, each bit V(CODEj)/vdd held to 0..1
//   k       = 5·(f_fix + code), the nominal multiplication
//   k_a     = k · (1 + e(code)), e from the block benches at each code
//   v_s     = V(F) through the active path's first pole f_p
//   i_a     = k_a·(a_x·C_X·dv_s/dt + g_x·(v_s - v_q))
//   I(F)    = C_F·dV/dt + g_fo·(V - v_q) + i_lim·tanh(i_a/i_lim) + i_os
// i_lim, the multiplier's largest output current, goes as IB² and so as k_a²,
// held at its code-1 value below code 1.
// Continuous-time constructs only: no cross, timer, transition or absdelay.

`include "constants.vams"
`include "disciplines.vams"

module llacap_cap(f, vss, code0, code1, code2);
  inout f, vss;
  input code0, code1, code2;
  electrical f, vss, code0, code1, code2;
  electrical s;                                   // v_s: V(F) behind f_p

  // ---- Code and gain ------------------------------------------------------
  parameter real vdd    = 1.8;                    // code level, V
  parameter real f_fix  = 0.0    from [0:2];      // fixed leg, units
  parameter real e1     = 0.0;                    // k_a error at codes 1..7
  parameter real e2     = 0.0;
  parameter real e3     = 0.0;
  parameter real e4     = 0.0;
  parameter real e5     = 0.0;
  parameter real e6     = 0.0;
  parameter real e7     = 0.0;

  // ---- Capacitors, loss, limit, offset, pole -------------------------------
  parameter real c_x    = 4e-12  from (0:inf);    // X capacitance, F
  parameter real a_x    = 1.0    from (0:inf);    // X over Y, 10 kHz
  parameter real c_f    = 40e-12 from [0:inf);    // node capacitance at F, F
  parameter real c_y0   = 0.0;                    // Y's own, more at code 0, F
  parameter real g_x    = 0.0    from [0:inf);    // X conductance, referred to i, S
  parameter real g_fo   = 0.0    from [0:inf);    // FO output conductance, S
  parameter real v_q    = 0.8;                    // level of the offset figure, V
  parameter real i_os   = 0.0;                    // FO current at v_q, sunk from F, A
  parameter real i_lim7 = 8e-6   from (0:inf);    // largest FO current at code 7, A
  parameter real f_p    = 1e6    from (0:inf);    // first pole of the active path, Hz

  real b0, b1, b2, code, k, e, ka, ka7, ilim, tau, ia, cnode;

  analog function real hat;                       // 1 at x = 0, 0 beyond |x| = 1
    input x;
    real x;
    hat = max(0.0, 1.0 - abs(x));
  endfunction

  analog begin
    b0   = min(max(V(code0, vss)/vdd, 0.0), 1.0);
    b1   = min(max(V(code1, vss)/vdd, 0.0), 1.0);
    b2   = min(max(V(code2, vss)/vdd, 0.0), 1.0);
    code = b0 + 2*b1 + 4*b2;

    // Nominal k and its error, straight between the codes
    k  = 5*(f_fix + code);
    e  = e1*hat(code - 1) + e2*hat(code - 2) + e3*hat(code - 3)
       + e4*hat(code - 4) + e5*hat(code - 5) + e6*hat(code - 6)
       + e7*hat(code - 7);
    ka   = k*(1 + e);
    ka7  = 5*(f_fix + 7)*(1 + e7);
    // Held at its code-1 value below code 1: a limit that falls to zero
    // during a code edge stalls the integration there
    ilim = i_lim7*max(pow(ka/ka7, 2), 1.0/49);

    cnode = c_f + c_y0*hat(code);

    // Active path's first pole: tau·dv_s/dt + v_s = V(F)
    tau = 1/(2*`M_PI*f_p);
    I(s, vss) <+ 1e-3*(V(s, vss) - V(f, vss)) + 1e-3*tau*ddt(V(s, vss));

    // Multiplied X current, limited to the multiplier's range
    ia = ka*(a_x*c_x*ddt(V(s, vss)) + g_x*(V(s, vss) - v_q));
    I(f, vss) <+ cnode*ddt(V(f, vss)) + g_fo*(V(f, vss) - v_q)
               + ilim*tanh(ia/ilim) + i_os;
  end
endmodule
