`timescale 1us/1ps
module column_model_frame #(
  parameter int TINT = 184,
  parameter int MROW = 5
);
  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic flag_sampled = 1'b0;
  wire [47:0] ctl;
  wire flag;
  int reads_wanted = 16;
  int reads = 0;
  bit transferred = 1'b0;

  column_control #(.TINT(TINT), .MROW(MROW)) u_control (
    .in_vec({clock, reset_n, flag_sampled}), .out_vec(ctl));
  column_model u_model (.ctl(ctl), .flag(flag));

  // 1 MHz clock, reset released as in the transistor decks
  always #0.5 clock = ~clock;
  initial #2.2 reset_n = 1'b1;

  // the decks sample flag at the falling clock edge, mid-row
  always @(negedge clock) flag_sampled <= flag;

  initial begin
    if (!$value$plusargs("reads=%d", reads_wanted)) reads_wanted = 16;
  end

  always @(posedge ctl[7]) begin
    #2;
    $display("code %0d", ctl[12:8]);
    if (reads_wanted == 0) $finish;
  end

  // lowest pd of each pixel in its last window, at the end of the first transfer
  always @(posedge ctl[38]) begin
    if (u_control.u_logic.u_frame.running && !transferred) begin
      transferred = 1'b1;
      for (int k = 0; k < 16; k++) $display("low row %0d pd %.6f", k, u_model.pd_low[k]);
    end
  end

  // mantissa reads at 0.8 of the mvalid cycle, as the frame bench samples vout
  always @(posedge ctl[6]) begin
    #0.8;
    $display("read row %0d exp %0d vout %.6f", ctl[3:0], ctl[5:4], u_model.vout);
    reads++;
    if (reads == reads_wanted) $finish;
  end
endmodule
