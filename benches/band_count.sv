// ---------------------------------------------------------------------------
// band_count.sv  comparison counts of sar_ctrl for the band fit
// ---------------------------------------------------------------------------
// Compiled with the copy of sar_pkg that the fit writes into its run folder, so the product RTL is
// never changed.
`timescale 1ns / 1ps
module band_count;
  import sar_pkg::*;
  logic clk = 0, rst_n = 0;
  logic pm = 0, pap = 0, pan = 0, valid = 0, validm = 0;
  logic [1:0] tap = 0;
  logic samp, sampt, fire, done, flag;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  sar_ctrl dut (.*);

  always #416.667 clk = ~clk;            // 1.2 MHz

  real x, fpos, fneg;
  real xs [0:4095];
  int  codes [0:4095];

  // ideal detectors, x in LSB
  always @(posedge fire) begin
    #50;
    pm  = (x >= dac);
    pap = (x >= dac + fpos);
    pan = (x >= dac - fneg);
    valid = 1;
    validm = 1;
  end
  always @(negedge fire) begin pm = 0; pap = 0; pan = 0; valid = 0; validm = 0; end

  initial begin : main
    int fd, r, n, i, t, ci, sum, mx, errors, invalid;
    real xi, fp, fn;
    int  cd;
    string line;

    // inputs, "x code" a line
    fd = $fopen("inputs.txt", "r");
    if (fd == 0) begin $display("count: FAIL cannot open inputs.txt"); $finish; end
    n = 0;
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0 || line.len() < 2) continue;
      r = $sscanf(line, "%f %d", xi, cd);
      if (r != 2 || n == 4096) begin $display("count: FAIL unparsed input line: %s", line); $finish; end
      xs[n] = xi; codes[n] = cd; n++;
    end
    $fclose(fd);
    if (n == 0) begin $display("count: FAIL no inputs"); $finish; end
    #1000 rst_n = 1;

    // cases, "tap fpos fneg" a line, every input converted once in each
    fd = $fopen("cases.txt", "r");
    if (fd == 0) begin $display("count: FAIL cannot open cases.txt"); $finish; end
    ci = 0;
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0 || line.len() < 2) continue;
      r = $sscanf(line, "%d %f %f", t, fp, fn);
      if (r != 3) begin $display("count: FAIL unparsed case line: %s", line); $finish; end
      tap = t; fpos = fp; fneg = fn;
      sum = 0; mx = 0; errors = 0; invalid = 0;
      for (i = 0; i < n; i++) begin
        x = xs[i];
        @(posedge samp);                  // a new frame starts
        @(posedge done);
        @(negedge clk);
        sum += ncomp;
        if (ncomp > mx) mx = ncomp;
        if (code != codes[i]) errors++;
        invalid += ninv;
      end
      $display("case %0d tap=%0d fpos=%0.4f fneg=%0.4f conversions=%0d mean=%0.6f max=%0d errors=%0d invalid=%0d",
               ci, t, fp, fn, n, sum * 1.0 / n, mx, errors, invalid);
      ci++;
    end
    $fclose(fd);
    $display("count: done");
    $finish;
  end
endmodule
