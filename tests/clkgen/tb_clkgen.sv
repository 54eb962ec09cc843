// Self-checking bench of the clock generator against its reference model (clkgen_ref.sv).
// The same bench runs the RTL (rtl/clkgen.sv) or the gate-level netlist (build/clkgen/clkgen.v,
// compiled with -DGATE) with the kit's Verilog models (zero delay).
//
//   +test=fails    random mode changes and resets over both modes (fixed seed +seed=N);
//                  every slot's rp/up (ckp half), rn/un (ckn half), ckp/ckn checked against the
//                  model; rs_n low in reset and high from three periods after the release;
//                  prints "fails = N"
//   +test=reset_x  power-up with every input unknown, reset with the clock running, release;
//                  every output sampled each 50 ps for 100 slots after release, and again after
//                  a second reset; prints "reset_x = N" (X or Z output samples)
//   +test=sweep    DR5: the mode edge (0->1 and 1->0) and the rst_n release edge swept across one
//                  clock period in 10 ps steps (+period_ps=2000 or 2500); at each point, every
//                  slot after the release must show exactly one rp, rn, up and un, and the whole
//                  run must follow the model with the edge taken at the clock edge that it meets
//                  or the one after (a tie goes either way); prints "dr5_fails = N"
// Build-time rotation: -DROT1=n1 -DROT3=n3 (the netlist must be built with the same values).
`timescale 1ns / 1ps
`ifndef ROT1
`define ROT1 0
`endif
`ifndef ROT3
`define ROT3 0
`endif

module tb_clkgen;
  localparam int ROT1 = `ROT1;
  localparam int ROT3 = `ROT3;

  int  period_ps = 2000;
  real T;                        // clock period, ns
  logic clk = 1'b0;
  logic rst_n, mode;             // inputs of the clock generator
  logic rst_e, mode_e;           // model inputs: edges just before the DUT's
  logic rst_l, mode_l;           // model inputs: edges just after the DUT's
  wire        ckp, ckn, rs_n;
  wire [7:0]  rp, rn, up, un;
  wire [7:0]  rp_e, up_e, rp_l, up_l;

`ifdef GATE
  clkgen dut (.clk(clk), .rst_n(rst_n), .mode(mode), .ckp(ckp), .ckn(ckn),
              .rp(rp), .rn(rn), .up(up), .un(un), .rs_n(rs_n));
`else
  clkgen #(.ROT1(ROT1), .ROT3(ROT3)) dut (.clk(clk), .rst_n(rst_n), .mode(mode), .ckp(ckp),
              .ckn(ckn), .rp(rp), .rn(rn), .up(up), .un(un), .rs_n(rs_n));
`endif
  clkgen_ref #(.ROT1(ROT1), .ROT3(ROT3)) ref_e (.clk(clk), .rst_n(rst_e), .mode(mode_e),
              .rp_exp(rp_e), .up_exp(up_e));
  clkgen_ref #(.ROT1(ROT1), .ROT3(ROT3)) ref_l (.clk(clk), .rst_n(rst_l), .mode(mode_l),
              .rp_exp(rp_l), .up_exp(up_l));

  always #(T / 2.0) clk = ~clk;  // first rising edge at T/2

  // ---- input edges: the DUT at t, the two model copies 1 ps before and after ----
  task automatic set_mode(input logic v);
    fork
      begin mode_e = v; #0.001; mode = v; #0.001; mode_l = v; end
    join_none
  endtask
  task automatic set_rst(input logic v);
    fork
      begin rst_e = v; #0.001; rst_n = v; #0.001; rst_l = v; end
    join_none
  endtask
  // wait for the next rising edge of clk, then off ns
  task automatic at_slot(input real off);
    @(posedge clk);
    #(off);
  endtask

  // ---- checks, each slot: ckp half at R + T/4, ckn half at R + 3T/4 ----
  bit  chk_en = 0;               // checks after the first release and away from reset entries
  int  onehot_err = 0;           // samples with a line group not one-hot or unknown
  int  bad_e = 0, bad_l = 0;     // checks that miss the early / late model
  int  ck_err = 0;               // ckp/ckn samples wrong or unknown
  int  nchecks = 0;
  realtime t_rst_fall = -1.0e9;

  always @(negedge rst_n) t_rst_fall = $realtime;

  // the synchronised reset: low while rst_n is low, high from three periods after the release
  int rs_err = 0;
  realtime t_rst_rise = -1.0e9;
  always @(posedge rst_n) t_rst_rise = $realtime;
  always @(posedge clk) begin
    #(T / 4.0);
    if (chk_en && rst_n === 1'b0 && $realtime - t_rst_fall > 0.1 && rs_n !== 1'b0) rs_err++;
    if (chk_en && rst_n === 1'b1 && $realtime - t_rst_rise > 3.0 * T && rs_n !== 1'b1) rs_err++;
  end

  function automatic bit ok1(input logic [7:0] v);
    return !$isunknown(v) && $countones(v) == 1;
  endfunction

  // one half of a slot: its two line groups (r, u) against the early and late models, and the
  // re-timing clocks against the half they should show (ckp high in the first, ckn in the second)
  task automatic check_half(input logic [7:0] r, u, xe_r, xe_u, xl_r, xl_u,
                            input logic ckp_want);
    nchecks++;
    if (!ok1(r) || !ok1(u)) onehot_err++;
    if (ckp !== ckp_want || ckn !== !ckp_want) ck_err++;
    if (r !== xe_r || u !== xe_u) bad_e++;
    if (r !== xl_r || u !== xl_u) bad_l++;
  endtask

  always @(posedge clk) begin
    logic [7:0] xe_r, xe_u, xl_r, xl_u;
    bit en;
    #(T / 4.0);
    en = chk_en && ($realtime - t_rst_fall > 1.5 * T) && rst_n === 1'b1;
    xe_r = rp_e; xe_u = up_e; xl_r = rp_l; xl_u = up_l;
    if (en) check_half(rp, up, xe_r, xe_u, xl_r, xl_u, 1'b1);
    #(T / 2.0);
    en = en && rst_n === 1'b1;
    if (en) check_half(rn, un, xe_r, xe_u, xl_r, xl_u, 1'b0);
  end

  // ---- seeded generator (fixed sequence for a given +seed) ----
  int unsigned rng = 1;
  function automatic int unsigned urange(input int unsigned lo, input int unsigned hi);
    rng = rng * 32'd1664525 + 32'd1013904223;
    return lo + (rng >> 8) % (hi - lo + 1);
  endfunction

  // ---- random offset in a period, kept 20 ps away from both clock edges ----
  function automatic real rnd_off();
    int ps;
    do ps = urange(0, period_ps - 1); while ((ps % (period_ps / 2)) < 20 ||
                                             (ps % (period_ps / 2)) > period_ps / 2 - 20);
    return ps / 1000.0;
  endfunction

  // ---- +test=fails ----
  task automatic test_fails();
    int n_ev = 80;
    set_mode(0); set_rst(0);
    repeat (3) @(posedge clk);
    at_slot(rnd_off()); set_rst(1);
    repeat (2) @(posedge clk);
    chk_en = 1;
    for (int ev = 0; ev < n_ev; ev++) begin
      repeat (urange(12, 30)) @(posedge clk);
      if (urange(0, 9) < 7 || ev < 4) begin
        at_slot(rnd_off()); set_mode(~mode);
      end else begin
        at_slot(rnd_off()); set_rst(0);
        if (urange(0, 1)) begin at_slot(rnd_off()); set_mode(~mode); end
        repeat (urange(1, 4)) @(posedge clk);
        at_slot(rnd_off()); set_rst(1);
      end
    end
    repeat (20) @(posedge clk);
    $display("clkgen bench: %0d checks, %0d model misses, %0d not one-hot, %0d ckp/ckn errors, %0d rs_n errors",
             nchecks, bad_e, onehot_err, ck_err, rs_err);
    $display("fails = %0d", bad_e + onehot_err + ck_err + rs_err);
  endtask

  // ---- +test=reset_x ----
  int n_x = 0;
  bit count_x = 0;
  always #0.05 if (count_x) begin
    logic [34:0] v;
    v = {rs_n, ckp, ckn, rp, rn, up, un};
    for (int i = 0; i < 35; i++) if (v[i] === 1'bx || v[i] === 1'bz) n_x++;
  end
  task automatic test_reset_x();
    repeat (2) @(posedge clk);  // every input unknown since power-up
    set_rst(0); set_mode(1);
    repeat (3) @(posedge clk);
    at_slot(0.3); set_rst(1);
    count_x = 1;
    repeat (100) @(posedge clk);
    set_mode(0); at_slot(1.3); set_rst(0);
    repeat (3) @(posedge clk);
    at_slot(0.7); set_rst(1);
    repeat (100) @(posedge clk);
    count_x = 0;
    $display("reset_x = %0d", n_x);
  endtask

  // ---- +test=sweep (DR5) ----
  task automatic test_sweep();
    int steps = period_ps / 10, fails = 0, pts = 0, kfail[3] = '{0, 0, 0};
    string kname[3] = '{"mode 0->1", "mode 1->0", "rst_n release"};
    for (int kind = 0; kind < 3; kind++)
      for (int m0 = 0; m0 < (kind == 2 ? 2 : 1); m0++)
        for (int s = 0; s < steps; s++) begin
          automatic logic mstart = (kind == 1) ? 1'b1 : (kind == 2 ? logic'(m0) : 1'b0);
          chk_en = 0;
          set_rst(0); set_mode(mstart);
          repeat (3) @(posedge clk);
          if (kind == 2) at_slot(s * 0.01);  // swept release
          else at_slot(0.3);
          set_rst(1);
          @(posedge clk);
          bad_e = 0; bad_l = 0; onehot_err = 0; ck_err = 0;
          chk_en = 1;
          if (kind < 2) begin
            repeat (10) @(posedge clk);
            at_slot(s * 0.01); set_mode(~mstart);  // swept mode edge
          end
          repeat (20) @(posedge clk);
          #(T * 0.9);  // last slot's checks done
          chk_en = 0;
          pts++;
          if (onehot_err || ck_err || (bad_e && bad_l)) begin
            fails++; kfail[kind]++;
            if (kfail[kind] <= 3)
              $display("  DR5 fail: %s (start mode %0d) at %0d ps: one-hot %0d, ck %0d, model %0d/%0d",
                       kname[kind], mstart, s * 10, onehot_err, ck_err, bad_e, bad_l);
          end
        end
    $display("DR5 sweep at %0d ps period, 10 ps steps: %0d points", period_ps, pts);
    for (int kind = 0; kind < 3; kind++) $display("  %s: %0d failing points", kname[kind], kfail[kind]);
    $display("dr5_fails = %0d", fails);
  endtask

  initial begin
    string test;
    int seed = 1;
    void'($value$plusargs("period_ps=%d", period_ps));
    void'($value$plusargs("seed=%d", seed));
    T = period_ps / 1000.0;
    rng = seed;
    if (!$value$plusargs("test=%s", test)) test = "fails";
    if (test != "reset_x") begin
      rst_n = 0; rst_e = 0; rst_l = 0; mode = 0; mode_e = 0; mode_l = 0;
    end
    if (test == "fails") test_fails();
    else if (test == "reset_x") test_reset_x();
    else if (test == "sweep") test_sweep();
    else $fatal(1, "unknown +test=%s", test);
    $finish;
  end
endmodule
