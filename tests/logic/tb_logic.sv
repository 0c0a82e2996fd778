`timescale 1us/1ps
module tb_logic #(
  parameter int TINT = 256,
  parameter int MROW = 5
);
  localparam real PERIOD_S = 1e-6;
  localparam int FIRST_RELEASE = 43;
  localparam int SEARCH_CYCLES = 2 + 7 * 5;
  localparam int EVAL_LEAD = 3;
  localparam int MARGIN_CYCLES = 2;
  localparam int MAX_FRAMES = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic flag_sampled = 1'b0;
  wire [47:0] ctl;
  wire        flag;

  column_control #(.TINT(TINT), .MROW(MROW)) u_control (
    .in_vec({clk, rst_n, flag_sampled}), .out_vec(ctl));

  column_model u_model (.ctl(ctl), .flag(flag));

  // flag is taken at the falling edge, as the column decks take it, so that the model's
  // response to a rising edge never races the logic's own sample at that edge
  always @(negedge clk) flag_sampled <= flag;

  always #0.5 clk = ~clk;

  // case settings
  real cpd, vdd, trip_at_code0, trip_per_code, trip_offset_rep;
  real trip_offset [0:15];
  int  seed, case_index, intended_code, frames;

  // results
  int checks = 0;
  int failures = 0;

  // observation
  int cycle = -1;
  logic [47:0] last = 'x;
  int  frame = -1;
  int  release_edge;
  int  releases [1:3];
  int  release_count;
  int  readout_count;
  int  decisions = 0;
  int  search_expected = -1;
  int  trimmed_code = -1;
  real forced_level;
  bit  trimmed = 1'b0;
  bit  finished = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  function automatic real need_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("ERROR missing +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic int need_int(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) begin
      $display("ERROR missing +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  // reference of the frame
  function automatic int release_offset(input int k);
    return (k == 0) ? 0 : TINT - (TINT >> k);
  endfunction

  function automatic real decision_cycles(input int k);
    return release_offset(k) - EVAL_LEAD - release_offset(k - 1);
  endfunction

  function automatic real pixel_trip(input int k, input int code);
    return trip_at_code0 + trip_per_code * code + trip_offset[k];
  endfunction

  function automatic real replica_trip(input int code);
    return trip_at_code0 + trip_per_code * code + trip_offset_rep;
  endfunction

  // photocurrent at which pd reaches the trip exactly at check k's eval
  function automatic real boundary(input int k, input real trip_level);
    return (vdd - trip_level) * cpd / (decision_cycles(k) * PERIOD_S);
  endfunction

  function automatic real saturation();
    return vdd * cpd / ((TINT >> 3) * PERIOD_S);
  endfunction

  function automatic int expected_exponent(input real current, input real trip_level);
    int exponent = 0;
    real start = 0.0;
    real level;
    for (int k = 1; k <= 3; k++) begin
      level = vdd - current * (release_offset(k) - EVAL_LEAD - start) * PERIOD_S / cpd;
      if (level >= trip_level) break;
      exponent = k;
      start = release_offset(k);
    end
    return exponent;
  endfunction

  function automatic int expected_code(input real forced);
    int code = 0;
    for (int c = 0; c < 32; c++) if (replica_trip(c) < forced) code = c;
    return code;
  endfunction

  // light of one pixel in one frame
  // exponent and place within its range rotate with the pixel and the frame, so every frame holds
  // every exponent at its middle, both of its ends and, for EXP 3, saturation. An end lies
  // MARGIN_CYCLES of integration inside the boundary, so that a model deciding anywhere in the
  // eval cycle gives the same exponent.
  real current [0:MAX_FRAMES-1][0:15];
  int  expected [0:MAX_FRAMES-1][0:15];
  int  random_state;

  function automatic int target_exponent(input int frame, input int k);
    return (k + frame + case_index) % 4;
  endfunction

  function automatic real light(input int frame, input int k, input real trip_level);
    real low, high, spread;
    int place, exponent;
    exponent = target_exponent(frame, k);
    place = ((k >> 2) + frame) % 4;
    low = (exponent == 0) ? 0.0
        : boundary(exponent, trip_level) * (1.0 + MARGIN_CYCLES / decision_cycles(exponent));
    high = (exponent == 3) ? 0.97 * saturation()
         : boundary(exponent + 1, trip_level) * (1.0 - MARGIN_CYCLES / decision_cycles(exponent + 1));
    spread = 0.1 + 0.8 * (($unsigned($random(random_state)) % 1000) / 1000.0);
    case (place)
      0: return low + spread * (high - low);
      1: return low;
      2: return high;
      default: return (exponent == 3) ? 4.0 * saturation() : low + spread * (high - low);
    endcase
  endfunction

  task automatic set_lights(input int frame);
    real trip_level;
    for (int k = 0; k < 16; k++) begin
      if (frame < frames) begin
        trip_level = pixel_trip(k, search_expected);
        current[frame][k] = light(frame, k, trip_level);
        expected[frame][k] = expected_exponent(current[frame][k], trip_level);
        check(expected[frame][k] == target_exponent(frame, k),
              $sformatf("frame %0d pixel %0d: reference gives EXP %0d for the EXP %0d light %.4g A",
                        frame, k, expected[frame][k], target_exponent(frame, k), current[frame][k]));
        u_model.i_pd[k] = current[frame][k];
      end else begin
        u_model.i_pd[k] = 0.0;
      end
    end
  endtask

  function automatic bit rose(input int b);
    return last[b] === 1'b0 && ctl[b] === 1'b1;
  endfunction

  function automatic bit fell(input int b);
    return last[b] === 1'b1 && ctl[b] === 1'b0;
  endfunction

  task automatic observe();
    // search decisions
    // the forced level is the model's own vref, so it is read at the first decision
    if (rose(40) && ctl[44] && ctl[41]) begin
      if (decisions == 0) forced_level = u_model.pd_rep;
      decisions++;
    end

    // end of trim
    if (rose(7)) begin
      trimmed = 1'b1;
      trimmed_code = ctl[12:8];
      search_expected = expected_code(forced_level);
      $display("search: code %0d at cycle %0d, expected code %0d (replica at %.4f V), %0d decisions",
               trimmed_code, cycle, search_expected, forced_level, decisions);
      check(cycle == SEARCH_CYCLES, $sformatf("search ended at cycle %0d, expected %0d", cycle, SEARCH_CYCLES));
      check(decisions == 5, $sformatf("search made %0d decisions, expected 5", decisions));
      check(trimmed_code == search_expected,
            $sformatf("search code %0d, expected %0d", trimmed_code, search_expected));
      check(search_expected == intended_code,
            $sformatf("case lands on code %0d, meant for %0d", search_expected, intended_code));

      // trips as the model holds them
      for (int k = 0; k < 16; k++)
        check((u_model.trip[k] - pixel_trip(k, trimmed_code)) ** 2 < 1e-12,
              $sformatf("pixel %0d trip %.4f V in the model, %.4f V in the bench", k, u_model.trip[k],
                        pixel_trip(k, trimmed_code)));
      set_lights(0);
    end
    if (trimmed && ctl[12:8] != trimmed_code)
      check(1'b0, $sformatf("code moved from %0d to %0d after trim", trimmed_code, ctl[12:8]));

    // frame edges
    if (rose(45)) begin
      frame++;
      release_edge = cycle;
      release_count = 0;
      readout_count = 0;
      if (frame == 0)
        check(cycle == FIRST_RELEASE, $sformatf("first release at cycle %0d, expected %0d", cycle, FIRST_RELEASE));
    end
    if (fell(45) && frame >= 0) set_lights(frame + 1);
    if (rose(42) && frame >= 0) begin
      release_count++;
      if (release_count <= 3) releases[release_count] = cycle;
    end

    // exposure windows
    if (rose(38)) begin
      check(cycle - release_edge == TINT,
            $sformatf("frame %0d: window 0 of %0d cycles, expected %0d", frame, cycle - release_edge, TINT));
      check(release_count == 3, $sformatf("frame %0d: %0d crst_n releases, expected 3", frame, release_count));
      for (int k = 1; k <= 3 && k <= release_count; k++)
        check(cycle - releases[k] == (TINT >> k),
              $sformatf("frame %0d: window %0d of %0d cycles, expected %0d", frame, k, cycle - releases[k],
                        TINT >> k));
      check(readout_count == ((frame == 0) ? 0 : 16),
            $sformatf("frame %0d: %0d rows read out", frame, readout_count));
    end

    // exponents of the previous frame
    if (ctl[6] === 1'b1) begin
      if (frame < 1) begin
        check(1'b0, "mantissa readout in the first frame");
      end else begin
        check(ctl[3:0] == 4'(readout_count),
              $sformatf("frame %0d: row %0d read in place of row %0d", frame - 1, ctl[3:0], readout_count));
        check(ctl[5:4] == 2'(expected[frame - 1][readout_count]),
              $sformatf("frame %0d pixel %0d: EXP %0d, expected %0d (%.4g A, trip %.4f V)", frame - 1,
                        readout_count, ctl[5:4], expected[frame - 1][readout_count],
                        current[frame - 1][readout_count], pixel_trip(readout_count, search_expected)));
        readout_count++;
        if (frame == frames && readout_count == 16) finished = 1'b1;
      end
    end

    last = ctl;
  endtask

  always @(posedge clk) if (rst_n) begin
    cycle++;
    #0.1;
    check(!$isunknown(ctl), $sformatf("out_vec %h unknown", ctl));
    observe();
  end

  initial begin
    cpd = need_real("cpd");
    vdd = need_real("vdd");
    trip_at_code0 = need_real("trip_at_code0");
    trip_per_code = need_real("trip_per_code");
    trip_offset_rep = need_real("trip_offset_rep");
    for (int k = 0; k < 16; k++) trip_offset[k] = need_real($sformatf("trip_offset%0d", k));
    seed = need_int("seed");
    case_index = need_int("case");
    intended_code = need_int("code");
    frames = need_int("frames");
    if (frames < 1 || frames >= MAX_FRAMES) begin
      $display("ERROR +frames must lie in 1 to %0d", MAX_FRAMES - 1);
      $fatal(1);
    end
    random_state = seed;

    #2.2 rst_n = 1'b1;
    fork
      wait (finished);
      #(FIRST_RELEASE + 20 + (frames + 1) * (TINT + 3)) check(1'b0, "bench ran out of cycles");
    join_any
    #1;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
