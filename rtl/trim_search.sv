`timescale 1us/100ns
module trim_search (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        flag,     // 1 = replica kept its charge
  output logic [4:0] code,
  output logic       done,
  output logic       last,
  output logic       boost_d,
  output logic       frc_d,
  output logic       arm_d,
  output logic       srst_d,
  output logic       cmp_en_d,
  output logic       eval_d,
  output logic       wr_d,
  output logic       rep_rd_d  // rs_rep ld_rep sel smp flag_en
);
  localparam logic [5:0] FINAL_CYCLE = 6'd41;

  // next_cycle is the cycle that the coming edge starts. The *_d outputs are
  // decoded for that cycle, because column_control registers them at that edge.
  logic [5:0] next_cycle;
  logic       decide;
  logic [2:0] decide_bit;

  wire        active    = (next_cycle >= 6'd1) && (next_cycle <= 6'd40);
  wire  [5:0] step      = next_cycle - 6'd1;
  wire  [2:0] phase     = step[2:0];
  wire  [2:0] trial_bit = 3'd4 - step[5:3];
  logic [4:0] code_decided;
  logic [4:0] code_next;

  always_comb begin
    // phase decode
    boost_d  = active;
    frc_d    = active;
    arm_d    = active && (phase == 3'd0);
    srst_d   = active && (phase == 3'd0);
    cmp_en_d = active && (phase >= 3'd2) && (phase <= 3'd4);
    eval_d   = active && (phase == 3'd3);
    wr_d     = active && (phase == 3'd5);
    rep_rd_d = active && (phase >= 3'd6);
    last     = (next_cycle == 6'd40);

    // bit decision, next trial bit
    code_decided = code;
    if (decide && !flag) code_decided[decide_bit] = 1'b0;
    code_next = code_decided;
    if (active && phase == 3'd0) code_next[trial_bit] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_cycle <= 6'd0;
      decide     <= 1'b0;
      decide_bit <= 3'd0;
      code       <= 5'b10000;
      done       <= 1'b0;
    end else begin
      if (next_cycle != FINAL_CYCLE) next_cycle <= next_cycle + 6'd1;
      decide     <= active && (phase == 3'd7);
      decide_bit <= trial_bit;
      code       <= code_next;
      if (next_cycle == FINAL_CYCLE) done <= 1'b1;
    end
  end
endmodule
