// Testbench that plays a pin-voltage table into enarep_analog and writes its outputs.
`timescale 1ns / 1ps

module analog_tb #(
  parameter real STEP_NS = 0.005
);

  real  inp, inn, oap, oan, obp, obn, ibias, idd;
  logic pd;
  logic [3:0] trim;

  enarep_analog #(.STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .oap(oap), .oan(oan), .obp(obp), .obn(obn),
    .pd(pd), .trim(trim), .ibias(ibias), .idd(idd)
  );

  // SETTINGS
  // +stimulus: lines of "time_ns inp inn", linear between lines and held after the last
  // +table: output file; +print_ns: its time step; +stop_ns: end of the run
  // +band_v: after the first row, write only rows where VID or either VOD lies within this of zero
  // +code, +ibias, +sleep_until_ns: trim code, bias current and the time PD falls (none if absent)
  string stimulus_path, table_path;
  real   print_ns, stop_ns, sleep_until_ns, bias, band_v;
  int    code, stimulus, output_file;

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
    if (code < 0 || code > 15) $fatal(1, "analog_tb: code %0d is not a trim code", code);

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "analog_tb: cannot open %s", stimulus_path);
    output_file = $fopen(table_path, "w");
    if (output_file == 0) $fatal(1, "analog_tb: cannot write %s", table_path);

    trim = code[3:0];
    ibias = bias;
    pd = (sleep_until_ns > 0.0);
    more = 1'b1;
    time_b = 0.0;
    next_point();
    if (!more) $fatal(1, "analog_tb: %s holds no point", stimulus_path);
    next_point();
    inp = p_a;
    inn = n_a;
  end

  // INPUTS
  // The pins move half a model step away from the model's own steps, so that the two never race.
  // Flat stretches of the table are crossed in one wait.
  real wait_ns;

  initial begin
    #(STEP_NS / 2);
    forever begin
      while (more && $realtime >= time_b) next_point();
      if (more && time_b > time_a) begin
        inp = p_a + (p_b - p_a) * ($realtime - time_a) / (time_b - time_a);
        inn = n_a + (n_b - n_a) * ($realtime - time_a) / (time_b - time_a);
      end else begin
        inp = p_b;
        inn = n_b;
      end
      if (sleep_until_ns > 0.0 && $realtime >= sleep_until_ns) pd = 1'b0;
      wait_ns = STEP_NS;
      if (more && p_a == p_b && n_a == n_b && time_b - $realtime > STEP_NS)
        wait_ns = STEP_NS * $floor((time_b - $realtime) / STEP_NS);
      if (sleep_until_ns > $realtime && sleep_until_ns < $realtime + wait_ns) wait_ns = STEP_NS;
      #(wait_ns);
    end
  end

  // OUTPUT TABLE
  // Time is written in seconds, as ngspice writes it, so that one reader serves both.
  initial begin
    $fdisplay(output_file, "time vin voa vob idd vcma");
    #(STEP_NS / 4);
    forever begin
      if (band_v < 0.0 || $realtime < print_ns || (inp - inn) * (inp - inn) < band_v * band_v
          || (oap - oan) * (oap - oan) < band_v * band_v || (obp - obn) * (obp - obn) < band_v * band_v)
        $fdisplay(output_file, "%.6e %.6e %.6e %.6e %.6e %.6e", 1e-9 * ($realtime - STEP_NS / 4), inp - inn,
                  oap - oan, obp - obn, idd, 0.5 * (oap + oan));
      if ($realtime + print_ns > stop_ns) begin
        $fclose(output_file);
        $finish;
      end
      #(print_ns);
    end
  end

endmodule
