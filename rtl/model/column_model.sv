`timescale 1us/1ps
module column_model (
  input  wire [47:0] ctl,
  output logic       flag
);
  localparam int PIXELS = 16;

  // values extracted at tt, each overridden by a plusarg of its own name
  // cs_cap takes +cs, because cs names the storage nodes
  real vdd            = 1.2;
  real vddh           = 1.8;
  real vref           = 0.6;
  real cpd            = 35.3e-15;
  real cs_cap         = 92.2e-15;
  real gain_transfer  = 0.277;
  real trip_at_code0  = 0.447;
  real trip_per_code  = 0.0100;
  real rail_at_code0  = 1.139;
  real rail_per_code  = 0.01006;
  real readout_gain   = 0.809;
  real readout_offset = -0.599;
  real slicer_trip    = 0.39;
  real release_kick   = 0.0044;
  real pd_floor       = -0.5;
  real i_leak_pd      = 0.0;
  real i_leak_cs      = 0.0;
  real trip_offset [0:PIXELS-1];
  real trip_offset_rep;

  // state read by benches
  real i_pd [0:PIXELS-1];
  real pd   [0:PIXELS-1];
  real cs   [0:PIXELS-1];
  real trip [0:PIXELS-1];
  real pd_low [0:PIXELS-1];   // lowest pd since the pixel's last reset
  real pd_rep, cs_rep, trip_rep;
  real vrail, vout;
  logic q [0:PIXELS-1];
  logic q_rep;

  // control lines
  // wake only closes the string's foot, and the rail leaves vdd with boost, so the model reads boost alone
  wire        boost      = ctl[46];
  wire        grst_n     = ctl[45];
  wire        grst_rep_n = ctl[44];
  wire        arm_n      = ctl[43];
  wire        crst_n     = ctl[42];
  wire        cmp_en     = ctl[41];
  wire        eval       = ctl[40];
  wire        srst_n     = ctl[39];
  wire        sh_n       = ctl[38];
  wire        wr         = ctl[37];
  wire        clr        = ctl[36];
  wire        frc        = ctl[35];
  wire        rs_rep     = ctl[34];
  wire [15:0] rs         = ctl[33:18];
  wire        ld         = ctl[17];
  wire        ld_rep     = ctl[16];
  wire        sel        = ctl[15];
  wire        smp        = ctl[14];
  wire        flag_en    = ctl[13];
  wire [4:0]  code       = ctl[12:8];

  real current [0:PIXELS-1];  // photocurrent since the last update
  logic held [0:PIXELS-1];    // pd tied to vdd by a reset switch
  logic cs_held [0:PIXELS-1]; // cs tied to vddh or ground
  realtime updated;
  logic shared, forced;

  function automatic real override(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%g"}, given)) return given;
    return value;
  endfunction

  initial begin
    vdd            = override("vdd", vdd);
    vddh           = override("vddh", vddh);
    vref           = override("vref", vdd / 2);
    cpd            = override("cpd", cpd);
    cs_cap         = override("cs", cs_cap);
    gain_transfer  = override("gain_transfer", gain_transfer);
    trip_at_code0  = override("trip_at_code0", trip_at_code0);
    trip_per_code  = override("trip_per_code", trip_per_code);
    rail_at_code0  = override("rail_at_code0", rail_at_code0);
    rail_per_code  = override("rail_per_code", rail_per_code);
    readout_gain   = override("readout_gain", readout_gain);
    readout_offset = override("readout_offset", readout_offset);
    slicer_trip    = override("slicer_trip", slicer_trip);
    release_kick   = override("release_kick", release_kick);
    pd_floor       = override("pd_floor", pd_floor);
    i_leak_pd      = override("i_leak_pd", i_leak_pd);
    i_leak_cs      = override("i_leak_cs", i_leak_cs);
    trip_offset_rep = override("trip_offset_rep", 0.0);
    for (int k = 0; k < PIXELS; k++) begin
      trip_offset[k] = override($sformatf("trip_offset%0d", k), 0.0);
      i_pd[k] = override($sformatf("ipd%0d", k), i_pd[k]);
      current[k] = i_pd[k];
      pd[k] = vdd;
      pd_low[k] = vdd;
      cs[k] = vddh;
      q[k] = 1'b1;
      held[k] = 1'b1;
      cs_held[k] = 1'b0;
    end
    pd_rep = vref;
    cs_rep = vddh;
    q_rep = 1'b1;
    vout = 0.0;
    flag = 1'b0;
    shared = 1'b0;
    forced = 1'b0;
    updated = 0;
    respond();
  end

  // integration since the last update
  // pd gains i_leak_pd from its switches and cs loses i_leak_cs, both as constant currents
  task automatic integrate();
    real seconds;
    seconds = ($realtime - updated) * 1e-6;
    updated = $realtime;
    if (seconds <= 0.0) return;
    for (int k = 0; k < PIXELS; k++) begin
      if (held[k]) begin
        pd[k] = vdd;
      end else if (shared) begin
        pd[k] = pd[k] - (current[k] - i_leak_pd + i_leak_cs) * seconds / (cpd + cs_cap);
        cs[k] = pd[k];
      end else begin
        pd[k] = pd[k] - (current[k] - i_leak_pd) * seconds / cpd;
        if (!cs_held[k]) cs[k] = cs[k] - i_leak_cs * seconds / cs_cap;
      end
      if (pd[k] < pd_floor) pd[k] = pd_floor;
      if (pd[k] < pd_low[k]) pd_low[k] = pd[k];
    end
  endtask

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // switches at the present control levels
  task automatic respond();
    real selected;
    logic any;

    vrail = boost ? rail_at_code0 + rail_per_code * code : vdd;
    trip_rep = trip_at_code0 + trip_per_code * code + trip_offset_rep;
    for (int k = 0; k < PIXELS; k++) trip[k] = trip_at_code0 + trip_per_code * code + trip_offset[k];

    // pixels
    for (int k = 0; k < PIXELS; k++) begin
      if (grst_n === 1'b0) pd[k] = vdd;
      if (arm_n === 1'b0) q[k] = 1'b1;
      if (eval === 1'b1 && clr === 1'b1) q[k] = 1'b0;
      if (eval === 1'b1 && cmp_en === 1'b1 && pd[k] > trip[k]) q[k] = 1'b0;
      if (crst_n === 1'b0 && q[k]) pd[k] = vdd;
      if (srst_n === 1'b0) cs[k] = vddh;
      if (wr === 1'b1 && (q[k] || clr === 1'b1)) cs[k] = 0.0;
      if (sh_n === 1'b0 && !shared) begin
        cs[k] = cs[k] + gain_transfer * (pd[k] - cs[k]);
        pd[k] = cs[k];
      end
      held[k] = (grst_n === 1'b0) || (crst_n === 1'b0 && q[k]);
      cs_held[k] = (srst_n === 1'b0) || (wr === 1'b1 && (q[k] || clr === 1'b1));
      if (held[k]) pd_low[k] = vdd;
    end
    shared = (sh_n === 1'b0);

    // replica
    // the force switch holds pd_rep at vref, and its release lifts pd_rep by the kick device's step
    if (frc === 1'b1) pd_rep = vref;
    else if (forced) pd_rep = vref + release_kick;
    forced = (frc === 1'b1);
    if (grst_rep_n === 1'b0) pd_rep = vdd;
    if (arm_n === 1'b0) q_rep = 1'b1;
    if (eval === 1'b1 && clr === 1'b1) q_rep = 1'b0;
    if (eval === 1'b1 && cmp_en === 1'b1 && pd_rep > trip_rep) q_rep = 1'b0;
    if (crst_n === 1'b0 && q_rep) pd_rep = vdd;
    if (srst_n === 1'b0) cs_rep = vddh;
    if (wr === 1'b1 && (q_rep || clr === 1'b1)) cs_rep = 0.0;

    // follower, multiplexer and sample-and-hold
    // two selected rows would leave the highest follower in charge of the line
    any = 1'b0;
    selected = 0.0;
    if (sel === 1'b0 && ld === 1'b1) begin
      for (int k = 0; k < PIXELS; k++) begin
        if (rs[k] === 1'b1 && (!any || cs[k] > selected)) begin
          selected = cs[k];
          any = 1'b1;
        end
      end
    end else if (sel === 1'b1 && ld_rep === 1'b1 && rs_rep === 1'b1) begin
      selected = cs_rep;
      any = 1'b1;
    end
    if (smp === 1'b1 && any) vout = clamp(readout_gain * selected + readout_offset, 0.0, vdd);

    // flag slicer
    flag = (flag_en === 1'b1) && (vout > slicer_trip);
  endtask

  always @(ctl) begin
    integrate();
    respond();
  end

  // a photocurrent changed by the bench counts from the moment of the change
  for (genvar k = 0; k < PIXELS; k++) begin : g_light
    always @(i_pd[k]) begin
      integrate();
      current[k] = i_pd[k];
    end
  end
endmodule
