// ---------------------------------------------------------------------------
// sar_cosim.sv  sar_ctrl as one d_cosim instance
// ---------------------------------------------------------------------------
// ngspice's vlnggen orders a Verilated module's ports its own way, so the wrapper has one input
// and one output vector. Bit i of a vector is pin (width - 1 - i) of the d_cosim instance's list.
module sar_cosim (
  input  logic [8:0]  vin,
  output logic [31:0] vout
);
  logic samp, sampt, fire, done, flag;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_inv;
  assign unused_inv = ^inv_total;
  /* verilator lint_on UNUSEDSIGNAL */

  sar_ctrl u_ctrl (
    .clk(vin[8]), .rst_n(vin[7]), .pm(vin[6]), .pap(vin[5]), .pan(vin[4]), .valid(vin[3]),
    .validm(vin[2]), .tap(vin[1:0]),
    .samp, .sampt, .fire, .dac, .code, .done, .flag, .ncomp, .ninv, .inv_total
  );

  // ninv saturates at 7 in its 3-bit field
  assign vout = {samp, sampt, fire, dac, done, flag, code, ncomp, (ninv > 4'd7) ? 3'd7 : ninv[2:0]};
endmodule
