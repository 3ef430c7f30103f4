// Self-checking bench of sar_ctrl with an ideal three-detector comparator (Icarus, -g2012).
// Part 1: every code 0..1023 at each tap, with the auxiliary flips at the band's lower edge, its
//         middle and its upper edge: the code must be exact and take at most 10 comparisons.
// Part 2: the F4 cases of tests/cases/rtl_invalid.txt: a capture without valid, or a
//         contradictory detector state, must still end on the right code and be counted.
// Prints one line "rtl: N passed, M failed" and the mean comparisons of part 1 per tap.
`timescale 1ns / 1ps
module tb_sar_ctrl;
  import sar_pkg::*;
  logic clk = 0, rst_n = 0;
  logic pm = 0, pap = 0, pan = 0, valid = 0;
  logic [1:0] tap = 0;
  logic samp, sampt, fire, done;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  sar_ctrl dut (.*);

  always #416.667 clk = ~clk;            // 1.2 MHz

  // the comparator's view of the input, in LSB: the middle of the true code's bin
  real x, fpos, fneg;
  int  fault, fault_at, ncmp_seen;
  bit  not_applicable;
  int  passed = 0, failed = 0;

  // detectors answer when fire rises, and idle (all low) when it falls
  always @(posedge fire) begin
    ncmp_seen = ncmp_seen + 1;
    #50;
    pm  = (x >= dac);
    pap = (x >= dac + fpos);
    pan = (x >= dac - fneg);
    valid = 1;
    if (ncmp_seen == fault_at) begin
      // pm stays right: the faults are in valid or in the auxiliary detectors. A contradiction
      // needs pm of the right value at that comparison, else the case does not apply and fails.
      case (fault)
        1: begin valid = 0; pap = 1; pan = 0; end
        2: if (!pm) pap = 1; else not_applicable = 1;
        3: if (pm) pan = 0; else not_applicable = 1;
        default: ;
      endcase
    end
  end
  always @(negedge fire) begin pm = 0; pap = 0; pan = 0; valid = 0; end

  task automatic convert(input int c, input real fp, input real fn, input int f, input int fat,
                         output int got, output int nc, output int ni);
    x = c + 0.5; not_applicable = 0; fpos = fp; fneg = fn; fault = f; fault_at = fat; ncmp_seen = 0;
    @(posedge samp);                        // a new frame starts
    @(posedge done);
    @(negedge clk);
    got = code; nc = ncomp; ni = ninv;
  endtask

  initial begin : main
    int got, nc, ni, c, t, k, fd, r, f, fat;
    real a, b, sum;
    string line;
    #1000 rst_n = 1;
    // part 1
    for (t = 0; t < 4; t++) begin
      tap = t;
      a = band_a(t); b = band_b(t);
      for (k = 0; k < 3; k++) begin
        sum = 0;
        for (c = 0; c < 1024; c++) begin
          convert(c, a + k * b / 2.0 + (k == 2 ? -0.01 : 0.01),
                     a + (2 - k) * b / 2.0 + (k == 0 ? -0.01 : 0.01), 0, 0, got, nc, ni);
          sum += nc;
          if (got == c && nc <= 10 && ni == 0) passed++;
          else begin
            failed++;
            $display("FAIL part1 tap=%0d k=%0d code=%0d got=%0d comparisons=%0d invalid=%0d", t, k, c, got, nc, ni);
          end
        end
        $display("tap=%0d band A=%0d B=%0d flips at %0s: mean comparisons = %0.3f", t, band_a(t), band_b(t),
                 k == 0 ? "edges (pos low, neg high)" : (k == 1 ? "middle" : "edges (pos high, neg low)"), sum / 1024.0);
      end
    end
    // part 2
    fd = $fopen("tests/cases/rtl_invalid.txt", "r");
    if (fd == 0) begin $display("FAIL cannot open tests/cases/rtl_invalid.txt"); failed++; end
    else begin
      while (!$feof(fd)) begin
        r = $fgets(line, fd);
        if (r == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
        r = $sscanf(line, "%d %d %d %d", c, t, f, fat);
        if (r != 4) begin $display("FAIL unparsed case line: %s", line); failed++; continue; end
        tap = t;
        convert(c, band_a(t) + band_b(t) / 2.0, band_a(t) + band_b(t) / 2.0, f, fat, got, nc, ni);
        if (got == c && ni == 1 && !not_applicable) passed++;
        else failed++;
        $display("%s F4 case code=%0d tap=%0d fault=%0d at comparison %0d: got %0d, invalid captures %0d%s",
                 (got == c && ni == 1 && !not_applicable) ? "ok  " : "FAIL", c, t, f, fat, got, ni,
                 not_applicable ? " (the case does not apply: pm has the other value there)" : "");
      end
      $fclose(fd);
    end
    $display("rtl: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
