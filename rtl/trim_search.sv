`timescale 1us/100ns
module trim_search (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        flag,     // 1 = replica kept its charge
  output logic [4:0] code_next,
  output logic       done_next,
  output logic       last,
  output logic       wake_d,
  output logic       boost_d,
  output logic       search_d, // grst_rep_n
  output logic       frc_d,
  output logic       arm_d,
  output logic       srst_d,
  output logic       cmp_en_d,
  output logic       eval_d,
  output logic       wr_d,
  output logic       rep_rd_d  // rs_rep ld_rep sel smp flag_en
);
  // the search ends at cycle 37, but the first frame still starts at cycle
  // 41, so that the frame benches keep their timing
  localparam logic [5:0] DONE_CYCLE  = 6'd37;
  localparam logic [5:0] START_CYCLE = 6'd40;
  localparam logic [5:0] FINAL_CYCLE = 6'd41;

  // next_cycle is the cycle that the coming edge starts, and phase and
  // trial_bit are that cycle's place in the search. The *_d outputs are
  // decoded for that cycle, because the output registers load them at that edge.
  logic [5:0] next_cycle;
  logic [2:0] phase;
  logic [2:0] trial_bit;
  logic       decide;
  logic [2:0] decide_bit;
  logic       done;
  logic [4:0] code;

  // the rail wakes in cycle 0, a cycle ahead of the boost, so that the follower's gate has
  // settled on its tap before the bias comes on.
  // cycle 1 only forces and arms the replica, and each step forces and arms
  // it again in its first read cycle for the next step. The force switch
  // opens slowly to spare pd its channel charge and must be off before the
  // wake lifts pd. The latch is set while pd is still held, as an array
  // pixel's is at frame start, and the storage reset comes after the
  // release, as it does before an array check, so that the kicks of qb and
  // srst_n on pd fall on the replica exactly as on the array.
  wire        active  = (next_cycle >= 6'd1) && (next_cycle < DONE_CYCLE);
  wire        stepping = (next_cycle >= 6'd2) && (next_cycle < DONE_CYCLE);
  logic [4:0] code_decided;

  always_comb begin
    // phase decode
    wake_d    = (next_cycle < DONE_CYCLE);
    boost_d   = active;
    search_d  = active;
    frc_d     = (next_cycle == 6'd1) || (stepping && phase == 3'd5 && trial_bit != 3'd0);
    arm_d     = (next_cycle == 6'd1) || (stepping && phase == 3'd5 && trial_bit != 3'd0);
    srst_d    = stepping && (phase == 3'd0);
    cmp_en_d  = stepping && (phase >= 3'd1) && (phase <= 3'd3);
    eval_d    = stepping && (phase == 3'd2);
    wr_d      = stepping && (phase == 3'd4);
    rep_rd_d  = stepping && (phase >= 3'd5);
    last      = (next_cycle == START_CYCLE);
    done_next = done || (next_cycle == DONE_CYCLE);

    // bit decision, next trial bit
    code_decided = code;
    if (decide && !flag) code_decided[decide_bit] = 1'b0;
    code_next = code_decided;
    if (stepping && phase == 3'd0) code_next[trial_bit] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_cycle <= 6'd0;
      phase      <= 3'd0;
      trial_bit  <= 3'd4;
      decide     <= 1'b0;
      decide_bit <= 3'd0;
      code       <= 5'b10000;
      done       <= 1'b0;
    end else begin
      if (next_cycle != FINAL_CYCLE) next_cycle <= next_cycle + 6'd1;
      if (stepping) begin
        if (phase == 3'd6) begin
          phase     <= 3'd0;
          trial_bit <= trial_bit - 3'd1;
        end else begin
          phase <= phase + 3'd1;
        end
      end
      decide     <= stepping && (phase == 3'd6);
      decide_bit <= trial_bit;
      code       <= code_next;
      done       <= done_next;
    end
  end
endmodule
