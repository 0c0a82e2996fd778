`timescale 1us/100ns
module frame_sequencer #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire         clk,
  input  wire         rst_n,
  input  wire         flag,      // 1 = pixel kept its charge
  input  wire         start,     // coming edge starts cycle 40
  output logic        wake_d,
  output logic        boost_d,
  output logic        grst_d,
  output logic        arm_d,
  output logic        crst_d,
  output logic        cmp_en_d,
  output logic        eval_d,
  output logic        srst_d,
  output logic        sh_d,
  output logic        wr_d,
  output logic        clr_d,
  output logic [15:0] rs_d,
  output logic        ld_d,
  output logic        smp_d,
  output logic        flag_en_d,
  output logic        mvalid_d,
  output logic [1:0]  exp_d,
  output logic [3:0]  row_d
);
  // check offsets
  localparam int R1 = TINT - (TINT >> 1);
  localparam int R2 = TINT - (TINT >> 2);
  localparam int R3 = TINT - (TINT >> 3);
  localparam int MANTISSA_END = 16 * MROW;
  localparam int OFFSET_WIDTH = $clog2(TINT + 3);
  localparam int ROW_PHASE_WIDTH = (MROW > 1) ? $clog2(MROW) : 1;

  // parameter checks
  // iverilog 13 accepts only a plain string in an elaboration-time $error,
  // so the messages carry no numbers.
  if (!(16 * MROW + 2 < TINT / 2 - 5)) begin : g_bad_mrow
    $error("column_control: need 16*MROW + 2 < TINT/2 - 5");
  end
  if (MROW < 1) begin : g_bad_mrow_min
    $error("column_control: need MROW >= 1");
  end
  if (!((R1 + 16 < R2 - 6) && (R2 + 16 < R3 - 6) && (R3 + 16 < TINT - 3))) begin : g_bad_tint
    $error("column_control: TINT too small, checks overlap (need TINT/8 > 22)");
  end

  // offset counts from the release edge G and, as in trim_search, holds the
  // cycle that the coming edge starts.
  logic [OFFSET_WIDTH-1:0]    offset;
  logic                       running;
  logic                       transferred;
  logic [3:0]                 mantissa_row;
  logic [ROW_PHASE_WIDTH-1:0] row_phase;
  logic [31:0]                exponents;
  logic                       sample_due;
  logic [3:0]                 sample_row;
  logic [1:0]                 sample_check;

  // check decode
  // compare with OFFSET_WIDTH-bit constants rather than int, so an unknown
  // offset stays X in simulation.
  logic [3:1] at_wake, at_boost, at_srst, at_cmp, at_eval, at_crst, at_read, at_clear;
  logic [3:0] read_row [1:3];

  for (genvar k = 1; k <= 3; k++) begin : g_check
    localparam int RK = TINT - (TINT >> k);
    assign at_wake[k]  = (offset >= OFFSET_WIDTH'(RK - 7)) && (offset <= OFFSET_WIDTH'(RK - 2));
    assign at_boost[k] = (offset >= OFFSET_WIDTH'(RK - 6)) && (offset <= OFFSET_WIDTH'(RK - 2));
    assign at_srst[k]  = (offset == OFFSET_WIDTH'(RK - 5));
    assign at_cmp[k]   = (offset >= OFFSET_WIDTH'(RK - 4)) && (offset <= OFFSET_WIDTH'(RK - 2));
    assign at_eval[k]  = (offset == OFFSET_WIDTH'(RK - 3));
    assign at_crst[k]  = (offset == OFFSET_WIDTH'(RK - 1));
    assign at_read[k]  = (offset >= OFFSET_WIDTH'(RK)) && (offset <= OFFSET_WIDTH'(RK + 15));
    assign read_row[k] = 4'(offset - OFFSET_WIDTH'(RK));
    assign at_clear[k] = (offset == OFFSET_WIDTH'(RK + 16));
  end

  wire check_wake  = running && |at_wake;
  wire check_boost = running && |at_boost;
  wire check_srst  = running && |at_srst;
  wire check_cmp   = running && |at_cmp;
  wire check_eval  = running && |at_eval;
  wire check_crst  = running && |at_crst;
  wire check_read  = running && |at_read;
  wire check_clear = running && |at_clear;
  wire [1:0] check_index = at_read[1] ? 2'd1 : at_read[2] ? 2'd2 : 2'd3;
  wire [3:0] check_row   = at_read[1] ? read_row[1] : at_read[2] ? read_row[2] : read_row[3];

  // check 3's clear of Cs also clears every latch, so that no pixel reaches
  // the transfer with its latch-driven reset device on pd
  wire latch_clear = running && at_clear[3];

  // mantissa readout and frame start
  wire mantissa_read  = running && transferred && (offset >= OFFSET_WIDTH'(1))
                        && (offset <= OFFSET_WIDTH'(MANTISSA_END));
  wire mantissa_clear = running && transferred && (offset == OFFSET_WIDTH'(MANTISSA_END + 1));
  wire frame_start    = (offset >= OFFSET_WIDTH'(TINT + 1));

  always_comb begin
    wake_d    = check_wake;
    boost_d   = check_boost;
    grst_d    = !running || frame_start;
    arm_d     = running && frame_start;
    crst_d    = check_crst;
    cmp_en_d  = check_cmp;
    eval_d    = check_eval || latch_clear;
    srst_d    = check_srst || (running && offset == OFFSET_WIDTH'(TINT - 3));
    sh_d      = running && (offset == OFFSET_WIDTH'(TINT - 1));
    wr_d      = check_crst || check_clear || mantissa_clear;
    clr_d     = check_clear || mantissa_clear;
    rs_d      = 16'd0;
    if (mantissa_read) rs_d[mantissa_row] = 1'b1;
    if (check_read)    rs_d[check_row]    = 1'b1;
    ld_d      = mantissa_read || check_read;
    smp_d     = (mantissa_read && (row_phase != ROW_PHASE_WIDTH'(MROW - 1))) || check_read;
    flag_en_d = check_read;
    mvalid_d  = mantissa_read && (row_phase == ROW_PHASE_WIDTH'(MROW - 1));
    exp_d     = mantissa_read ? exponents[2*mantissa_row +: 2] : 2'd0;
    row_d     = mantissa_read ? mantissa_row : 4'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset       <= '0;
      running      <= 1'b0;
      transferred  <= 1'b0;
      mantissa_row <= 4'd0;
      row_phase    <= '0;
      exponents    <= 32'd0;
      sample_due   <= 1'b0;
      sample_row   <= 4'd0;
      sample_check <= 2'd0;
    end else begin
      // frame offset
      // the first frame enters at offset TINT+1, so cycles 41 and 42 are its
      // frame start and its release edge is cycle 43.
      if (!running) begin
        if (start) begin
          running <= 1'b1;
          offset  <= OFFSET_WIDTH'(TINT + 1);
        end
      end else if (offset == OFFSET_WIDTH'(TINT + 2)) begin
        offset <= '0;
      end else begin
        offset <= offset + 1'b1;
      end
      if (sh_d) transferred <= 1'b1;

      // mantissa row counters
      if (offset == '0) begin
        mantissa_row <= 4'd0;
        row_phase    <= '0;
      end else if (row_phase == ROW_PHASE_WIDTH'(MROW - 1)) begin
        mantissa_row <= mantissa_row + 4'd1;
        row_phase    <= '0;
      end else begin
        row_phase    <= row_phase + 1'b1;
      end

      // exponent update
      if (sample_due) begin
        if (sample_check == 2'd1) exponents[2*sample_row +: 2] <= flag ? 2'd0 : 2'd1;
        else if (!flag)           exponents[2*sample_row +: 2] <= sample_check;
      end
      sample_due   <= check_read;
      sample_row   <= check_row;
      sample_check <= check_index;
    end
  end
endmodule
