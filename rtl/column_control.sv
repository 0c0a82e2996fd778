`timescale 1us/100ns
module column_control #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire [2:0]   in_vec,
  output logic [47:0] out_vec
);
  // arm_n crst_n sh_n high, code 10000. srst_n is low, so that every storage node sits at vddh
  // while the logic is in reset and none floats at power-up; the search's first step resets them anyway
  localparam logic [47:0] RESET_VEC = (48'd1 << 43) | (48'd1 << 42) | (48'd1 << 38)
                                      | (48'b10000 << 8);

  wire clk   = in_vec[2];
  wire rst_n = in_vec[1];
  wire flag  = in_vec[0];

  logic [47:0] out_next;

  column_logic #(.TINT(TINT), .MROW(MROW)) u_logic (
    .clk(clk), .rst_n(rst_n), .flag(flag), .out_next(out_next));

  // output registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) out_vec <= RESET_VEC;
    else        out_vec <= out_next;
  end
endmodule
