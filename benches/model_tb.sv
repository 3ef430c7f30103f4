// The model's conversion bench (Icarus -g2012; Verilator --binary --timing alike): mikaso_model on
// a 1.2 MHz clock, one conversion a 12-cycle frame (architecture section 3).
//   +params=PATH  the model's parameters        +seed=N   its noise seed
//   +tap=N        TAP[1:0], 0..3                 +stim=PATH  one line "vinp vinn" (V) a conversion
//   +out=PATH     written: one line "code ncomp ninv" a conversion, in order, at each DONE
// Each input is applied at its frame's start (SAMP's rise) and held for the frame; a frame without
// exactly one DONE is a $fatal. The bench ends after the last conversion.
`timescale 1ns / 1ps
module model_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] tap;
  real  vinp = 0.0, vinn = 0.0;
  logic samp, sampt, fire, done, pm, pap, pan, valid;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;
  int   out, ndone = 0;

  mikaso_model dut (.*);

  always #416.667 clk = ~clk;                   // 1.2 MHz

  // DONE is high for the cycle after the capture that ended the search: read it at the edge that
  // ends that cycle, before the logic's registers move
  always @(posedge clk) if (done === 1'b1) begin
    $fwrite(out, "%0d %0d %0d\n", code, ncomp, ninv);
    ndone++;
  end

  initial begin : main
    string stim_path, out_path, line;
    int    fd, t, n, frame;
    real   a, b;
    if (!$value$plusargs("tap=%d", t) || t < 0 || t > 3) $fatal(1, "model_tb: no +tap=0..3");
    tap = 2'(t);
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "model_tb: no +stim=PATH");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=PATH");
    fd = $fopen(stim_path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", stim_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    #1000 rst_n = 1'b1;
    @(posedge samp);                            // the first frame starts
    frame = 0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%f %f", a, b);
      if (n != 2) $fatal(1, "model_tb: %s: unparsed line: %s", stim_path, line);
      vinp = a;  vinn = b;  ndone = 0;  frame++;
      @(posedge samp);                          // the frame ends where the next one starts
      if (ndone != 1) $fatal(1, "model_tb: frame %0d (vinp %g, vinn %g) had %0d DONE", frame, a, b, ndone);
    end
    $fclose(fd);
    $fclose(out);
    $finish;
  end
endmodule
