`timescale 1ns/1ps
module tb_column_control;
  parameter int TINT = 256;
  parameter int MROW = 5;

  localparam real PERIOD = 1000.0;
  localparam int  FRAME  = TINT + 3;
  localparam int  G0     = 43;
  localparam int  DONE   = 37;
  localparam int  R1     = TINT - (TINT >> 1);
  localparam int  R2     = TINT - (TINT >> 2);
  localparam int  R3     = TINT - (TINT >> 3);

  // design under test
  reg clk = 1'b0, rst_n = 1'b1, flag = 1'b0;
  wire [47:0] out_vec;
  column_control #(.TINT(TINT), .MROW(MROW)) dut (
    .in_vec({clk, rst_n, flag}), .out_vec(out_vec));

  always #(PERIOD/2) clk = ~clk;

  // the d_cosim arrangement of the benches: the image on a clock and reset
  // 100 ns late, flag from a falling-edge flip-flop, and the output registers
  // on the clock itself
  reg clk_late = 1'b0, rst_late = 1'b1, flag_held = 1'b0;
  always @(clk)   clk_late <= #100 clk;
  always @(rst_n) rst_late <= #100 rst_n;
  always @(negedge clk) begin
    #10;
    flag_held = flag;
  end
  wire [15:0] image_hi;
  wire [31:0] image_lo;
  reg  [47:0] image_q;
  column_control_dcosim #(.TINT(TINT), .MROW(MROW)) image (
    .in_vec({clk_late, rst_late, flag_held}), .out_hi(image_hi), .out_lo(image_lo));
  always @(posedge clk or negedge rst_n)
    if (!rst_n) image_q <= reset_vec();
    else        image_q <= {image_hi, image_lo};

  // out_vec fields
  wire        o_boost      = out_vec[46];
  wire        o_grst_n     = out_vec[45];
  wire        o_grst_rep_n = out_vec[44];
  wire        o_arm_n      = out_vec[43];
  wire        o_crst_n     = out_vec[42];
  wire        o_cmp_en     = out_vec[41];
  wire        o_eval       = out_vec[40];
  wire        o_sh_n       = out_vec[38];
  wire        o_clr        = out_vec[36];
  wire        o_frc        = out_vec[35];
  wire [15:0] o_rs         = out_vec[33:18];
  wire        o_sel        = out_vec[15];
  wire        o_flag_en    = out_vec[13];
  wire [4:0]  o_code       = out_vec[12:8];
  wire        o_trim_done  = out_vec[7];

  // results
  integer n_pass = 0, n_fail = 0;
  integer n_printed = 0;
  task automatic ok(input bit cond, input string what);
    if (cond) n_pass++;
    else begin
      n_fail++;
      if (n_printed < 60) begin
        n_printed++;
        $display("FAIL @%0t: %s", $time, what);
      end
    end
  endtask

  // case settings
  integer trip     = 17;
  bit     boundary = 0;
  integer seed     = 0;
  bit     running  = 0;   // cycle numbering valid
  bit     checking = 0;   // X and Z monitor armed
  integer n        = -1;  // current cycle
  realtime t_edge0;

  // pixel model, flag 0 at the checks that reset pixel r
  function automatic bit pixel_reset(input integer f, input integer k, input integer r);
    integer pattern;
    pattern = (r * 5 + f * 3 + seed) % 8;   // all 8 patterns over the 16 pixels
    return pattern[k-1];
  endfunction

  function automatic integer golden_exp(input integer f, input integer r);
    integer e;
    e = 0;
    for (int k = 1; k <= 3; k++) if (pixel_reset(f, k, r)) e = k;
    return e;
  endfunction

  // replica model, flag 1 up to the trip code
  function automatic bit replica_flag(input integer code);
    return code <= trip;
  endfunction

  // code shown while bit b is tried, b = -1 for the result
  function automatic integer golden_code(input integer b);
    integer c;
    c = 0;
    for (int i = 4; i > b; i--) if (replica_flag(c | (1 << i))) c = c | (1 << i);
    if (b >= 0) c = c | (1 << b);
    return c;
  endfunction

  integer final_code = 0;

  // the lines between steps: arm_n crst_n srst_n sh_n high, code 10000
  function automatic [47:0] idle_vec();
    reg [47:0] v;
    v = '0;
    v[43] = 1; v[42] = 1; v[39] = 1; v[38] = 1;  // arm_n crst_n srst_n sh_n
    v[12:8] = 5'b10000;
    return v;
  endfunction

  // the reset values: as between steps, but the storage reset on (srst_n low)
  function automatic [47:0] reset_vec();
    reg [47:0] v;
    v = idle_vec();
    v[39] = 0;
    return v;
  endfunction

  // expected out_vec in cycle c
  function automatic [47:0] golden(input integer c);
    reg [47:0] v;
    integer b, p, o, f, r, q, rk;
    v = idle_vec();
    v[45] = (c >= G0);                   // grst_n
    v[7]  = (c >= DONE);                 // trim_done
    v[12:8] = (c >= DONE) ? final_code : 5'b10000;
    v[47] = (c < DONE);                  // wake, a cycle ahead of the search's boost

    // trim, a force cycle, then seven cycles a bit
    if (c == 1) begin
      v[46] = 1; v[44] = 1; v[35] = 1;   // boost grst_rep_n frc
      v[43] = 0;                         // arm_n
    end
    if (c >= 2 && c < DONE) begin
      b = 4 - (c - 2) / 7;
      p = (c - 2) % 7;
      v[12:8] = golden_code(b);
      v[46] = 1; v[44] = 1;              // boost grst_rep_n
      case (p)
        0: v[39] = 0;
        1, 3: v[41] = 1;
        2: begin v[41] = 1; v[40] = 1; end
        4: v[37] = 1;
        5: begin v[34] = 1; v[16] = 1; v[15] = 1; v[14] = 1; v[13] = 1; v[35] = (b != 0); v[43] = (b == 0); end
        6: begin v[34] = 1; v[16] = 1; v[15] = 1; v[14] = 1; v[13] = 1; end
        default: ;
      endcase
    end

    // frames
    if (c >= 41) begin
      // cycles 41 and 42 fall at offsets TINT+1 and TINT+2
      o = (c - G0 + FRAME) % FRAME;
      f = (c - G0 + FRAME) / FRAME - 1;
      if (o >= TINT + 1) begin v[45] = 0; v[43] = 0; end

      // mantissa readout
      if (f >= 1 && o >= 1 && o <= 16 * MROW) begin
        r = (o - 1) / MROW; q = (o - 1) % MROW;
        v[18 + r] = 1; v[17] = 1;
        v[14] = (q < MROW - 1); v[6] = (q == MROW - 1);
        v[3:0] = r; v[5:4] = golden_exp(f - 1, r);
      end
      if (f >= 1 && o == 16 * MROW + 1) begin v[37] = 1; v[36] = 1; end

      // checks
      for (int k = 1; k <= 3; k++) begin
        rk = (k == 1) ? R1 : (k == 2) ? R2 : R3;
        if (o >= rk - 7 && o <= rk - 2) v[47] = 1;
        if (o >= rk - 6 && o <= rk - 2) v[46] = 1;
        if (o == rk - 5) v[39] = 0;
        if (o >= rk - 4 && o <= rk - 2) v[41] = 1;
        if (o == rk - 3) v[40] = 1;
        if (o == rk - 1) begin v[42] = 0; v[37] = 1; end
        if (o >= rk && o <= rk + 15) begin
          v[18 + o - rk] = 1; v[17] = 1; v[14] = 1; v[13] = 1;
        end
        if (o == rk + 16) begin v[37] = 1; v[36] = 1; v[40] = (k == 3); end
      end

      // transfer
      if (o == TINT - 3) v[39] = 0;
      if (o == TINT - 1) v[38] = 0;
    end
    return v;
  endfunction

  function automatic string diff_string(input [47:0] got, input [47:0] want);
    string s;
    s = "";
    for (int i = 47; i >= 0; i--)
      if (got[i] !== want[i]) s = {s, $sformatf(" [%0d]=%b(want %b)", i, got[i], want[i])};
    return s;
  endfunction

  // comparison with the model, once per clock phase
  always @(posedge clk) begin : compare
    integer c;
    reg [47:0] g;
    if (running) begin
      n = n + 1;
      if (n == 0) t_edge0 = $realtime;
      c = n;
      #(PERIOD/4);
      if (running && rst_n) begin
        g = golden(c);
        if (out_vec === g) n_pass++;
        else ok(0, $sformatf("cycle %0d (clk high):%s", c, diff_string(out_vec, g)));
        ok(image_q === out_vec, $sformatf("cycle %0d (clk high), d_cosim image:%s", c, diff_string(image_q, out_vec)));
      end
      #(PERIOD/2);
      if (running && rst_n) begin
        g = golden(c);
        if (out_vec === g) n_pass++;
        else ok(0, $sformatf("cycle %0d (clk low):%s", c, diff_string(out_vec, g)));
        ok(image_q === out_vec, $sformatf("cycle %0d (clk low), d_cosim image:%s", c, diff_string(image_q, out_vec)));
      end
    end else if (checking && !rst_n) begin
      #(PERIOD/4);
      if (!rst_n) ok(out_vec === reset_vec(), $sformatf("reset values:%s", diff_string(out_vec, reset_vec())));
    end
  end

  // X and Z monitor
  always @(out_vec) begin
    if (checking) begin
      #0.001;
      if (!$isunknown(out_vec)) n_pass++;
      else ok(0, $sformatf("out_vec has X/Z: %b", out_vec));
    end
  end

  // flag stimulus
  // outside read cycles the flag is random, so a sample at a wrong edge shows.
  // In boundary cases it is right only from the falling edge of the last read
  // cycle to 1 ns after the edge that samples it.
  integer n_checks = 0;
  bit     replica_before = 0;
  bit     want = 0;
  always @(posedge o_crst_n) if (running && rst_n) n_checks = n_checks + 1;

  function automatic integer onehot_row(input [15:0] v);
    integer r;
    r = -1;
    for (int i = 0; i < 16; i++) if (v[i]) r = i;
    return r;
  endfunction

  always @(negedge clk) begin : flag_model
    bit read, replica, last_cycle;
    integer r, k, f;
    read    = (o_flag_en === 1'b1);
    replica = (o_sel === 1'b1);
    if (read && replica) begin
      want = replica_flag(o_code);
      last_cycle = replica_before;
      flag <= (!boundary || last_cycle) ? want : ~want;
    end else if (read) begin
      r = onehot_row(o_rs);
      k = n_checks % 3; if (k == 0) k = 3;
      f = (n_checks - 1) / 3;
      want = !pixel_reset(f, k, r);
      flag <= want;
    end else begin
      flag <= boundary ? ~want : $urandom % 2;
    end
    replica_before = read && replica;
  end
  always @(posedge clk) if (boundary) begin
    #1;
    flag <= ~want;
  end

  // release edges
  realtime t_release, t_crst[1:3], t_shutter, t_rst_release;
  integer  releases_seen = 0, crst_seen = 0, shutters_seen = 0;
  bit      shutter_open = 0, latch_cleared = 0;
  function automatic integer cycle_of(input realtime t);
    return $rtoi((t - t_edge0) / PERIOD + 0.5);
  endfunction
  function automatic bit on_rise(input realtime t);
    real x;
    x = (t - t_edge0) / PERIOD;
    return (x - $floor(x + 0.5)) < 1e-9 && (x - $floor(x + 0.5)) > -1e-9;
  endfunction

  always @(posedge o_grst_n) if (running && rst_n) begin
    ok(cycle_of($realtime) == G0 + releases_seen * FRAME && on_rise($realtime),
       $sformatf("release edge G%0d at cycle %0d (%.3f), want %0d", releases_seen,
                 cycle_of($realtime), ($realtime - t_edge0) / PERIOD, G0 + releases_seen * FRAME));
    t_release = $realtime;
    releases_seen++;
    crst_seen = 0;
    latch_cleared = 0;
  end

  always @(posedge o_crst_n) if (running && rst_n) begin
    integer k, rk;
    k = crst_seen + 1;
    rk = (k == 1) ? R1 : (k == 2) ? R2 : R3;
    ok(k <= 3, "more than 3 crst_n releases in a frame");
    if (k <= 3) begin
      ok(on_rise($realtime) && $realtime - t_release == rk * PERIOD,
         $sformatf("crst_n release %0d at G+%.3f, want G+%0d", k, ($realtime - t_release) / PERIOD, rk));
      t_crst[k] = $realtime;
    end
    crst_seen++;
  end

  // shutter, one whole cycle that closes the windows
  always @(negedge o_sh_n) if (running && rst_n) begin
    t_shutter = $realtime;
    shutter_open = 1;
    ok(crst_seen == 3, $sformatf("shutter after %0d checks, want 3", crst_seen));
    ok(latch_cleared, "shutter opened with no latch-clearing eval in the last window");
    ok(on_rise($realtime), "shutter opened off a rising clock edge");
    ok($realtime - t_release == (TINT - 1) * PERIOD,
       $sformatf("shutter opened at G+%.3f, want G+%0d", ($realtime - t_release) / PERIOD, TINT - 1));
  end
  always @(posedge o_sh_n) if (running && rst_n && shutter_open) begin
    shutter_open = 0;
    ok(on_rise($realtime), "shutter closed off a rising clock edge");
    ok($realtime - t_shutter == PERIOD,
       $sformatf("sh_n low for %.1f ns, want %.1f", $realtime - t_shutter, PERIOD));
    ok($realtime - t_release == TINT * PERIOD,
       $sformatf("window G..shutter close = %.3f cycles, want TINT=%0d", ($realtime - t_release) / PERIOD, TINT));
    for (int k = 1; k <= 3; k++)
      ok($realtime - t_crst[k] == (TINT >> k) * PERIOD,
         $sformatf("window crst_n release %0d..shutter close = %.3f cycles, want %0d", k,
                   ($realtime - t_crst[k]) / PERIOD, TINT >> k));
    shutters_seen++;
  end

  // latch-clearing eval
  // eval comes with clr once a frame, at check 3's clear of Cs, and never
  // with the clears after checks 1 and 2 or after the mantissa readout
  integer clears_seen = 0;
  always @(posedge clk) if (running) begin
    #(PERIOD/4);
    if (running && rst_n && o_clr === 1'b1) begin
      clears_seen++;
      if (crst_seen == 3 && !shutter_open && $realtime > t_crst[3]) begin
        ok(o_eval === 1'b1, "no eval with check 3's clear");
        ok(!latch_cleared, "second latch-clearing eval in a frame");
        latch_cleared = 1;
      end else begin
        ok(o_eval === 1'b0, $sformatf("eval with the clr at cycle %0d, after check %0d", n, crst_seen));
      end
    end
  end

  // search order
  // the replica's pd floats from the wake through eval, and the replica
  // stays out of global reset through the whole search
  integer forces_seen = 0;
  always @(posedge clk) if (running) begin
    #(PERIOD/4);
    if (running && rst_n && n >= 1 && n < DONE) begin
      ok(o_grst_rep_n === 1'b1, $sformatf("grst_rep_n low at search cycle %0d", n));
      ok(!(o_frc === 1'b1 && (o_cmp_en === 1'b1 || o_eval === 1'b1)),
         $sformatf("frc with cmp_en or eval at cycle %0d", n));
      if (o_frc === 1'b1) forces_seen++;
    end else if (running && rst_n) begin
      ok(o_grst_rep_n === 1'b0, $sformatf("grst_rep_n high outside the search at cycle %0d", n));
      ok(o_frc === 1'b0, $sformatf("frc high outside the search at cycle %0d", n));
    end
  end
  always @(posedge o_cmp_en) if (running && rst_n && n < DONE)
    ok(o_frc === 1'b0, $sformatf("wake at cycle %0d with frc still high", n));
  always @(posedge o_grst_rep_n) if (running && rst_n)
    ok(n == 1, $sformatf("grst_rep_n rose at cycle %0d, want 1", n));
  always @(negedge o_grst_rep_n) if (running && rst_n)
    ok(n == DONE, $sformatf("grst_rep_n fell at cycle %0d, want %0d", n, DONE));

  // trim end
  always @(posedge o_trim_done) if (running && rst_n) begin
    ok(n == DONE, $sformatf("trim_done rose at cycle %0d, want %0d", n, DONE));
    ok($realtime - t_rst_release <= 40 * PERIOD,
       $sformatf("trim took %.2f cycles from the reset release, want at most 40",
                 ($realtime - t_rst_release) / PERIOD));
  end

  // reset and case runs
  task automatic apply_reset(input integer trip_code, input bit boundary_case, input integer case_seed);
    @(negedge clk);
    #123;
    running = 0;
    rst_n = 0;
    checking = 1;
    trip = trip_code; boundary = boundary_case; seed = case_seed;
    final_code = golden_code(-1);
    #1;
    ok(out_vec === reset_vec(), $sformatf("values right after reset:%s", diff_string(out_vec, reset_vec())));
    repeat (3) @(posedge clk);
    @(negedge clk);
    #77;
    n = -1; n_checks = 0; releases_seen = 0; crst_seen = 0; shutters_seen = 0; replica_before = 0;
    shutter_open = 0; latch_cleared = 0; forces_seen = 0;
    rst_n = 1;
    t_rst_release = $realtime;
    running = 1;
  endtask

  task automatic run_case(input integer trip_code, input bit boundary_case, input integer frames,
                          input integer case_seed);
    apply_reset(trip_code, boundary_case, case_seed);

    wait (n == DONE); @(negedge clk);
    ok(o_code === golden_code(-1) && o_trim_done === 1'b1,
       $sformatf("trim: code %0d, want %0d (trip %0d%s)", o_code, golden_code(-1), trip,
                 boundary_case ? ", boundary flag" : ""));
    ok(o_code == ((trip < 0) ? 0 : (trip > 31) ? 31 : trip),
       $sformatf("trim result %0d is not the replica trip %0d", o_code, trip));

    // the last frame is read out at the start of the next
    wait (n == G0 + frames * FRAME + 16 * MROW + 2);
    @(negedge clk);
    ok(releases_seen == frames + 1, $sformatf("%0d release edges, want %0d", releases_seen, frames + 1));
    ok(shutters_seen == frames, $sformatf("%0d shutters, want %0d", shutters_seen, frames));
    ok(forces_seen == 5, $sformatf("frc high in %0d search cycles, want 5", forces_seen));
    $display("case trip=%0d%s seed=%0d: %0d frames, code %0d, %0d passed, %0d failed so far",
             trip, boundary_case ? " (boundary)" : "", case_seed, frames, o_code, n_pass, n_fail);
  endtask

  // exponents at mantissa readout
  integer exp_checked = 0;
  always @(posedge clk) begin : exp_seen
    integer f, r;
    #(PERIOD/4);
    if (running && rst_n && out_vec[6] === 1'b1) begin
      f = (n - G0) / FRAME - 1;
      r = out_vec[3:0];
      ok(out_vec[33:18] == (16'd1 << r), $sformatf("mvalid row %0d: rs=%h", r, out_vec[33:18]));
      ok(out_vec[5:4] == golden_exp(f, r),
         $sformatf("EXP frame %0d row %0d = %0d, want %0d", f, r, out_vec[5:4], golden_exp(f, r)));
      exp_checked++;
    end
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/rtl/tb_column_control.vcd");
      $dumpvars(0, tb_column_control);
    end

    // power-up without reset
    rst_n = 1; flag = 0;
    repeat (3) @(posedge clk);

    if ($test$plusargs("quick")) begin
      run_case(21, 0, 1, 3);
    end else begin
      run_case(0, 0, 2, 0);
      run_case(1, 0, 2, 1);
      run_case(17, 0, 4, 2);
      run_case(30, 0, 2, 3);
      run_case(31, 0, 2, 4);
      run_case(15, 1, 3, 5);   // 01111, every bit flips
      run_case(16, 1, 2, 6);   // 10000
      run_case(16, 0, 2, 7);

      // reset in mid-frame
      apply_reset(9, 0, 1);
      wait (n == G0 + FRAME + R2 + 3);
      #(PERIOD/3);
      rst_n = 0; running = 0;
      #1;
      ok(out_vec === reset_vec(), $sformatf("async reset mid-frame:%s", diff_string(out_vec, reset_vec())));
      repeat (2) @(posedge clk);
      run_case(9, 0, 2, 1);
    end

    ok(exp_checked > 0, "no EXP was read out");
    $display("EXP values checked at mantissa readout: %0d", exp_checked);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  // watchdog
  initial begin
    #(PERIOD * 1.0e7);
    ok(0, "watchdog");
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
