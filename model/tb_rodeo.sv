// tb_rodeo: the model's bench. Tones into the 50 ohm source, the clock's slot and half, and the
// output's spectrum at listed frequencies over one window (a single-bin DFT each).
//   +fclk=HZ +mode=0|1 +en=0|1 +rot=SLOTS +tstop=S +t0=S +t1=S
//   +tones=FILE  lines "f_hz emf_peak_v phase_rad" (differential EMF)
//   +out=FILE    writes "t vout ifb" over [t0, t1): the differential output and, open, fbgm's current
//   +open=1      the loop opened at fbgm: amp_a takes the tones as current (A, peak) into outp instead
`timescale 1fs / 1fs
module tb_rodeo;
  real fclk, tstop, t0, t1, h, t, emf, vd;
  integer mode_i, en_i, rot, k, n, nstep, s, fd, nt, i, r;
  bit mode = 0, en = 1;
  integer d = 0, u = 0, hf = 0;
  real tf [0:255];
  real ta [0:255];
  real tp [0:255];
  integer nwin;
  string tones, outfile;
  integer open_i, fo;
  real iinj;

  bit open = 0;
  rodeo dut ();

  `include "params.svh"

  task automatic need(input string what);
    $display("tb_rodeo: missing +%s", what);
    $finish(2);
  endtask

  initial begin
    if (!$value$plusargs("fclk=%f", fclk)) need("fclk");
    if (!$value$plusargs("mode=%d", mode_i)) need("mode");
    if (!$value$plusargs("en=%d", en_i)) need("en");
    if (!$value$plusargs("rot=%d", rot)) need("rot");
    if (!$value$plusargs("tstop=%f", tstop)) need("tstop");
    if (!$value$plusargs("t0=%f", t0)) need("t0");
    if (!$value$plusargs("t1=%f", t1)) need("t1");
    if (!$value$plusargs("tones=%s", tones)) need("tones");
    if (!$value$plusargs("out=%s", outfile)) need("out");
    if (!$value$plusargs("open=%d", open_i)) open_i = 0;
    if ((mode_i != 0 && mode_i != 1) || (en_i != 0 && en_i != 1)) begin
      $display("tb_rodeo: mode and en are 0 or 1"); $finish(2);
    end
    mode = mode_i; en = en_i; open = (open_i != 0); k = mode_i ? 3 : 1; iinj = 0.0;
    h = 1.0 / (32.0 * fclk);
    load_params(h);
    nt = 0;
    fd = $fopen(tones, "r");
    if (fd == 0) begin $display("tb_rodeo: cannot read %s", tones); $finish(2); end
    while (!$feof(fd) && nt < 256) begin
      r = $fscanf(fd, "%f %f %f\n", tf[nt], ta[nt], tp[nt]);
      if (r == 3) nt = nt + 1; else if (r > 0) begin $display("tb_rodeo: garbled %s", tones); $finish(2); end
      else if (!$feof(fd)) begin $display("tb_rodeo: garbled %s", tones); $finish(2); end
    end
    $fclose(fd);
    fo = $fopen(outfile, "w");
    if (fo == 0) begin $display("tb_rodeo: cannot write %s", outfile); $finish(2); end
    nstep = $rtoi(tstop / h);
    nwin = 0;
    for (n = 0; n < nstep; n = n + 1) begin
      // this step's inputs: slot s = n / 32, first half ckp (hf = 0), second ckn (hf = 1)
      t = n * h;
      s = n / 32;
      hf = (n % 32) >= 16;
      d = (k * s) % 8;
      u = ((k * (s - rot)) % 8 + 8) % 8;
      emf = 0.0;
      for (i = 0; i < nt; i = i + 1) emf = emf + ta[i] * $sin(6.283185307179586 * tf[i] * t + tp[i]);
      iinj = 0.0;
      if (open) begin iinj = emf; emf = 0.0; end
      dut.eval(emf, iinj, open, mode, en, d, u, hf);
      if (t >= t0 && t < t1) begin
        $fdisplay(fo, "%0.12e %0.9e %0.9e", t, 2.0 * dut.vout, dut.ifb);
        nwin = nwin + 1;
      end
      dut.commit;
      #(h * 1e15);
    end
    $fclose(fo);
    if (nwin == 0) begin $display("tb_rodeo: empty window"); $finish(2); end
    $display("done");
    $finish;
  end
endmodule
