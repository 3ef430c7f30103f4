// ---------------------------------------------------------------------------
// tb_sar_ctrl.sv  sar_ctrl against an ideal three-detector comparator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_sar_ctrl;
  import sar_pkg::*;
  logic clk = 0, rst_n = 0;
  logic pm = 0, pap = 0, pan = 0, valid = 0, validm = 0;
  logic [1:0] tap = 0;
  logic samp, sampt, fire, done, flag;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  sar_ctrl dut (.*);

  always #416.667 clk = ~clk;

  // ---- comparator ----
  // x is the input in LSB, at the middle of the true code's bin. The latches hold their answers
  // through the precharge, so only the two VALIDs fall with FIRE and a missed race leaves the
  // last answers in place.
  real x, fpos, fneg;
  int  fault, fault_at, ncmp_seen, nmiss_seen;
  bit  not_applicable;
  int  passed = 0, failed = 0;
  int  ncomp_ref [0:1023];

  always @(posedge fire) begin
    ncmp_seen = ncmp_seen + 1;
    #50;
    if ((fault == 4 && ncmp_seen == fault_at) || (fault == 5 && (ncmp_seen == fault_at || ncmp_seen == fault_at + 1))) begin
      nmiss_seen++;
    end else begin
      pm  = (x >= dac);
      pap = (x >= dac + fpos);
      pan = (x >= dac - fneg);
      valid  = 1;
      validm = 1;
      if (ncmp_seen == fault_at) begin
        case (fault)
          1: begin valid = 0; pap = 1; pan = 0; end
          2: if (!pm) pap = 1; else not_applicable = 1;
          3: if (pm) pan = 0; else not_applicable = 1;
          default: ;
        endcase
      end
    end
  end
  always @(negedge fire) begin valid = 0; validm = 0; end

  task automatic convert(input int c, input real fp, input real fn, input int f, input int fat,
                         output int got, output int nc, output int ni, output bit fl);
    // A DONE in the last slot rises with the next frame's SAMP, so the wait for DONE starts 1 ns
    // after SAMP.
    @(posedge samp);
    #1;
    x = c + 0.5;  not_applicable = 0;  fpos = fp;  fneg = fn;
    fault = f;  fault_at = fat;  ncmp_seen = 0;  nmiss_seen = 0;
    @(posedge done);
    @(negedge clk);
    got = code;  nc = ncomp;  ni = ninv;  fl = flag;
  endtask

  // ---- main ----
  initial begin : main
    int got, nc, ni, c, t, k, fd, r, f, fat, misses;
    bit fl, ok;
    real a, b, sum;
    string line;
    #1000 rst_n = 1;

    // every code and tap, flips at band edges and middle
    for (t = 0; t < 4; t++) begin
      tap = t;
      a = band_a(t);
      b = band_b(t);
      for (k = 0; k < 3; k++) begin
        sum = 0;
        for (c = 0; c < 1024; c++) begin
          convert(c, a + k * b / 2.0 + (k == 2 ? -0.01 : 0.01),
                     a + (2 - k) * b / 2.0 + (k == 0 ? -0.01 : 0.01), 0, 0, got, nc, ni, fl);
          sum += nc;
          if (t == 2 && k == 1) ncomp_ref[c] = nc;
          if (got == c && nc <= 10 && ni == 0 && !fl) passed++;
          else begin
            failed++;
            $display("FAIL part1 tap=%0d k=%0d code=%0d got=%0d comparisons=%0d invalid=%0d flag=%0d",
                     t, k, c, got, nc, ni, fl);
          end
        end
        $display("tap=%0d band A=%0d B=%0d flips at %0s: mean comparisons = %0.3f", t, band_a(t), band_b(t),
                 k == 0 ? "edges (pos low, neg high)" : (k == 1 ? "middle" : "edges (pos high, neg low)"), sum / 1024.0);
      end
    end

    // one missed race at each comparison, TAP = 10
    tap = 2;
    a = band_a(2) + band_b(2) / 2.0 + 0.01;
    for (fat = 1; fat <= 10; fat++) begin
      for (c = 0; c < 1024; c++) begin
        convert(c, a, a, 4, fat, got, nc, ni, fl);
        misses = (fat <= ncomp_ref[c]) ? 1 : 0;
        ok = got == c && !fl && ni == misses && nc == ncomp_ref[c] + misses;
        if (ok) passed++;
        else begin
          failed++;
          $display("FAIL part3 miss at comparison %0d code=%0d got=%0d comparisons=%0d (%0d without the miss) invalid=%0d flag=%0d",
                   fat, c, got, nc, ncomp_ref[c], ni, fl);
        end
      end
    end

    // invalid and missed cases from a file
    fd = $fopen("tests/cases/rtl_invalid.txt", "r");
    if (fd == 0) begin $display("FAIL cannot open tests/cases/rtl_invalid.txt"); failed++; end
    else begin
      while (!$feof(fd)) begin
        r = $fgets(line, fd);
        if (r == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
        r = $sscanf(line, "%d %d %d %d", c, t, f, fat);
        if (r != 4 || f < 1 || f > 5) begin $display("FAIL unparsed case line: %s", line); failed++; continue; end
        tap = t;
        convert(c, band_a(t) + band_b(t) / 2.0, band_a(t) + band_b(t) / 2.0, f, fat, got, nc, ni, fl);
        if (f >= 4) ok = ni == nmiss_seen && nmiss_seen > 0 && ((got == c && !fl) || (fl && nc == LAST_CMP));
        else        ok = got == c && ni == 1 && !fl && !not_applicable;
        if (ok) passed++;
        else failed++;
        $display("%s F4 case code=%0d tap=%0d fault=%0d at comparison %0d: got %0d, %0d comparisons, invalid captures %0d, missed %0d, flag %0d%s",
                 ok ? "ok  " : "FAIL", c, t, f, fat, got, nc, ni, nmiss_seen, fl,
                 not_applicable ? " (the case does not apply: pm has the other value there)" : "");
      end
      $fclose(fd);
    end
    $display("rtl: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
