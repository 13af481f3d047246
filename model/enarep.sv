// Real-number model of the enarep repeater, with parameters fitted from block simulations.
`timescale 1ns / 1ps

module enarep_analog #(
  parameter real STEP_NS = 0.005
) (
  input  real        inp,
  input  real        inn,
  output real        oap,
  output real        oan,
  output real        obp,
  output real        obn,
  input  logic       pd,          // 1 = sleep
  input  logic [3:0] trim,
  input  real        ibias,       // A into the IBIAS pin
  input  real        vdd,         // V, for the fail-safe's pull-ups and threshold
  output logic       failsafe,    // 1 = lines open
  output real        idd,         // A from both supplies
  output real        ipu_p,       // A sourced into INP by its pull-up
  output real        ipu_n        // A sourced into INN by its pull-up
);

  localparam int  MAX_POINTS = 9;
  localparam real IBIAS_NOMINAL = 20e-6;
  localparam real SPREAD_NS = 10.0;       // the supply charge of an edge is spread over this time
  localparam real SETTLED_SHARE = 20.0;   // VOCM is valid within 1/20 of its swing, 60 mV of 1.2 V

  // FITTED PARAMETERS
  int  vcm_points;
  real rx_vcm_v          [1:MAX_POINTS];
  real rx_trip_up_mv     [1:MAX_POINTS];
  real rx_trip_down_mv   [1:MAX_POINTS];
  real rx_delay_rise_ns  [1:MAX_POINTS];
  real rx_delay_fall_ns  [1:MAX_POINTS];
  real rx_area_rise_mvns [1:MAX_POINTS];
  real rx_area_fall_mvns [1:MAX_POINTS];
  real drv_delay_rise_ns, drv_delay_fall_ns, drv_tau_ns;
  real vod_unit_mv, vod_units, vod_bias_exponent;
  real vocm_v;
  real wake_ns;
  real idd_fixed_ma, idd_drv_ma, idd_drv_code_ua, edge_charge_pc, ipd_ua;
  real fs_pullup_kohm, fs_drop_v, fs_hyst_mv;
  real fs_detect_ns, fs_release_ns, fs_force_ns, fs_unforce_ns, fs_idd_ua;

  int loaded;

  task automatic set_parameter(input string name, input real value);
    string base, digits;
    int    last, index;

    last = name.len() - 1;
    while (last > 0 && name[last] >= "0" && name[last] <= "9") last = last - 1;
    index = 0;
    base = name;
    if (last < name.len() - 1 && name[last] == "_") begin
      digits = name.substr(last + 1, name.len() - 1);
      index = digits.atoi();
      base = name.substr(0, last - 1);
    end

    if (index != 0) begin
      if (index < 1 || index > MAX_POINTS) $fatal(1, "enarep_analog: %s is past point %0d", name, MAX_POINTS);
      if (base == "rx_vcm_v")               rx_vcm_v[index] = value;
      else if (base == "rx_trip_up_mv")     rx_trip_up_mv[index] = value;
      else if (base == "rx_trip_down_mv")   rx_trip_down_mv[index] = value;
      else if (base == "rx_delay_rise_ns")  rx_delay_rise_ns[index] = value;
      else if (base == "rx_delay_fall_ns")  rx_delay_fall_ns[index] = value;
      else if (base == "rx_area_rise_mvns") rx_area_rise_mvns[index] = value;
      else if (base == "rx_area_fall_mvns") rx_area_fall_mvns[index] = value;
      else $fatal(1, "enarep_analog: unknown parameter %s", name);
    end
    else if (name == "vcm_points")        vcm_points = int'(value);
    else if (name == "drv_delay_rise_ns") drv_delay_rise_ns = value;
    else if (name == "drv_delay_fall_ns") drv_delay_fall_ns = value;
    else if (name == "drv_tau_ns")        drv_tau_ns = value;
    else if (name == "vod_unit_mv")       vod_unit_mv = value;
    else if (name == "vod_units")         vod_units = value;
    else if (name == "vod_bias_exponent") vod_bias_exponent = value;
    else if (name == "vocm_v")            vocm_v = value;
    else if (name == "wake_ns")           wake_ns = value;
    else if (name == "idd_fixed_ma")      idd_fixed_ma = value;
    else if (name == "idd_drv_ma")        idd_drv_ma = value;
    else if (name == "idd_drv_code_ua")   idd_drv_code_ua = value;
    else if (name == "edge_charge_pc")    edge_charge_pc = value;
    else if (name == "ipd_ua")            ipd_ua = value;
    else if (name == "fs_pullup_kohm")    fs_pullup_kohm = value;
    else if (name == "fs_drop_v")         fs_drop_v = value;
    else if (name == "fs_hyst_mv")        fs_hyst_mv = value;
    else if (name == "fs_detect_ns")      fs_detect_ns = value;
    else if (name == "fs_release_ns")     fs_release_ns = value;
    else if (name == "fs_force_ns")       fs_force_ns = value;
    else if (name == "fs_unforce_ns")     fs_unforce_ns = value;
    else if (name == "fs_idd_ua")         fs_idd_ua = value;
    else $fatal(1, "enarep_analog: unknown parameter %s", name);
    loaded = loaded + 1;
  endtask

  // PARAMETER FILE
  // Lines are "name = value"; lines starting with # are comments. Every parameter must be given.
  task automatic load_parameters();
    string path, name, rest;
    real   value;
    int    file, count;

    if (!$value$plusargs("enarep_params=%s", path))
      $fatal(1, "enarep_analog: give the fitted parameters with +enarep_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "enarep_analog: cannot open %s", path);
    loaded = 0;
    vcm_points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name[0] == "#") begin
        count = $fgets(rest, file);
        continue;
      end
      count = $fscanf(file, " = %f", value);
      if (count != 1) $fatal(1, "enarep_analog: %s has no value in %s", name, path);
      set_parameter(name, value);
    end
    $fclose(file);

    if (vcm_points < 1 || vcm_points > MAX_POINTS)
      $fatal(1, "enarep_analog: vcm_points is %0d in %s", vcm_points, path);
    if (loaded != 22 + 7 * vcm_points)
      $fatal(1, "enarep_analog: %s holds %0d parameters, %0d expected", path, loaded, 22 + 7 * vcm_points);
    for (int k = 2; k <= vcm_points; k++)
      if (rx_vcm_v[k] <= rx_vcm_v[k - 1]) $fatal(1, "enarep_analog: rx_vcm_v must rise in %s", path);
    if (drv_tau_ns <= 0.0) $fatal(1, "enarep_analog: drv_tau_ns must be positive in %s", path);
    if (fs_pullup_kohm <= 0.0) $fatal(1, "enarep_analog: fs_pullup_kohm must be positive in %s", path);
    if (fs_detect_ns < 0.0 || fs_release_ns < 0.0 || fs_detect_ns + fs_force_ns < 0.0
        || fs_release_ns + fs_unforce_ns < 0.0)
      $fatal(1, "enarep_analog: a fail-safe delay in %s ends before its cause", path);
  endtask

  // RECEIVER AT THE PRESENT COMMON MODE
  // Linear between fitted points and held beyond the outer ones. The common mode of a PRBS input
  // wanders by rounding only, so a new interpolation waits for a change of 0.1 mV.
  real trip_up, trip_down, delay_rise, delay_fall, area_rise, area_fall;
  real interpolated_vcm;

  task automatic interpolate(input real vcm);
    int  k, m;
    real share;

    k = 1;
    while (k < vcm_points - 1 && rx_vcm_v[k + 1] < vcm) k = k + 1;
    m = (vcm_points > 1) ? k + 1 : k;
    if (vcm <= rx_vcm_v[1] || m == k) begin
      share = 0.0;
    end else if (vcm >= rx_vcm_v[vcm_points]) begin
      share = 1.0;
    end else begin
      share = (vcm - rx_vcm_v[k]) / (rx_vcm_v[m] - rx_vcm_v[k]);
    end
    trip_up    = 1e-3 * (rx_trip_up_mv[k] + share * (rx_trip_up_mv[m] - rx_trip_up_mv[k]));
    trip_down  = 1e-3 * (rx_trip_down_mv[k] + share * (rx_trip_down_mv[m] - rx_trip_down_mv[k]));
    delay_rise = rx_delay_rise_ns[k] + share * (rx_delay_rise_ns[m] - rx_delay_rise_ns[k]);
    delay_fall = rx_delay_fall_ns[k] + share * (rx_delay_fall_ns[m] - rx_delay_fall_ns[k]);
    area_rise  = 1e-3 * (rx_area_rise_mvns[k] + share * (rx_area_rise_mvns[m] - rx_area_rise_mvns[k]));
    area_fall  = 1e-3 * (rx_area_fall_mvns[k] + share * (rx_area_fall_mvns[m] - rx_area_fall_mvns[k]));
    interpolated_vcm = vcm;
  endtask

  // STATE
  logic rx_high;              // receiver output
  logic data;                 // driver input, after the receiver's fixed delay
  real  area;                 // V ns of overdrive since the last flip
  real  overdrive_last;
  real  vod_out, cm_out;      // output stage, V
  real  vod_target, cm_target;
  real  vod_now;              // |VOD| at the present code and bias
  real  static_ma;            // awake supply current without data edges
  real  last_update;
  real  step_decay, spread_decay;
  real  edge_current_ma;
  logic asleep;
  real  enable_at;
  logic tripped;              // fail-safe detector
  logic forced;               // drivers held in data state 1
  real  failsafe_due, forced_due;
  logic started;

  // CODE AND BIAS
  task set_level();
    real scale;

    scale = (ibias > 0.0) ? ibias / IBIAS_NOMINAL : 0.0;
    if ($isunknown(trim) || scale == 0.0) vod_now = 0.0;
    else vod_now = 1e-3 * vod_unit_mv * (vod_units + trim) * scale ** vod_bias_exponent;
    static_ma = scale * (idd_fixed_ma + 2.0 * (idd_drv_ma + 1e-3 * idd_drv_code_ua * trim));
  endtask

  always @(trim or ibias) if (started) set_level();

  // OUTPUT STAGE
  // Both pins move to their targets with the driver's time constant, updated exactly at every
  // model step and at every data edge.
  task advance(input real now);
    real decay;

    if (now - last_update > STEP_NS - 1e-6 && now - last_update < STEP_NS + 1e-6) decay = step_decay;
    else decay = $exp(-(now - last_update) / drv_tau_ns);
    vod_out = vod_target + (vod_out - vod_target) * decay;
    cm_out = cm_target + (cm_out - cm_target) * decay;
    last_update = now;
  endtask

  task set_targets(input real now);
    if (!asleep && now >= enable_at) begin
      vod_target = (data || forced) ? vod_now : -vod_now;
      cm_target = vocm_v;
    end else begin
      vod_target = 0.0;
      cm_target = 0.0;
    end
  endtask

  task drive_pins();
    oap = cm_out + 0.5 * vod_out;
    oan = cm_out - 0.5 * vod_out;
    obp = oap;
    obn = oan;
  endtask

  always @(data) if (started) begin
    advance($realtime);
    set_targets($realtime);
    drive_pins();
  end

  // SLEEP AND WAKE
  // After PD falls the outputs stay at rest, then settle with the driver's time constant so that
  // VOCM enters its 60 mV window exactly wake_ns after PD.
  always @(pd) begin
    if (pd === 1'b1) asleep = 1'b1;
    else if (pd === 1'b0 && asleep) begin
      asleep = 1'b0;
      enable_at = $realtime + wake_ns - drv_tau_ns * $ln(SETTLED_SHARE);
    end
  end

  // FAIL-SAFE
  // The detector compares the pins' common mode with V_T = VDD less a drop that scales with IBIAS,
  // and V_T less the hysteresis once tripped. FAILSAFE and the force on the drivers follow each
  // crossing after their fitted delays. A crossing back before a change is due cancels it, as the
  // comparator would.
  task fail_safe(input real now);
    real rise_v, fall_v;

    if (asleep) begin
      ipu_p = 0.0;
      ipu_n = 0.0;
      tripped = 1'b0;
      failsafe = 1'b0;
      forced = 1'b0;
      failsafe_due = -1.0;
      forced_due = -1.0;
      return;
    end
    ipu_p = (vdd - inp) / (1e3 * fs_pullup_kohm);
    ipu_n = (vdd - inn) / (1e3 * fs_pullup_kohm);
    rise_v = vdd - fs_drop_v * ((ibias > 0.0) ? ibias / IBIAS_NOMINAL : 0.0);
    fall_v = rise_v - 1e-3 * fs_hyst_mv;
    if (!tripped && 0.5 * (inp + inn) > rise_v) begin
      tripped = 1'b1;
      failsafe_due = now + fs_detect_ns;
      forced_due = failsafe_due + fs_force_ns;
    end else if (tripped && 0.5 * (inp + inn) < fall_v) begin
      tripped = 1'b0;
      failsafe_due = now + fs_release_ns;
      forced_due = failsafe_due + fs_unforce_ns;
    end
    if (failsafe_due >= 0.0 && now > failsafe_due - 1e-6) begin
      failsafe = tripped;
      failsafe_due = -1.0;
    end
    if (forced_due >= 0.0 && now > forced_due - 1e-6) begin
      forced = tripped;
      forced_due = -1.0;
    end
  endtask

  // RECEIVER
  // The overdrive past the trip point of the present state is integrated and clamped at zero, and
  // the receiver flips when the area reaches its fitted value. The step's share past that point
  // comes off the delay, so edges are not tied to the step grid.
  real vid, vcm, overdrive, threshold, excess, delay;

  task receive();
    vid = inp - inn;
    vcm = 0.5 * (inp + inn);
    if (vcm > interpolated_vcm + 1e-4 || vcm < interpolated_vcm - 1e-4) interpolate(vcm);
    overdrive = rx_high ? trip_down - vid : vid - trip_up;
    threshold = rx_high ? area_fall : area_rise;
    area = area + 0.5 * (overdrive + overdrive_last) * STEP_NS;
    overdrive_last = overdrive;
    if (area < 0.0) area = 0.0;
    if (overdrive > 0.0 && area >= threshold) begin
      excess = (area - threshold) / overdrive;
      if (excess > STEP_NS) excess = STEP_NS;
      rx_high = !rx_high;
      area = 0.0;
      overdrive_last = 0.0;
      delay = rx_high ? delay_rise + drv_delay_rise_ns : delay_fall + drv_delay_fall_ns;
      if (delay < excess) delay = excess;
      data <= #(delay - excess) rx_high;
      edge_current_ma = edge_current_ma + edge_charge_pc / SPREAD_NS;
    end
  endtask

  // TIME STEP
  initial begin
    started = 1'b0;
    load_parameters();
    step_decay = $exp(-STEP_NS / drv_tau_ns);
    spread_decay = $exp(-STEP_NS / SPREAD_NS);
    interpolated_vcm = -1.0e9;
    area = 0.0;
    overdrive_last = 0.0;
    edge_current_ma = 0.0;
    enable_at = 0.0;
    tripped = 1'b0;
    failsafe = 1'b0;
    forced = 1'b0;
    failsafe_due = -1.0;
    forced_due = -1.0;
    ipu_p = 0.0;
    ipu_n = 0.0;
    #(STEP_NS);

    // The macro starts settled in the state that its inputs ask for.
    interpolate(0.5 * (inp + inn));
    rx_high = (inp - inn) > 0.5 * (trip_up + trip_down);
    data = rx_high;
    asleep = (pd === 1'b1);
    set_level();
    set_targets($realtime);
    vod_out = vod_target;
    cm_out = cm_target;
    last_update = $realtime;
    started = 1'b1;

    forever begin
      receive();
      fail_safe($realtime);
      advance($realtime);
      set_targets($realtime);
      drive_pins();
      edge_current_ma = edge_current_ma * spread_decay;
      idd = asleep ? 1e-6 * ipd_ua : 1e-3 * (static_ma + edge_current_ma) + 1e-6 * fs_idd_ua + ipu_p + ipu_n;
      #(STEP_NS);
    end
  end

endmodule


module enarep #(
  parameter int SETTLE_CYCLES = 6
) (
  input  real        inp,
  input  real        inn,
  output real        oap,
  output real        oan,
  output real        obp,
  output real        obn,
  input  real        ibias,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tm,
  input  logic       cmp,
  input  logic       sleep,
  input  logic [3:0] trim_in,
  output logic       done,
  output logic [3:0] trim_out,
  output logic       failsafe,
  input  real        vdd,
  output real        idd,
  output real        ipu_p,
  output real        ipu_n
);

  logic pd;

  enarep_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) ctrl (
    .clk(clk), .rst_n(rst_n), .tm(tm), .cmp(cmp), .sleep(sleep), .trim_in(trim_in),
    .pd(pd), .done(done), .trim_out(trim_out)
  );

  enarep_analog analog (
    .inp(inp), .inn(inn), .oap(oap), .oan(oan), .obp(obp), .obn(obn),
    .pd(pd), .trim(trim_out), .ibias(ibias), .vdd(vdd), .failsafe(failsafe), .idd(idd),
    .ipu_p(ipu_p), .ipu_n(ipu_n)
  );

endmodule
