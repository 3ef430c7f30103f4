// ---------------------------------------------------------------------------
// model_tb.sv  the model's conversion testbench
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module model_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] tap;
  real  vinp = 0.0, vinn = 0.0;
  logic samp, sampt, fire, done, flag, pm, pap, pan, valid, validm;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;
  int   out, ndone = 0;

  always @(posedge done) ndone++;

  mikaso_model dut (.*);

  always #416.667 clk = ~clk;

  // DONE is read at the edge that ends its cycle, before the logic's registers move
  always @(posedge clk) if (done === 1'b1) $fwrite(out, "%0d %0d %0d %0d\n", code, ncomp, ninv, flag);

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
    @(posedge samp);

    // Each input is applied at its frame's start and held for the frame. A DONE of the frame's
    // last slot rises with the next frame's SAMP, so a frame is judged 1 ns into the next.
    frame = 0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%f %f", a, b);
      if (n != 2) $fatal(1, "model_tb: %s: unparsed line: %s", stim_path, line);
      vinp = a;
      vinn = b;
      frame++;
      @(posedge samp);
      #1;
      if (ndone != frame) $fatal(1, "model_tb: frame %0d (vinp %g, vinn %g): %0d DONE in %0d frames", frame, a, b, ndone, frame);
    end
    @(posedge clk);
    #1;
    $fclose(fd);
    $fclose(out);
    $finish;
  end
endmodule
