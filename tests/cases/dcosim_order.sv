`timescale 1ns/1ps
module dcosim_order (
  input  wire [2:0]  in_vec,
  output wire [14:0] out_hi,
  output wire [31:0] out_lo
);
  wire [46:0] out_vec;
  assign out_hi = out_vec[46:32];
  assign out_lo = out_vec[31:0];

  wire clk = in_vec[2], rst_n = in_vec[1], flag = in_vec[0];

  // walking one, inverted while flag is 1
  reg [5:0] count;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 6'd0;
    else        count <= count + 6'd1;
  wire [46:0] onehot = (count < 6'd47) ? (47'd1 << count) : 47'd0;
  assign out_vec = flag ? ~onehot : onehot;
endmodule
