// The logic's reset test (Icarus -g2012): the model with rtl/sar_ctrl.sv in its loop from power-up,
// every register and the reset pin unknown (X), the 1.2 MHz clock running throughout: three cycles
// with RST_N unknown, three with RST_N low, then RST_N released between clock edges. Every output
// bit of sar_ctrl (SAMP, SAMPT, FIRE, DAC, CODE, DONE, NCOMP, NINV, INV_TOTAL: 40 bits) is looked
// at for X or Z at the release and 1 ps after each clock edge for the next 24 cycles (two frames,
// with their conversions). Plusargs: +params=PATH and +seed=N (the model's).
// Prints each unknown bit at its first sight and "unknown_outputs = N", the count of output bits
// seen unknown at least once.
`timescale 1ns / 1ps
module reset_tb;
  localparam real PERIOD = 833.334;             // ns, 1.2 MHz
  localparam int  NBIT = 40;

  logic clk = 1'b0, rst_n;                      // rst_n: X until driven
  logic [1:0] tap = 2'b10;                      // a pin, tied
  real  vinp = 0.43, vinn = 0.37;
  logic samp, sampt, fire, done;
  wire  pm, pap, pan, valid;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  mikaso_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // sar_ctrl's own output ports, MSB first
  wire [NBIT-1:0] outs = {dut.u_ctrl.samp, dut.u_ctrl.sampt, dut.u_ctrl.fire, dut.u_ctrl.dac,
                          dut.u_ctrl.code, dut.u_ctrl.done, dut.u_ctrl.ncomp, dut.u_ctrl.ninv,
                          dut.u_ctrl.inv_total};
  logic [NBIT-1:0] seen = '0;

  function automatic string bit_name(int i);    // i counts from the LSB of outs
    if (i >= 39) return "samp";
    if (i == 38) return "sampt";
    if (i == 37) return "fire";
    if (i >= 27) return $sformatf("dac[%0d]", i - 27);
    if (i >= 17) return $sformatf("code[%0d]", i - 17);
    if (i == 16) return "done";
    if (i >= 12) return $sformatf("ncomp[%0d]", i - 12);
    if (i >= 8)  return $sformatf("ninv[%0d]", i - 8);
    return $sformatf("inv_total[%0d]", i);
  endfunction

  task automatic look;
    for (int i = 0; i < NBIT; i++)
      if ((outs[i] === 1'bx || outs[i] === 1'bz) && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown: %s is %b at %.3f ns", bit_name(i), outs[i], $realtime);
      end
  endtask

  initial begin
    int n;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b0;                 // reset asserted with the clock running
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;                 // released between edges
    #0.001 look();
    repeat (48) begin
      @(clk);
      #0.001 look();
    end
    n = 0;
    for (int i = 0; i < NBIT; i++) n += seen[i];
    $display("reset_tb: looked at %0d output bits over 24 cycles after the release", NBIT);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
