// Mikaso conversion control as one d_cosim instance: one input vector and one output vector,
// because ngspice's vlnggen orders a Verilated module's ports its own way. Bit i of a vector is
// pin (width - 1 - i) of the d_cosim instance's list, most significant bit first.
//   in  [7:0]  = {clk, rst_n, pm, pap, pan, valid, tap[1:0]}
//   out [30:0] = {samp, sampt, fire, dac[9:0], done, code[9:0], ncomp[3:0], ninv[2:0]}
// ninv is the last conversion's count of invalid captures, held at 7 beyond that.
module sar_cosim (
  input  logic [7:0]  vin,
  output logic [30:0] vout
);
  logic samp, sampt, fire, done;
  logic [9:0] dac, code;
  logic [3:0] ncomp, ninv;
  logic [7:0] inv_total;  // read by the self-test of a later release, not by the bench
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_inv;
  assign unused_inv = ^inv_total;
  /* verilator lint_on UNUSEDSIGNAL */

  sar_ctrl u_ctrl (
    .clk(vin[7]), .rst_n(vin[6]), .pm(vin[5]), .pap(vin[4]), .pan(vin[3]), .valid(vin[2]),
    .tap(vin[1:0]),
    .samp, .sampt, .fire, .dac, .code, .done, .ncomp, .ninv, .inv_total
  );

  assign vout = {samp, sampt, fire, dac, done, code, ncomp, (ninv > 4'd7) ? 3'd7 : ninv[2:0]};
endmodule
