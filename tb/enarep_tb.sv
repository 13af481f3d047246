// Self-checking testbench of the trim logic inside the enarep model, with the tester around it.
`timescale 1ns / 1ps
`define CTRL dut.ctrl

module enarep_tb;

  // SEARCH TIMING
  // The schedule is counted in CLK rising edges from the moment TM rises, or RST_N is released with
  // TM high. The reset synchroniser takes two edges, every step takes the settle count and two
  // synchroniser edges, and CMP is taken at the settle count. TM rising while CLK is high may pass
  // a short pulse that counts as the synchroniser's first edge, so such a search may start an edge
  // early.
  localparam int  SETTLE      = 6;
  localparam int  STEP        = SETTLE + 2;
  localparam int  START_EDGE  = 2;
  localparam int  DONE_EDGE   = START_EDGE + 4 * STEP;
  localparam real MIN_DRIVE   = 120.0;   // ns from a trial code to its CMP sample

  // TESTER
  localparam real THRESHOLD    = 0.35;   // V, |VOD| limit of the tester's comparator
  localparam real NOISE_BAND   = 2e-3;   // V, comparator toggles at random inside this band
  localparam real NOMINAL_BIAS = 20e-6;
  localparam real SETTLE_TIME  = 300.0;  // ns before a table entry is read

  // PINS
  real        inp, inn, ibias;
  real        oap, oan, obp, obn, idd, ipu_p, ipu_n;
  real        vdd = 3.3;
  logic       clk, rst_n, tm, cmp, sleep;
  logic [3:0] trim_in;
  logic       done, failsafe;
  logic [3:0] trim_out;

  enarep dut (.*);

  // The inputs hold static data, so the receiver's integration step does not matter here, and a
  // coarser step than the model's own keeps the run short.
  defparam dut.analog.STEP_NS = 0.1;

  // CLOCK
  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // EDGE COUNT
  int  edge_count;
  real last_change;

  always @(posedge clk) edge_count++;
  always @(trim_out) last_change = $realtime;

  // COMPARATOR
  // CMP is updated off the clock grid, so a change never races a sampling edge. In strobed mode
  // the comparator tells the truth only from the falling edge before each expected sample edge to
  // the falling edge after it, so a search that samples at any other edge ends on a wrong code.
  typedef enum {EXACT, NOISY, STROBED} compare_mode_t;

  compare_mode_t compare_mode = EXACT;
  int            noise_seed = 7;
  real           vod_a;
  logic          above;
  logic          strobe_window;

  int start_edge = START_EDGE;

  function automatic bit is_sample_edge(int edge_number);
    for (int step = 0; step < 4; step++)
      if (edge_number == start_edge + step * STEP + SETTLE) return 1'b1;
    return 1'b0;
  endfunction

  initial begin
    #0.25;
    forever begin
      vod_a = oap - oan;
      above = (vod_a > THRESHOLD) || (-vod_a > THRESHOLD);
      strobe_window = (is_sample_edge(edge_count + 1) && !clk) || (is_sample_edge(edge_count) && clk);
      case (compare_mode)
        EXACT:   cmp = above;
        NOISY:   cmp = (abs_real(abs_real(vod_a) - THRESHOLD) < NOISE_BAND) ? $random(noise_seed) : above;
        STROBED: cmp = strobe_window ? above : !above;
      endcase
      #0.5;
    end
  end

  int cmp_toggles;

  always @(cmp) cmp_toggles++;

  // NORMAL-MODE CLOCK ACTIVITY
  int normal_mode_edges;
  int tester_mode_edges;
  int normal_mode_gate_edges;

  always @(posedge `CTRL.gated_clk)
    if (tm === 1'b1) tester_mode_edges++;
    else             normal_mode_edges++;

  always @(posedge `CTRL.tester_clk)
    if (tm !== 1'b1) normal_mode_gate_edges++;

  // FAILURE COUNT
  int    failures;
  int    case_failures;
  string case_name;

  function automatic real abs_real(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic start_case(string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic fail(string message);
    failures++;
    case_failures++;
    $display("FAIL %s: %s at %0t ns", case_name, message, $realtime);
  endtask

  task automatic end_case();
    $display("case %s: %s", case_name, case_failures == 0 ? "pass" : "FAIL");
  endtask

  task automatic expect_outputs(logic [3:0] code, logic done_level, logic pd_level, string when);
    if (trim_out !== code)
      fail($sformatf("%s: trim_out %b, expected %b", when, trim_out, code));
    if (done !== done_level)
      fail($sformatf("%s: done %b, expected %b", when, done, done_level));
    if (`CTRL.pd !== pd_level)
      fail($sformatf("%s: pd %b, expected %b", when, `CTRL.pd, pd_level));
  endtask

  // |VOD| AGAINST CODE
  real table_vod [16];

  task automatic measure_table();
    for (int code = 0; code < 16; code++) begin
      trim_in = code;
      #(SETTLE_TIME);
      table_vod[code] = abs_real(oap - oan);
    end
  endtask

  // The trial codes of the last search on the table are kept in trial_code.
  int trial_code [4];

  function automatic int search_on_table();
    int code = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      code |= 1 << bit_index;
      trial_code[3 - bit_index] = code;
      if (table_vod[code] > THRESHOLD) code &= ~(1 << bit_index);
    end
    return code;
  endfunction

  // Every result that a search can reach when each comparison inside the noise band may go either way.
  function automatic int reachable_codes(int code, int bit_index);
    int trial;
    real margin;
    if (bit_index < 0) return 1 << code;
    trial = code | (1 << bit_index);
    margin = table_vod[trial] - THRESHOLD;
    if (margin > NOISE_BAND) return reachable_codes(code, bit_index - 1);
    if (margin < -NOISE_BAND) return reachable_codes(trial, bit_index - 1);
    return reachable_codes(code, bit_index - 1) | reachable_codes(trial, bit_index - 1);
  endfunction

  // SEARCH CHECK
  // Called at the start event. Each output is checked 1 ns after every CLK edge against the trial
  // codes of the bench's own search on the table, or, with noise, against the edges where the code
  // may move and the codes that the search may reach. With early_start the search may start one
  // edge early, which shows as the second trial code an edge before its time.
  task automatic follow_search(int reachable, bit exact, bit early_start = 1'b0);
    int   expected;
    int   expected_code;
    int   done_edge;
    logic [3:0] previous;

    expected = search_on_table();
    start_edge = START_EDGE;
    done_edge = DONE_EDGE;
    edge_count = 0;
    #1;
    expect_outputs(4'b1000, 1'b0, 1'b0, "start");
    previous = trim_out;

    for (int edge_number = 1; edge_number <= DONE_EDGE + 20; edge_number++) begin
      @(posedge clk);
      if ((is_sample_edge(edge_number) || (early_start && edge_number == START_EDGE - 1 + SETTLE))
          && $realtime - last_change < MIN_DRIVE)
        fail($sformatf("edge %0d: trial code driven %0.1f ns before its sample", edge_number,
                       $realtime - last_change));
      #1;
      if (edge_count != edge_number) fail("edge count lost");
      if (early_start && edge_number == START_EDGE - 1 + STEP && trim_out !== 4'b1000) begin
        start_edge = START_EDGE - 1;
        done_edge = DONE_EDGE - 1;
      end

      if (exact) begin
        if (edge_number < start_edge + STEP) expected_code = 4'b1000;
        else if (edge_number < start_edge + 2 * STEP) expected_code = trial_code[1];
        else if (edge_number < start_edge + 3 * STEP) expected_code = trial_code[2];
        else if (edge_number < done_edge) expected_code = trial_code[3];
        else expected_code = expected;
        expect_outputs(expected_code[3:0], edge_number >= done_edge, 1'b0,
                       $sformatf("edge %0d", edge_number));
      end else begin
        if (trim_out !== previous && (edge_number - start_edge) % STEP != 0)
          fail($sformatf("edge %0d: code moved from %b to %b between steps", edge_number, previous, trim_out));
        if (done !== (edge_number >= done_edge))
          fail($sformatf("edge %0d: done %b", edge_number, done));
        if (`CTRL.pd !== 1'b0) fail($sformatf("edge %0d: pd %b in tester mode", edge_number, `CTRL.pd));
      end
      previous = trim_out;
    end

    if (!$isunknown(trim_out) && !reachable[trim_out])
      fail($sformatf("search ended on %0d, reachable mask %b", trim_out, reachable[15:0]));
    $display("  ibias %0.3f uA: table predicts %0d, search ended on %0d, done %b, started on edge %0d",
             ibias * 1e6, expected, trim_out, done, start_edge);
    start_edge = START_EDGE;
  endtask

  // Enters tester mode 3 ns after a falling edge, away from any sampling edge.
  task automatic enter_tester_mode();
    @(negedge clk);
    #3;
    tm = 1'b1;
  endtask

  task automatic leave_tester_mode();
    @(negedge clk);
    #3;
    tm = 1'b0;
    #0.01;
    expect_outputs(trim_in, 1'b0, sleep, "after TM fell");
  endtask

  task automatic search_case(string name, real bias, compare_mode_t mode, int target);
    int expected;
    start_case(name);
    ibias = bias;
    compare_mode = EXACT;
    measure_table();
    expected = search_on_table();
    if (target >= 0 && expected != target)
      fail($sformatf("bias does not make the table predict %0d (it predicts %0d)", target, expected));
    compare_mode = mode;
    cmp_toggles = 0;
    enter_tester_mode();
    if (mode == NOISY) follow_search(reachable_codes(0, 3), 1'b0);
    else               follow_search(1 << expected, 1'b1);
    if (mode == NOISY && cmp_toggles < 10)
      fail($sformatf("comparator toggled only %0d times near the threshold", cmp_toggles));
    leave_tester_mode();
    compare_mode = EXACT;
    end_case();
  endtask

  // CASES
  real nominal_table [16];
  real midpoint;
  int  found;
  real tm_rise_delay [2] = '{0.5, 9.5};   // ns after a CLK rising edge

  initial begin
    failures = 0;
    normal_mode_edges = 0;
    tester_mode_edges = 0;

    // Every input stays unknown until the first nanosecond, like a tester that has not started.
    #1;
    rst_n   = 1'b0;
    tm      = 1'b0;
    sleep   = 1'b0;
    trim_in = 4'd0;
    inp     = 1.3;
    inn     = 1.1;
    ibias   = NOMINAL_BIAS;
    #50;
    rst_n = 1'b1;
    #50;

    // Pass-through of TRIM_IN in normal mode
    start_case("trim_in_passthrough");
    for (int code = 0; code < 16; code++) begin
      trim_in = code;
      #0.01;
      expect_outputs(code, 1'b0, 1'b0, $sformatf("trim_in %0d", code));
      #37;
    end
    end_case();

    // SLEEP in normal mode
    start_case("sleep_normal_mode");
    trim_in = 4'd9;
    repeat (3) begin
      sleep = 1'b1;
      #0.01;
      expect_outputs(4'd9, 1'b0, 1'b1, "sleep asserted");
      #113;
      sleep = 1'b0;
      #0.01;
      expect_outputs(4'd9, 1'b0, 1'b0, "sleep released");
      #71;
    end
    end_case();

    // Table at nominal bias, from which every bias below is set
    measure_table();
    foreach (table_vod[code]) nominal_table[code] = table_vod[code];
    $display("  |VOD| at 20 uA: code 0 %0.1f mV, code 8 %0.1f mV, code 15 %0.1f mV",
             nominal_table[0] * 1e3, nominal_table[8] * 1e3, nominal_table[15] * 1e3);

    // Searches that end on each code, the threshold placed midway between the code and the next
    for (int code = 0; code < 16; code++) begin
      if (code < 15) midpoint = (nominal_table[code] + nominal_table[code + 1]) / 2.0;
      else           midpoint = 1.5 * nominal_table[15] - 0.5 * nominal_table[14];
      search_case($sformatf("search_code_%0d", code), NOMINAL_BIAS * THRESHOLD / midpoint, EXACT, code);
    end

    // Strobed comparator, which holds the sample edge to the schedule
    search_case("strobed_code_5", NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[5] + nominal_table[6]), STROBED, 5);
    search_case("strobed_code_10", NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[10] + nominal_table[11]), STROBED, 10);

    // Comparator toggling at random near the threshold
    search_case("noisy_threshold_at_code_7", NOMINAL_BIAS * THRESHOLD / nominal_table[7], NOISY, -1);
    search_case("noisy_threshold_at_code_12", NOMINAL_BIAS * THRESHOLD / nominal_table[12], NOISY, -1);

    // Reset in the middle of a search
    start_case("reset_mid_search");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[11] + nominal_table[12]);
    measure_table();
    enter_tester_mode();
    repeat (25) @(posedge clk);
    #5;
    rst_n = 1'b0;
    #0.01;
    expect_outputs(4'b1000, 1'b0, 1'b0, "reset asserted");
    repeat (3) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b1000, 1'b0, 1'b0, "in reset");
    end
    @(negedge clk);
    #3;
    rst_n = 1'b1;
    follow_search(1 << search_on_table(), 1'b1);
    leave_tester_mode();
    end_case();

    // TM dropped in the middle of a search
    start_case("tm_dropped_mid_search");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[3] + nominal_table[4]);
    measure_table();
    trim_in = 4'd13;
    enter_tester_mode();
    repeat (17) @(posedge clk);
    #5;
    tm = 1'b0;
    #0.01;
    expect_outputs(4'd13, 1'b0, 1'b0, "TM fell");
    for (int cycle = 0; cycle < 60; cycle++) begin
      @(posedge clk);
      #1;
      if (cycle == 20) trim_in = 4'd2;
      #0.01;
      expect_outputs(trim_in, 1'b0, 1'b0, $sformatf("normal mode cycle %0d", cycle));
    end
    enter_tester_mode();
    follow_search(1 << search_on_table(), 1'b1);
    leave_tester_mode();
    end_case();

    // SLEEP in tester mode, then back in normal mode
    start_case("sleep_tester_mode");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[8] + nominal_table[9]);
    measure_table();
    trim_in = 4'd4;
    sleep = 1'b1;
    #0.01;
    expect_outputs(4'd4, 1'b0, 1'b1, "sleep in normal mode");
    enter_tester_mode();
    follow_search(1 << search_on_table(), 1'b1);
    leave_tester_mode();
    sleep = 1'b0;
    #0.01;
    expect_outputs(4'd4, 1'b0, 1'b0, "sleep released");
    end_case();

    // Code held after the search while the comparator changes its mind
    start_case("code_held_after_done");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[6] + nominal_table[7]);
    measure_table();
    found = search_on_table();
    enter_tester_mode();
    follow_search(1 << found, 1'b1);
    ibias = 0.7 * ibias;
    for (int cycle = 0; cycle < 50; cycle++) begin
      @(posedge clk);
      #1;
      expect_outputs(found, 1'b1, 1'b0, $sformatf("held cycle %0d", cycle));
    end
    leave_tester_mode();
    end_case();

    // Search started by releasing reset with TM high
    start_case("reset_release_in_tester_mode");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[1] + nominal_table[2]);
    measure_table();
    rst_n = 1'b0;
    enter_tester_mode();
    for (int cycle = 0; cycle < 5; cycle++) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b1000, 1'b0, 1'b0, $sformatf("reset cycle %0d", cycle));
    end
    @(negedge clk);
    #3;
    rst_n = 1'b1;
    follow_search(1 << search_on_table(), 1'b1);
    leave_tester_mode();
    end_case();

    // Search started by TM rising early and late in the high phase of CLK
    start_case("tm_rising_while_clk_high");
    ibias = NOMINAL_BIAS * THRESHOLD * 2.0 / (nominal_table[13] + nominal_table[14]);
    measure_table();
    trim_in = 4'd3;
    foreach (tm_rise_delay[index]) begin
      @(posedge clk);
      #(tm_rise_delay[index]);
      tm = 1'b1;
      follow_search(1 << search_on_table(), 1'b1, 1'b1);
      leave_tester_mode();
    end
    end_case();

    // No clock edge into the flops, and none into the clock gate, in normal mode
    start_case("clock_gated_in_normal_mode");
    if (normal_mode_edges != 0) fail($sformatf("%0d gated clock edges in normal mode", normal_mode_edges));
    if (normal_mode_gate_edges != 0)
      fail($sformatf("%0d clock edges into the clock gate in normal mode", normal_mode_gate_edges));
    if (tester_mode_edges < 20 * DONE_EDGE) fail($sformatf("only %0d gated clock edges in tester mode", tester_mode_edges));
    end_case();

    $display("failures = %0d", failures);
    $display("end of enarep_tb");
    $finish;
  end

endmodule
