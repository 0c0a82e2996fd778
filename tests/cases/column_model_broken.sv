`timescale 1us/1ps
module column_model (
  input  wire [47:0] ctl,
  output logic       flag
)
  assign flag = 1'b1;
endmodule
