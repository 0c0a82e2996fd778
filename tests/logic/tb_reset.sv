`timescale 1us/1ps
module tb_reset #(
  parameter int TINT = 256,
  parameter int MROW = 5
);
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic flag = 1'bx;
  wire [47:0] out_vec;

  column_control #(.TINT(TINT), .MROW(MROW)) u_control (
    .in_vec({clk, rst_n, flag}), .out_vec(out_vec));

  int samples = 0;
  bit seen [0:47];
  int random_state = 7;

  task automatic sample(input string when);
    samples++;
    for (int b = 0; b < 48; b++)
      if ($isunknown(out_vec[b]) && !seen[b]) begin
        seen[b] = 1'b1;
        $display("UNKNOWN out_vec[%0d] is %b at %.1f us, %s", b, out_vec[b], $realtime, when);
      end
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      #0.25 flag = $random(random_state);
      #0.25 clk = 1'b1;
      #0.1 sample("clk high");
      #0.4 clk = 1'b0;
      #0.1 sample("clk low");
      #0.15;
    end
  endtask

  initial begin
    int unknown;
    for (int b = 0; b < 48; b++) seen[b] = 1'b0;

    // power-up with clk, rst_n and flag unknown, then reset before any clock
    #1 rst_n = 1'b0;
    #0.1 sample("reset asserted, clk unknown");
    #0.9 clk = 1'b0;
    cycles(3);

    // trim and two frames
    rst_n = 1'b1;
    cycles(45 + 2 * (TINT + 3));

    // reset in mid-frame, between edges, then one more frame
    #0.3 rst_n = 1'b0;
    #0.1 sample("reset asserted in mid-frame");
    cycles(2);
    rst_n = 1'b1;
    cycles(45 + TINT + 3);

    unknown = 0;
    for (int b = 0; b < 48; b++) unknown += seen[b];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
