// clkgen: 8-phase re-timed clock generator of the rodeo-null notch (IHP SG13G2, sg13g2_stdcell).
//
// Slot s = one period of clk starting at a rising edge. In slot s the active phase is d, with
// d(s+1) = d(s) + k mod 8 (k = 1 for mode 0, k = 3 for mode 1), so d = k*s mod 8 from reset.
//   rp[d] : high from about T/2 before its slot to a clock-to-Q after the slot's ckp half ends
//   rn[d] : rp[d] half a period later (around the slot's ckn half)
//   up[d], un[d] : the same for the up-converter, rotated by n_k whole slots:
//           up[d] high in slot s iff d = k*(s - n_k) mod 8, i.e. d_up = d - k*n_k mod 8.
//   ckp, ckn : non-overlapping re-timing clocks, ckp in the clk-high half, ckn in the clk-low half.
//   rs_n     : the synchronised reset, low in reset (the analog fast-settle timer starts at its rise).
//
// Structure (lean, DR5/DR7/DR8 of the design review):
//   rst_n, mode -> two-flop synchronisers (dfrbpq); reset asserts at once, releases on an edge.
//   3-bit phase counter d (dfrbp), d <= d + k, and the up phase u <= d + k - k*n_k beside it,
//   both registered on the falling edge of clk before the slot that they code (so rp is high
//   from about T/2 before its slot) from the same mode value: a mode change takes effect on a
//   slot boundary, whole. Up bits equal to the down bits (all with n_1 = n_3 = 0) share flops.
//   rp/up decode the registered codes; rn/un decode copies taken half a period later by latches
//   transparent while clk is high (the half-slot copies). A decoded 3-bit code is one-hot by
//   construction, whatever the flops and latches hold (also at power-up), and decoding after the
//   registers costs 6 latches in place of 32 (DR8). A decoder can glitch only when its code
//   changes, i.e. in the half where its re-timing clock is low; it takes each bit and its
//   complement from the register's two outputs, so that they switch together.
//   The storage runs on delayed copies of clk (the phase lines lag ckp/ckn by about 0.25 ns at
//   tt, DR7); ckp/ckn come from clk directly through a cross-coupled NOR pair.
//   Every phase line and both re-timing clocks leave through a kit driver instantiated here.
//
// ROT1, ROT3: up-converter rotation n_k in whole slots for mode 0 and mode 1 (set at build time,
// rtl/Makefile ROT1=.. ROT3=..; read_slang -G).

module clkgen #(
    parameter int ROT1 = 0,  // n_1: up rotation in slots, mode 0 (k = 1)
    parameter int ROT3 = 0   // n_3: up rotation in slots, mode 1 (k = 3)
) (
    input  logic       clk,    // master clock, fclk = 400-500 MHz
    input  logic       rst_n,  // asynchronous reset, active low
    input  logic       mode,   // 0: notch at fLO (k = 1), 1: notch at 3fLO (k = 3); asynchronous
    output logic       ckp,    // re-timing clock, high in the first (clk high) half of each slot
    output logic       ckn,    // re-timing clock, high in the second (clk low) half of each slot
    output logic [7:0] rp,     // down-converter phases, around the ckp halves
    output logic [7:0] rn,     // down-converter phases, around the ckn halves
    output logic [7:0] up,     // up-converter phases, around the ckp halves
    output logic [7:0] un,     // up-converter phases, around the ckn halves
    output logic       rs_n    // synchronised reset, active low (cells/fsgen, DR23)
);

  // up offset per mode: k*n_k mod 8
  localparam logic [2:0] UOFF0 = 3'((ROT1 % 8 + 8) % 8);
  localparam logic [2:0] UOFF1 = 3'(((3 * ROT3) % 8 + 8) % 8);
  // up bits equal to the down bits at every step: no offset has a bit at or below them
  localparam logic [2:0] USAME = {(UOFF0 | UOFF1) == 3'd0, (UOFF0[1:0] | UOFF1[1:0]) == 2'd0,
                                  (UOFF0[0] | UOFF1[0]) == 1'b0};

  // ---------------------------------------------------------------------------------------------
  // Logic clocks (kit cells): the storage runs on delayed copies of clk, so that the phase lines
  // lag the re-timing clocks by about 0.25 ns at tt (DR7), and no more: the lag grows about 2.6x
  // from ff_cold to ss, and what it takes at ss is lost before the next half starts.
  //   clk_lb: the flops' clock (its rising edge = falling edge of clk), through buf + inv;
  //   clk_l : the half-slot latches' gate (transparent while clk is high), through a delay cell.
  // The latch path (gate to Q) is faster than the flop path (clock to Q), so the latches get the
  // longer delay; they still close before the flops change (about 0.14 ns of hold at tt,
  // estimated from the typical Liberty, not simulated on its own).
  // ---------------------------------------------------------------------------------------------
  logic clk_f;    // clk through a buffer
  logic clk_lb;   // the flops' clock
  logic clk_l;    // the latches' gate
  (* keep *) sg13g2_buf_1         u_clkf  (.X(clk_f),  .A(clk));
  (* keep *) sg13g2_inv_2         u_clklb (.Y(clk_lb), .A(clk_f));
  (* keep *) sg13g2_buf_1         u_clkl  (.X(clk_l),  .A(clk));

  // ---------------------------------------------------------------------------------------------
  // Synchronisers: rst_n asserts at once and releases on a clock edge; mode passes two flops.
  // ---------------------------------------------------------------------------------------------
  logic rs1, rs2;  // reset release synchroniser; rs2 = internal reset, active low
  always_ff @(posedge clk_lb or negedge rst_n)
    if (!rst_n) {rs2, rs1} <= 2'b00;
    else        {rs2, rs1} <= {rs1, rst_n};  // rst_n is high here (no tie cell needed)
  (* keep *) sg13g2_buf_1 u_rs (.X(rs_n), .A(rs2));

  logic ms1, ms2;  // mode synchroniser; ms2 = mode of the next step of the counter
  always_ff @(posedge clk_lb or negedge rst_n)
    if (!rst_n) {ms2, ms1} <= 2'b00;
    else        {ms2, ms1} <= {ms1, mode};

  // ---------------------------------------------------------------------------------------------
  // Phase registers: d = phase of the slot that starts half a period after the edge that wrote
  // it, d <= d + k; u = its up phase, u <= d + k - k*n_k, built at the same edge from the same
  // mode value (ms2), so a mode change takes effect on a slot boundary for both, whole. Both are
  // registered (no logic between the flops and the decoders: an up subtraction after the flops
  // made the up lines 0.4 ns late at ss_cold). In reset d = u = 0 (phase 0 held on both); the
  // slots after release run 0, k, 2k, ... (up: 0, k - k*n_k, 2k - k*n_k, ...).
  // ---------------------------------------------------------------------------------------------
  logic [2:0] d, d_b, u, u_b, dn, u_n;  // u_n: the next u
  assign dn = ~d_b + (ms2 ? 3'd3 : 3'd1);  // from Q_N: the adder's load on the earlier output
  assign u_n = dn - (ms2 ? UOFF1 : UOFF0);
  // Kit flops with both outputs: each decoder takes a bit and its complement from the register
  // itself, within one small inverter of each other, and their falling edges come before the
  // rising ones (break before make). Through a decoder inverter the complement lagged its bit by 0.2 ns
  // at ss_hot (routed, the bit's slow edge under 14 loads): up6 glitched to full height at a
  // 4 -> 7 step, and that inverter was on the slowest line path.
  // An up bit equal to the down bit at every step is the down flop itself.
  for (genvar b = 0; b < 3; b++) begin : g_reg
    (* keep *) sg13g2_dfrbp_1 u_d (.Q(d[b]), .Q_N(d_b[b]), .CLK(clk_lb), .D(dn[b]), .RESET_B(rs2));
    if (USAME[b]) begin : g_same
      assign u[b] = d[b];
      assign u_b[b] = d_b[b];
    end else begin : g_own
      (* keep *) sg13g2_dfrbp_1 u_u (.Q(u[b]), .Q_N(u_b[b]), .CLK(clk_lb), .D(u_n[b]),
          .RESET_B(rs2));
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Codes. The ckp-half lines decode the registered phases directly; the ckn-half lines decode a
  // copy taken by latches transparent while clk (clk_l) is high, half a period later, and closed
  // before the flops change.
  // ---------------------------------------------------------------------------------------------
  // Reset with the internal reset, like the registers: with rst_n low and the clock stopped (the
  // start-up bench), all four groups then hold phase 0, so the frozen down and up patterns
  // agree. Unreset latches could power up four slots apart (rn6 with un2 was seen), which
  // turns the frozen canceler loop into positive feedback. Both outputs, as the flops.
  logic [2:0] rcn, rcn_b, ucn, ucn_b;  // codes of the ckn-half lines (rn, un)
  for (genvar b = 0; b < 3; b++) begin : g_lat
    (* keep *) sg13g2_dlhr_1 u_r (.Q(rcn[b]), .Q_N(rcn_b[b]), .D(d[b]), .GATE(clk_l),
        .RESET_B(rs2));
    if (USAME[b]) begin : g_same
      assign ucn[b] = rcn[b];
      assign ucn_b[b] = rcn_b[b];
    end else begin : g_own
      (* keep *) sg13g2_dlhr_1 u_u (.Q(ucn[b]), .Q_N(ucn_b[b]), .D(u[b]), .GATE(clk_l),
          .RESET_B(rs2));
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Decoders, active low, and the line drivers (kit inverters, instantiated). rp/rn: the drawn
  // dcore's 19.4 um of switch gate + 41-61 fF of extracted wire; up/un: upmix's 27.2 um + 45 fF.
  // rn, un (from the latches): sg13g2_inv_4. rp, up: three inverters (1, 2, 8): an inv_4 left
  // 83 ps (rp, extracted core) and 94 ps (up) of DR7 margin at ss_hot. The middle stage was an
  // inv_1 while the complements came through decoder inverters (it kept their glitches under
  // 0.9 vdd); from the registers' two outputs they glitch no more, and inv_2 is 50 ps faster.
  // ---------------------------------------------------------------------------------------------
  logic [7:0] rp_b, rn_b, up_b, un_b;
  clkgen_dec3 u_dec_rp (.c(d),   .c_b(d_b),   .y_b(rp_b));
  clkgen_dec3 u_dec_rn (.c(rcn), .c_b(rcn_b), .y_b(rn_b));
  clkgen_dec3 u_dec_up (.c(u),   .c_b(u_b),   .y_b(up_b));
  clkgen_dec3 u_dec_un (.c(ucn), .c_b(ucn_b), .y_b(un_b));

  for (genvar i = 0; i < 8; i++) begin : g_drv
    (* keep *) sg13g2_inv_4 u_rn (.Y(rn[i]), .A(rn_b[i]));
    (* keep *) sg13g2_inv_4 u_un (.Y(un[i]), .A(un_b[i]));
    logic rp_1, rp_2, up_1, up_2;  // the rp and up drivers' inner nodes
    (* keep *) sg13g2_inv_1 u_rp1 (.Y(rp_1), .A(rp_b[i]));
    (* keep *) sg13g2_inv_2 u_rp2 (.Y(rp_2), .A(rp_1));
    (* keep *) sg13g2_inv_8 u_rp (.Y(rp[i]), .A(rp_2));
    (* keep *) sg13g2_inv_1 u_up1 (.Y(up_1), .A(up_b[i]));
    (* keep *) sg13g2_inv_2 u_up2 (.Y(up_2), .A(up_1));
    (* keep *) sg13g2_inv_8 u_up (.Y(up[i]), .A(up_2));
  end

  // ---------------------------------------------------------------------------------------------
  // Non-overlapping re-timing clocks from the master clock itself (the slot edges are clk edges).
  // Cross-coupled NOR pair: each side rises only after the other side's NOR output has fallen,
  // so the gap is about one NOR delay; the two drivers are equal cells with equal loads, so the
  // gap holds at the loads. Load: dcore's and upmix's 128.5 um of gate + 130 fF: sg13g2_buf_16.
  // ---------------------------------------------------------------------------------------------
  logic clk_b, ckp_i, ckn_i;
  (* keep *) sg13g2_inv_1  u_ckb  (.Y(clk_b), .A(clk));
  (* keep *) sg13g2_nor2_2 u_norp (.Y(ckp_i), .A(clk_b), .B(ckn_i));
  (* keep *) sg13g2_nor2_2 u_norn (.Y(ckn_i), .A(clk),   .B(ckp_i));
  (* keep *) sg13g2_buf_16 u_ckp  (.X(ckp),   .A(ckp_i));
  (* keep *) sg13g2_buf_16 u_ckn  (.X(ckn),   .A(ckn_i));

endmodule

// 3-to-8 decoder, active-low outputs: y_b[i] = 0 iff c == i, one-hot for every code. Kit cells,
// one nand3 per line straight from the code or its complement, so that every line has the same
// path (a mapped decoder mixed one- and two-level lines: 0.18 ns of spread at ss_cold, DR7).
module clkgen_dec3 (
    input  logic [2:0] c,    // code
    input  logic [2:0] c_b,  // its complement, from the same register
    output logic [7:0] y_b   // y_b[i] = 0 iff c == i
);
  for (genvar i = 0; i < 8; i++) begin : g_line
    (* keep *) sg13g2_nand3_1 u_nand (.Y(y_b[i]),
        .A(i[0] ? c[0] : c_b[0]), .B(i[1] ? c[1] : c_b[1]), .C(i[2] ? c[2] : c_b[2]));
  end
endmodule
