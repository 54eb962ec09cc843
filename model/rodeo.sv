// rodeo-null: real-number model of the canceler (Icarus, iverilog -g2012).
// Half circuit: every signal is the p side's deviation from its operating point; the n side is its
// negative. One step is Tclk/32: rodeo.eval runs the blocks in signal order (bb's output comes from
// its state alone, which breaks the loop), rodeo.commit moves every state on. The parameters are
// written by model/bench.py from the block decks in model/decks/ (named beside each block).
`timescale 1fs / 1fs

// ---- helpers ----

// H(q) as NS biquads [b0 b1 b2 a1 a2] (the bilinear transform of a fitted H(s)); SP = 1: strictly
// proper, the feedthrough taken from the last step's input (bb only, where b0 ~ 0)
module lti #(parameter int NS = 3, parameter int SP = 0) ();
  real c [0:5*NS-1];
  real s1 [0:NS-1];
  real s2 [0:NS-1];
  real xi [0:NS];
  real up;
  integer i;
  initial begin
    for (i = 0; i < NS; i = i + 1) begin
      c[5*i] = 1.0; c[5*i+1] = 0.0; c[5*i+2] = 0.0; c[5*i+3] = 0.0; c[5*i+4] = 0.0;
      s1[i] = 0.0; s2[i] = 0.0;
    end
    up = 0.0;
  end
  function automatic real y(input real u);
    integer k;
    xi[0] = SP ? up : u;
    for (k = 0; k < NS; k = k + 1) xi[k+1] = c[5*k] * xi[k] + s1[k];
    return xi[NS];
  endfunction
  function automatic real g0;  // the instantaneous gain
    real g; integer k;
    g = 1.0;
    for (k = 0; k < NS; k = k + 1) g = g * c[5*k];
    return g;
  endfunction
  function automatic real hist;  // the output with no input now: the states' part
    real x; integer k;
    x = 0.0;
    for (k = 0; k < NS; k = k + 1) x = c[5*k] * x + s1[k];
    return x;
  endfunction
  task automatic commit(input real u, input bit clr);  // after y(u) of this step
    integer k;
    xi[0] = u;
    for (k = 0; k < NS; k = k + 1) begin
      s1[k] = clr ? 0.0 : c[5*k+1] * xi[k] - c[5*k+3] * xi[k+1] + s2[k];
      s2[k] = clr ? 0.0 : c[5*k+2] * xi[k] - c[5*k+4] * xi[k+1];
    end
    up = clr ? 0.0 : u;
  endtask
endmodule

// a measured large-signal curve F(x), F(0) = 0, F'(0) = 1, on NT points from x0 in steps dx;
// flat beyond its ends
module curve #(parameter int NT = 61) ();
  real t [0:NT-1];
  real x0, dx;
  integer i;
  initial begin x0 = -1.0; dx = 2.0 / (NT - 1); for (i = 0; i < NT; i = i + 1) t[i] = x0 + i * dx; end
  function automatic real f(input real x);
    real p; integer k;
    p = (x - x0) / dx;
    if (p <= 0) return t[0];
    if (p >= NT - 1) return t[NT-1];
    k = $rtoi(p);
    return t[k] + (p - k) * (t[k+1] - t[k]);
  endfunction
  function automatic real d(input real x);  // its slope
    real p; integer k;
    p = (x - x0) / dx;
    if (p <= 0 || p >= NT - 1) return 0.0;
    k = $rtoi(p);
    return (t[k+1] - t[k]) / dx;
  endfunction
endmodule

// ---- blocks ----

// amp_a with the source: EMF/2 through rs and the board capacitor cb into inp; RF (gf, cf) from inp
// to vout; the inverters' gm F(vin) into vout; cin at inp; vout's other load Y_o(s) (fbgm, dcore,
// the next stage) (model/decks/rf.sp: ea, zo; model/decks/lin.sp: atr)
module amp_a ();
  real rs, cb, gf, cf, cin, gm, h;
  real vin, vout;
  real vcb, vi0, vo0, ii0, if0;  // committed: board cap, nodes, trapezoid currents of cin and cf
  curve #(61) fa ();
  lti #(2) yo ();
  initial begin vcb = 0; vi0 = 0; vo0 = 0; ii0 = 0; if0 = 0; vin = 0; vout = 0; end
  // KCL at inp and vout, trapezoid companions i_C = (2C/h)(v - v0) - i0, gm F linearised at vi0
  task automatic eval(input real e, input real ifb);
    real a11, a12, a21, a22, b1, b2, det, f0, f1;
    f0 = fa.f(vi0); f1 = fa.d(vi0);
    a11 = 1 / rs + gf + 2 * (cin + cf) / h;
    a12 = -(gf + 2 * cf / h);
    b1 = (e / 2 - vcb) / rs + 2 * cin / h * vi0 + ii0 + 2 * cf / h * (vi0 - vo0) + if0;
    a21 = -(gf + 2 * cf / h) + gm * f1;
    a22 = gf + yo.g0() + 2 * cf / h;
    b2 = ifb - gm * (f0 - f1 * vi0) - yo.hist() - 2 * cf / h * (vi0 - vo0) - if0;
    det = a11 * a22 - a12 * a21;
    vin = (b1 * a22 - a12 * b2) / det;
    vout = (a11 * b2 - a21 * b1) / det;
  endtask
  task automatic commit(input real e);
    real iy;
    iy = yo.y(vout);
    yo.commit(vout, 0);
    vcb = vcb + h * (e / 2 - vcb - vin) / rs / cb;
    ii0 = 2 * cin / h * (vin - vi0) - ii0;
    if0 = 2 * cf / h * ((vin - vout) - (vi0 - vo0)) - if0;
    vi0 = vin; vo0 = vout;
  endtask
endmodule

// dcore: six Gm cells, 5a 7 5b on outp (c = 1 2 3) and on outn (c = 5 6 7); in slot phase d and
// half hf, cell c drives iout[(d - c) mod 8] with g[2c + hf] after the cells' RF response H_d(s)
// (model/decks/down.sp: gd, gdtr)
module dcore ();
  real g [0:15];
  real io [0:7];
  real xp, xn;
  integer c;
  curve #(61) fd ();
  lti #(2) hp ();
  lti #(2) hn ();
  initial for (c = 0; c < 16; c = c + 1) g[c] = 0.0;
  task automatic eval(input real vout, input integer d, input integer hf);
    real yp, yn; integer k, j;
    xp = fd.f(vout); xn = fd.f(-vout);
    yp = hp.y(xp); yn = hn.y(xn);
    for (j = 0; j < 8; j = j + 1) io[j] = 0.0;
    for (k = 1; k < 8; k = k + 1)
      if (k != 4) io[(d - k + 8) % 8] = io[(d - k + 8) % 8] + g[2*k + hf] * (k < 4 ? yp : yn);
  endtask
  task automatic commit;
    hp.commit(xp, 0); hn.commit(xn, 0);
  endtask
endmodule

// bb: per pair k, v_k = -F(Z_b,k(s) (i_k - i_k+4)); bb[k] = v_k / 2, bb[k+4] = -v_k / 2; en = 0
// shorts the pairs (model/decks/down.sp: zb, bbdc)
module bb ();
  real v [0:7];
  real u [0:3];
  integer k;
  curve #(61) fb ();
  lti #(2, 1) z0 ();
  lti #(2, 1) z1 ();
  lti #(2, 1) z2 ();
  lti #(2, 1) z3 ();
  initial for (k = 0; k < 8; k = k + 1) v[k] = 0.0;
  task automatic eval(input bit en);  // from the states alone
    real y [0:3]; integer j;
    y[0] = z0.y(0.0); y[1] = z1.y(0.0); y[2] = z2.y(0.0); y[3] = z3.y(0.0);
    for (j = 0; j < 4; j = j + 1) begin
      v[j] = en ? -fb.f(y[j]) / 2 : 0.0;
      v[j+4] = -v[j];
    end
  endtask
  task automatic commit(input real i0, input real i1, input real i2, input real i3, input real i4,
                        input real i5, input real i6, input real i7, input bit en);
    u[0] = i0 - i4; u[1] = i1 - i5; u[2] = i2 - i6; u[3] = i3 - i7;
    z0.commit(u[0], !en); z1.commit(u[1], !en); z2.commit(u[2], !en); z3.commit(u[3], !en);
  endtask
endmodule

// upmix: per path j, x_j = H_u(s) F(bb_j); in up phase u, i(tip) - i(tin) = sum_j g[8j + u] x_j
// (model/decks/up.sp: gu, hu, gudc)
module upmix ();
  real g [0:63];
  real f [0:7];
  real id;
  integer j;
  curve #(61) fu ();
  lti #(1) h0 ();
  lti #(1) h1 ();
  lti #(1) h2 ();
  lti #(1) h3 ();
  lti #(1) h4 ();
  lti #(1) h5 ();
  lti #(1) h6 ();
  lti #(1) h7 ();
  initial for (j = 0; j < 64; j = j + 1) g[j] = 0.0;
  task automatic eval(input real b0, input real b1, input real b2, input real b3, input real b4,
                      input real b5, input real b6, input real b7, input integer u);
    f[0] = fu.f(b0); f[1] = fu.f(b1); f[2] = fu.f(b2); f[3] = fu.f(b3);
    f[4] = fu.f(b4); f[5] = fu.f(b5); f[6] = fu.f(b6); f[7] = fu.f(b7);
    id = g[u] * h0.y(f[0]) + g[8+u] * h1.y(f[1]) + g[16+u] * h2.y(f[2]) + g[24+u] * h3.y(f[3])
       + g[32+u] * h4.y(f[4]) + g[40+u] * h5.y(f[5]) + g[48+u] * h6.y(f[6]) + g[56+u] * h7.y(f[7]);
  endtask
  task automatic commit;
    h0.commit(f[0], 0); h1.commit(f[1], 0); h2.commit(f[2], 0); h3.commit(f[3], 0);
    h4.commit(f[4], 0); h5.commit(f[5], 0); h6.commit(f[6], 0); h7.commit(f[7], 0);
  endtask
endmodule

// tia: top - ton = F(-zt(s) (i(tip) - i(tin))) for the mode in force; top is half of it
// (model/decks/rf.sp: zt; model/decks/up.sp: zttr)
module tia ();
  real top, x;
  curve #(61) ft ();
  lti #(3) z0 ();
  lti #(3) z1 ();
  task automatic eval(input real id, input bit mode);
    real y0, y1;
    x = -id;
    y0 = z0.y(x); y1 = z1.y(x);
    top = ft.f(mode ? y1 : y0) / 2;
  endtask
  task automatic commit;
    z0.commit(x, 0); z1.commit(x, 0);
  endtask
endmodule

// fbgm: current into outp = -gm_f(s) F(top) (model/decks/rf.sp: h over zo; model/decks/lin.sp: ftr)
module fbgm ();
  real ifb, x;
  curve #(61) ff ();
  lti #(2) g ();
  task automatic eval(input real top);
    x = -ff.f(top);
    ifb = g.y(x);
  endtask
  task automatic commit;
    g.commit(x, 0);
  endtask
endmodule

// ---- the canceler ----
// eval: one step's signals, in signal order from bb's state; open = 1 cuts the loop at fbgm's
// output and feeds amp_a iinj there instead (the loop gain's bench)
module rodeo ();
  real e, vout, ifb;
  bit en;
  amp_a a ();
  dcore dn ();
  bb b ();
  upmix up ();
  tia t ();
  fbgm f ();
  task automatic eval(input real emf, input real iinj, input bit open, input bit mode, input bit en_i,
                      input integer d, input integer u, input integer hf);
    e = emf; en = en_i;
    b.eval(en);
    up.eval(b.v[0], b.v[1], b.v[2], b.v[3], b.v[4], b.v[5], b.v[6], b.v[7], u);
    t.eval(up.id, mode);
    f.eval(t.top);
    ifb = f.ifb;
    a.eval(e, open ? iinj : ifb);
    vout = a.vout;
    dn.eval(vout, d, hf);
  endtask
  task automatic commit;
    b.commit(dn.io[0], dn.io[1], dn.io[2], dn.io[3], dn.io[4], dn.io[5], dn.io[6], dn.io[7], en);
    up.commit; t.commit; f.commit; a.commit(e); dn.commit;
  endtask
endmodule
