// Testbench that plays a pin-voltage table, or a far-end source through the lines, into enarep_analog.
`timescale 1ns / 1ps

module analog_tb #(
  parameter real STEP_NS = 0.005
);

  real  inp, inn, oap, oan, obp, obn, ibias, vdd, idd, ipu_p, ipu_n;
  logic pd, failsafe;
  logic [3:0] trim;

  enarep_analog #(.STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .oap(oap), .oan(oan), .obp(obp), .obn(obn),
    .pd(pd), .trim(trim), .ibias(ibias), .vdd(vdd), .failsafe(failsafe), .idd(idd),
    .ipu_p(ipu_p), .ipu_n(ipu_n)
  );

  // SETTINGS
  // +stimulus: lines of "time_ns inp inn", linear between lines and held after the last
  // +table: output file; +print_ns: its time step; +stop_ns: end of the run
  // +band_v: after the first row, write only rows where VID or either VOD lies within this of zero
  // +code, +ibias, +sleep_until_ns: trim code, bias current and the time PD falls (none if absent)
  // +vdd: supply of the fail-safe
  // +open_ns, +close_ns: the table is the far-end source, which reaches the pins through 50 ohm per
  // side and a switch that is open between these times; +cpin_pf per pin, +rterm_ohm across them
  string stimulus_path, table_path;
  real   print_ns, stop_ns, sleep_until_ns, bias, band_v, supply;
  real   open_ns, close_ns, cpin_pf, rterm_ohm;
  int    code, stimulus, output_file;
  logic  lines, connected;
  real   source_p, source_n;     // far-end source, or the pins themselves without lines

  localparam real R_SOURCE = 50.0;

  real  time_a, time_b, p_a, p_b, n_a, n_b;
  logic more;

  task automatic next_point();
    int count;

    time_a = time_b;
    p_a = p_b;
    n_a = n_b;
    count = $fscanf(stimulus, "%f %f %f\n", time_b, p_b, n_b);
    if (count == 3) begin
      if (time_b < time_a) $fatal(1, "analog_tb: time runs backwards at %g ns in %s", time_b, stimulus_path);
    end else begin
      if (!$feof(stimulus)) $fatal(1, "analog_tb: unreadable line in %s", stimulus_path);
      more = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "analog_tb: no +stimulus");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "analog_tb: no +table");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "analog_tb: no +stop_ns");
    if (!$value$plusargs("print_ns=%f", print_ns)) print_ns = 0.01;
    if (!$value$plusargs("code=%d", code)) code = 8;
    if (!$value$plusargs("ibias=%f", bias)) bias = 20e-6;
    if (!$value$plusargs("sleep_until_ns=%f", sleep_until_ns)) sleep_until_ns = -1.0;
    if (!$value$plusargs("band_v=%f", band_v)) band_v = -1.0;
    if (!$value$plusargs("vdd=%f", supply)) supply = 3.3;
    lines = $value$plusargs("open_ns=%f", open_ns);
    if (lines && !$value$plusargs("close_ns=%f", close_ns)) close_ns = stop_ns + 1.0;
    if (!$value$plusargs("cpin_pf=%f", cpin_pf)) cpin_pf = 2.0;
    if (!$value$plusargs("rterm_ohm=%f", rterm_ohm)) rterm_ohm = 100.0;
    if (lines && (cpin_pf <= 0.0 || rterm_ohm <= 0.0 || close_ns < open_ns))
      $fatal(1, "analog_tb: the line needs a positive cpin_pf and rterm_ohm, and close_ns after open_ns");
    if (code < 0 || code > 15) $fatal(1, "analog_tb: code %0d is not a trim code", code);

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "analog_tb: cannot open %s", stimulus_path);
    output_file = $fopen(table_path, "w");
    if (output_file == 0) $fatal(1, "analog_tb: cannot write %s", table_path);

    trim = code[3:0];
    ibias = bias;
    vdd = supply;
    pd = (sleep_until_ns > 0.0);
    more = 1'b1;
    time_b = 0.0;
    next_point();
    if (!more) $fatal(1, "analog_tb: %s holds no point", stimulus_path);
    next_point();
    source_p = p_a;
    source_n = n_a;
    connected = 1'b1;
    if (lines) begin
      inp = 0.5 * (p_a + n_a) + 0.5 * (p_a - n_a) * rterm_ohm / (rterm_ohm + 2.0 * R_SOURCE);
      inn = 0.5 * (p_a + n_a) - 0.5 * (p_a - n_a) * rterm_ohm / (rterm_ohm + 2.0 * R_SOURCE);
    end else begin
      inp = p_a;
      inn = n_a;
    end
  end

  // LINES
  // Common and differential modes of the two pins are solved apart, exactly for the source and the
  // resistors, with the pull-up currents held over the step. The pull-ups' own time constant is
  // hundreds of nanoseconds, so holding them costs nothing.
  task automatic line_step(input real step_ns);
    real capacitance, conductance, common, difference, settled, decay;

    capacitance = 1e-12 * cpin_pf;
    conductance = connected ? 1.0 / R_SOURCE : 0.0;
    common = 0.5 * (inp + inn);
    difference = inp - inn;
    if (connected) begin
      settled = 0.5 * (source_p + source_n) + 0.5 * (ipu_p + ipu_n) / conductance;
      common = settled + (common - settled) * $exp(-1e-9 * step_ns * conductance / capacitance);
    end else begin
      common = common + 0.5 * (ipu_p + ipu_n) * 1e-9 * step_ns / capacitance;
    end
    settled = (conductance * (source_p - source_n) + ipu_p - ipu_n) / (conductance + 2.0 / rterm_ohm);
    decay = $exp(-1e-9 * step_ns * (conductance + 2.0 / rterm_ohm) / capacitance);
    difference = settled + (difference - settled) * decay;
    inp = common + 0.5 * difference;
    inn = common - 0.5 * difference;
  endtask

  // INPUTS
  // The pins move half a model step away from the model's own steps, so that the two never race.
  // Flat stretches of a pin table are crossed in one wait.
  real wait_ns;

  initial begin
    #(STEP_NS / 2);
    forever begin
      while (more && $realtime >= time_b) next_point();
      if (more && time_b > time_a) begin
        source_p = p_a + (p_b - p_a) * ($realtime - time_a) / (time_b - time_a);
        source_n = n_a + (n_b - n_a) * ($realtime - time_a) / (time_b - time_a);
      end else begin
        source_p = p_b;
        source_n = n_b;
      end
      if (lines) begin
        connected = $realtime < open_ns || $realtime >= close_ns;
        line_step(STEP_NS);
      end else begin
        inp = source_p;
        inn = source_n;
      end
      if (sleep_until_ns > 0.0 && $realtime >= sleep_until_ns) pd = 1'b0;
      wait_ns = STEP_NS;
      if (!lines && more && p_a == p_b && n_a == n_b && time_b - $realtime > STEP_NS)
        wait_ns = STEP_NS * $floor((time_b - $realtime) / STEP_NS);
      if (sleep_until_ns > $realtime && sleep_until_ns < $realtime + wait_ns) wait_ns = STEP_NS;
      #(wait_ns);
    end
  end

  // OUTPUT TABLE
  // Time is written in seconds, as ngspice writes it, so that one reader serves both.
  initial begin
    $fdisplay(output_file, "time vin voa vob idd vcma vcmi line vsrc fs");
    #(STEP_NS / 4);
    forever begin
      if (band_v < 0.0 || $realtime < print_ns || (inp - inn) * (inp - inn) < band_v * band_v
          || (oap - oan) * (oap - oan) < band_v * band_v || (obp - obn) * (obp - obn) < band_v * band_v)
        $fdisplay(output_file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d %.6e %0d", 1e-9 * ($realtime - STEP_NS / 4),
                  inp - inn, oap - oan, obp - obn, idd, 0.5 * (oap + oan), 0.5 * (inp + inn), connected,
                  source_p - source_n, failsafe);
      if ($realtime + print_ns > stop_ns) begin
        $fclose(output_file);
        $finish;
      end
      #(print_ns);
    end
  end

endmodule
