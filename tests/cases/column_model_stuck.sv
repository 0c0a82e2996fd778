`timescale 1us/1ps
module column_model (
  input  wire [47:0] ctl,
  output logic       flag
);
  real i_pd [0:15];
  real trip [0:15];
  real pd_rep = 0.6;
  assign flag = 1'b1;
endmodule
