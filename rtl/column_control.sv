`timescale 1us/100ns
module column_control #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire [2:0]  in_vec,
  output wire [46:0] out_vec
);
  wire clk   = in_vec[2];
  wire rst_n = in_vec[1];
  wire flag  = in_vec[0];

  // trim
  logic [4:0] code;
  logic       trim_done, trim_last;
  logic trim_boost, trim_frc, trim_arm, trim_srst, trim_cmp, trim_eval, trim_wr, trim_read;

  trim_search u_trim (
    .clk(clk), .rst_n(rst_n), .flag(flag),
    .code(code), .done(trim_done), .last(trim_last),
    .boost_d(trim_boost), .frc_d(trim_frc), .arm_d(trim_arm), .srst_d(trim_srst),
    .cmp_en_d(trim_cmp), .eval_d(trim_eval), .wr_d(trim_wr), .rep_rd_d(trim_read)
  );

  // frames
  logic        frame_boost, frame_grst, frame_arm, frame_crst, frame_cmp, frame_eval;
  logic        frame_srst, frame_sh, frame_wr, frame_clr, frame_ld, frame_smp;
  logic        frame_flag_en, frame_mvalid;
  logic [15:0] frame_rs;
  logic [1:0]  frame_exp;
  logic [3:0]  frame_row;

  frame_sequencer #(.TINT(TINT), .MROW(MROW)) u_frame (
    .clk(clk), .rst_n(rst_n), .flag(flag), .start(trim_last),
    .boost_d(frame_boost), .grst_d(frame_grst), .arm_d(frame_arm), .crst_d(frame_crst),
    .cmp_en_d(frame_cmp), .eval_d(frame_eval), .srst_d(frame_srst), .sh_d(frame_sh),
    .wr_d(frame_wr), .clr_d(frame_clr), .rs_d(frame_rs), .ld_d(frame_ld), .smp_d(frame_smp),
    .flag_en_d(frame_flag_en), .mvalid_d(frame_mvalid), .exp_d(frame_exp), .row_d(frame_row)
  );

  // output registers
  logic        boost_q, grst_n_q, frc_q, arm_n_q, crst_n_q, cmp_en_q, eval_q;
  logic        srst_n_q, wr_q, clr_q, rs_rep_q, ld_q, ld_rep_q, sel_q, smp_q;
  logic        flag_en_q, mvalid_q, sh_q, sh_fall_q;
  logic [15:0] rs_q;
  logic [1:0]  exp_q;
  logic [3:0]  row_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boost_q   <= 1'b0;
      grst_n_q  <= 1'b0;
      frc_q     <= 1'b0;
      arm_n_q   <= 1'b1;
      crst_n_q  <= 1'b1;
      cmp_en_q  <= 1'b0;
      eval_q    <= 1'b0;
      srst_n_q  <= 1'b1;
      sh_q      <= 1'b0;
      wr_q      <= 1'b0;
      clr_q     <= 1'b0;
      rs_rep_q  <= 1'b0;
      rs_q      <= 16'd0;
      ld_q      <= 1'b0;
      ld_rep_q  <= 1'b0;
      sel_q     <= 1'b0;
      smp_q     <= 1'b0;
      flag_en_q <= 1'b0;
      mvalid_q  <= 1'b0;
      exp_q     <= 2'd0;
      row_q     <= 4'd0;
    end else begin
      boost_q   <= trim_boost | frame_boost;
      grst_n_q  <= ~frame_grst;
      frc_q     <= trim_frc;
      arm_n_q   <= ~(trim_arm | frame_arm);
      crst_n_q  <= ~frame_crst;
      cmp_en_q  <= trim_cmp | frame_cmp;
      eval_q    <= trim_eval | frame_eval;
      srst_n_q  <= ~(trim_srst | frame_srst);
      sh_q      <= frame_sh;
      wr_q      <= trim_wr | frame_wr;
      clr_q     <= frame_clr;
      rs_rep_q  <= trim_read;
      rs_q      <= frame_rs;
      ld_q      <= frame_ld;
      ld_rep_q  <= trim_read;
      sel_q     <= trim_read;
      smp_q     <= trim_read | frame_smp;
      flag_en_q <= trim_read | frame_flag_en;
      mvalid_q  <= frame_mvalid;
      exp_q     <= frame_exp;
      row_q     <= frame_row;
    end
  end

  // half-cycle shutter
  // sh_n is the one output that does not last a whole cycle. It is low from
  // edge G+TINT to the next falling edge, where sh_fall_q catches up with sh_q.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sh_fall_q <= 1'b0;
    else        sh_fall_q <= sh_q;
  end
  wire sh_n = ~(sh_q & ~sh_fall_q);

  // output map
  assign out_vec[46]    = boost_q;
  assign out_vec[45]    = grst_n_q;
  assign out_vec[44]    = frc_q;      // grst_rep_n, same register as frc
  assign out_vec[43]    = arm_n_q;
  assign out_vec[42]    = crst_n_q;
  assign out_vec[41]    = cmp_en_q;
  assign out_vec[40]    = eval_q;
  assign out_vec[39]    = srst_n_q;
  assign out_vec[38]    = sh_n;
  assign out_vec[37]    = wr_q;
  assign out_vec[36]    = clr_q;
  assign out_vec[35]    = frc_q;
  assign out_vec[34]    = rs_rep_q;
  assign out_vec[33:18] = rs_q;
  assign out_vec[17]    = ld_q;
  assign out_vec[16]    = ld_rep_q;
  assign out_vec[15]    = sel_q;
  assign out_vec[14]    = smp_q;
  assign out_vec[13]    = flag_en_q;
  assign out_vec[12:8]  = code;
  assign out_vec[7]     = trim_done;
  assign out_vec[6]     = mvalid_q;
  assign out_vec[5:4]   = exp_q;
  assign out_vec[3:0]   = row_q;
endmodule
