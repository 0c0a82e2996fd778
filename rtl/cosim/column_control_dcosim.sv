`timescale 1us/100ns
module column_control_dcosim #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire [2:0]  in_vec,
  // the ivlng shim of ngspice 45 keeps every port in one 32-bit word, so
  // out_next leaves in two parts. d_cosim maps the ports in declaration order,
  // most significant bit first, so out_hi must stay ahead of out_lo.
  output wire [15:0] out_hi,
  output wire [31:0] out_lo
);
  // the output registers sit in XSPICE (column_control_dcosim.inc) on the
  // bench's clock, and in_vec[2] is that clock delayed, so the image gives the
  // value that each register loads at the coming edge
  wire [47:0] out_next;

  column_logic #(.TINT(TINT), .MROW(MROW)) u_logic (
    .clk(in_vec[2]), .rst_n(in_vec[1]), .flag(in_vec[0]), .out_next(out_next));

  assign out_hi = out_next[47:32];
  assign out_lo = out_next[31:0];
endmodule
