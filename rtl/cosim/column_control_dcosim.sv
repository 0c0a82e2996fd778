`timescale 1us/100ns
module column_control_dcosim #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire [2:0]  in_vec,
  // the ivlng shim of ngspice 45 keeps every port in one 32-bit word, so
  // out_vec leaves in two parts. d_cosim maps the ports in declaration order,
  // most significant bit first, so out_hi must stay ahead of out_lo.
  output wire [14:0] out_hi,
  output wire [31:0] out_lo
);
  wire [46:0] out_vec;

  column_control #(.TINT(TINT), .MROW(MROW)) u_ctl (.in_vec(in_vec), .out_vec(out_vec));

  assign out_hi = out_vec[46:32];
  assign out_lo = out_vec[31:0];
endmodule
