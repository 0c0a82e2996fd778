`timescale 1us/100ns
module column_logic #(
  parameter int TINT = 256,
  parameter int MROW = 5
) (
  input  wire         clk,
  input  wire         rst_n,
  input  wire         flag,
  output logic [47:0] out_next  // out_vec as the coming edge loads it
);
  // trim
  logic [4:0] code_next;
  logic       done_next, trim_last;
  logic trim_wake, trim_boost, trim_search, trim_frc, trim_arm, trim_srst, trim_cmp, trim_eval, trim_wr, trim_read;

  trim_search u_trim (
    .clk(clk), .rst_n(rst_n), .flag(flag),
    .code_next(code_next), .done_next(done_next), .last(trim_last),
    .wake_d(trim_wake), .boost_d(trim_boost), .search_d(trim_search), .frc_d(trim_frc), .arm_d(trim_arm), .srst_d(trim_srst),
    .cmp_en_d(trim_cmp), .eval_d(trim_eval), .wr_d(trim_wr), .rep_rd_d(trim_read)
  );

  // frames
  logic        frame_wake, frame_boost, frame_grst, frame_arm, frame_crst, frame_cmp, frame_eval;
  logic        frame_srst, frame_sh, frame_wr, frame_clr, frame_ld, frame_smp;
  logic        frame_flag_en, frame_mvalid;
  logic [15:0] frame_rs;
  logic [1:0]  frame_exp;
  logic [3:0]  frame_row;

  frame_sequencer #(.TINT(TINT), .MROW(MROW)) u_frame (
    .clk(clk), .rst_n(rst_n), .flag(flag), .start(trim_last),
    .wake_d(frame_wake), .boost_d(frame_boost), .grst_d(frame_grst), .arm_d(frame_arm), .crst_d(frame_crst),
    .cmp_en_d(frame_cmp), .eval_d(frame_eval), .srst_d(frame_srst), .sh_d(frame_sh),
    .wr_d(frame_wr), .clr_d(frame_clr), .rs_d(frame_rs), .ld_d(frame_ld), .smp_d(frame_smp),
    .flag_en_d(frame_flag_en), .mvalid_d(frame_mvalid), .exp_d(frame_exp), .row_d(frame_row)
  );

  // output map
  always_comb begin
    out_next[47]    = trim_wake | frame_wake;         // wake
    out_next[46]    = trim_boost | frame_boost;       // boost
    out_next[45]    = ~frame_grst;                    // grst_n
    out_next[44]    = trim_search;                    // grst_rep_n
    out_next[43]    = ~(trim_arm | frame_arm);        // arm_n
    out_next[42]    = ~frame_crst;                    // crst_n
    out_next[41]    = trim_cmp | frame_cmp;           // cmp_en
    out_next[40]    = trim_eval | frame_eval;         // eval
    out_next[39]    = ~(trim_srst | frame_srst);      // srst_n
    out_next[38]    = ~frame_sh;                      // sh_n
    out_next[37]    = trim_wr | frame_wr;             // wr
    out_next[36]    = frame_clr;                      // clr
    out_next[35]    = trim_frc;                       // frc
    out_next[34]    = trim_read;                      // rs_rep
    out_next[33:18] = frame_rs;                       // rs[15:0]
    out_next[17]    = frame_ld;                       // ld
    out_next[16]    = trim_read;                      // ld_rep
    out_next[15]    = trim_read;                      // sel
    out_next[14]    = trim_read | frame_smp;          // smp
    out_next[13]    = trim_read | frame_flag_en;      // flag_en
    out_next[12:8]  = code_next;                      // code[4:0]
    out_next[7]     = done_next;                      // trim_done
    out_next[6]     = frame_mvalid;                   // mvalid
    out_next[5:4]   = frame_exp;                      // exp_out[1:0]
    out_next[3:0]   = frame_row;                      // row[3:0]
  end
endmodule
