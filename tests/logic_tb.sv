`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 5.0;
  localparam real DONE_LIMIT_NS = 3000.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] code;
  logic       cal_done, cal_fault;
  bit         clock_running = 1'b0;

  laishape_model dut (.clk, .rst_n, .code, .cal_done, .cal_fault);

  always begin
    #(PERIOD / 2);
    if (clock_running) clk = !clk;
  end

  int failures = 0;
  int unknown_outputs = 0;
  int trials = 0;
  realtime released;
  string corner;

  always @(posedge dut.control.cal_en) trials++;

  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", corner, name);
    end
  endtask

  // x or z bits on the logic outputs and the channel ports
  function automatic int unknown_bits();
    logic [13:0] outputs;
    outputs = {dut.control.code, dut.control.cal_en, dut.control.sample, dut.control.cal_done,
               dut.control.cal_fault, code, cal_done, cal_fault};
    unknown_bits = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic hold_reset(input real duration_ns);
    rst_n = 1'b0;
    #(duration_ns);
    check("reset state", code === 4'b1111 && cal_done === 1'b0 && cal_fault === 1'b0
                         && dut.control.cal_en === 1'b0 && dut.control.sample === 1'b0);
  endtask

  task automatic release_reset();
    @(negedge clk);
    trials = 0;
    rst_n = 1'b1;
    released = $realtime;
  endtask

  // time from reset release to cal_done, or a negative value on a time-out
  task automatic wait_done(output real done_ns);
    fork
      wait (cal_done === 1'b1);
      #(2 * DONE_LIMIT_NS);
    join_any
    disable fork;
    done_ns = (cal_done === 1'b1) ? $realtime - released : -1.0;
  endtask

  // cycles over threshold after the calibration charge, with the code forced
  logic [3:0] forced_code;
  logic       forced_level;
  int  sweep_count[16];
  int  best_error;
  string sweep_text;

  task automatic sweep_codes();
    int over;
    for (int trial_code = 0; trial_code < 16; trial_code++) begin
      hold_reset(100.0);
      forced_code = trial_code[3:0];
      force dut.control.code = forced_code;
      release_reset();
      @(posedge dut.control.cal_en);
      over = 0;
      repeat (60) begin
        @(posedge clk);
        if (dut.comp === 1'b1) over++;
      end
      sweep_count[trial_code] = over;
      release dut.control.code;
    end

    best_error = 1000;
    for (int trial_code = 0; trial_code < 16; trial_code++)
      if (abs_difference(sweep_count[trial_code], dut.control.TARGET) < best_error)
        best_error = abs_difference(sweep_count[trial_code], dut.control.TARGET);
    sweep_text = "";
    foreach (sweep_count[trial_code]) sweep_text = {sweep_text, $sformatf(" %0d", sweep_count[trial_code])};
    $display("%s: cycles over threshold by code%s", corner, sweep_text);
    check("swept counts rise with the code", sweep_count[0] > 0 && sweep_count[15] > sweep_count[0]);
  endtask

  function automatic int abs_difference(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // every code as near the target as the best one, and the codes beside them
  function automatic bit near_best(input logic [3:0] got);
    for (int trial_code = 0; trial_code < 16; trial_code++)
      if (abs_difference(sweep_count[trial_code], dut.control.TARGET) == best_error
          && abs_difference(trial_code, got) <= 1)
        return 1'b1;
    return 1'b0;
  endfunction

  // first trial of a clean search that keeps its bit, by the swept counts
  task automatic first_kept_trial(output int trial, output int count);
    logic [3:0] trial_code;
    trial = -1;
    count = 0;
    for (int trial_index = 3; trial_index >= 0; trial_index--) begin
      trial_code = 4'b1000 >> trial_index;
      if (sweep_count[trial_code] <= dut.control.TARGET) begin
        trial = trial_index;
        count = sweep_count[trial_code];
      end
    end
  endtask

  // every state bit of the logic, for the gating check
  function automatic logic [39:0] logic_state();
    return {dut.control.reset_sync, dut.control.comp_sync, dut.control.phase, dut.control.trial,
            dut.control.count, dut.control.failed, dut.control.repeat_used, dut.control.kept,
            dut.control.started, dut.control.waiting, dut.control.code, dut.control.cal_en, dut.control.sample,
            dut.control.cal_done, dut.control.cal_fault};
  endfunction

  // a false comparator high, start_ns after a trial event, for width_ns
  task automatic false_high(input real start_ns, input real width_ns);
    #(start_ns);
    force dut.comp = 1'b1;
    #(width_ns);
    release_comparator();
  endtask

  // the comparator output is left low at each release, because a variable keeps its forced value after it
  task automatic release_comparator();
    force dut.comp = 1'b0;
    #0 release dut.comp;
  endtask

  // a false high on the comparator in one trial, timed from its sample fall or its injection
  task automatic hit_run(input string name, input int trial_index, input bit before_injection,
                         input real start_ns, input real width_ns, output real done_ns);
    hold_reset(100.0);
    release_reset();
    wait (trials == trial_index);
    if (before_injection) @(negedge dut.control.sample);
    else                  @(posedge dut.control.cal_en);
    false_high(start_ns, width_ns);
    wait_done(done_ns);
    $display("%s: %s code %0d, done %0.0f ns, fault %b, trials %0d", corner, name, code, done_ns, cal_fault, trials);
    check({name, ": cal_done within 3 us"}, done_ns > 0 && done_ns <= DONE_LIMIT_NS);
  endtask

  task automatic stuck_run(input string name, input logic level);
    real done_ns;
    hold_reset(100.0);
    forced_level = level;
    force dut.comp = forced_level;
    release_reset();
    wait_done(done_ns);
    release_comparator();
    $display("%s: %s code %0d, done %0.0f ns, fault %b, trials %0d", corner, name, code, done_ns, cal_fault, trials);
    check({name, ": cal_fault within 3 us"}, done_ns > 0 && done_ns <= DONE_LIMIT_NS && cal_fault === 1'b1);
    check({name, ": one repeat"}, trials == 2);
  endtask

  task automatic clean_run(input string name, input real reset_ns);
    real done_ns;
    logic [3:0] first_code;
    hold_reset(reset_ns);
    release_reset();
    @(posedge dut.control.cal_en);
    first_code = code;
    wait_done(done_ns);
    $display("%s: %s code %0d, done %0.0f ns, fault %b, trials %0d", corner, name, code, done_ns, cal_fault, trials);
    check({name, ": search starts at code 8"}, first_code == 4'b1000);
    check({name, ": cal_done within 3 us"}, done_ns > 0 && done_ns <= DONE_LIMIT_NS);
    check({name, ": no cal_fault"}, cal_fault === 1'b0);
    check({name, ": five trials"}, trials == 5);
    check({name, ": code within one step of the best"}, near_best(code));
  endtask

  initial begin
    real done_ns;
    logic [3:0] calibrated;
    logic [39:0] state;
    int gated_edges;
    int stretched_trial, stretched_count;

    if (!$value$plusargs("corner=%s", corner)) corner = "model";

    // reset test, first with a static clock and then running
    // rst_n starts unknown so that its assertion is an edge, as the asynchronous clear needs in simulation
    rst_n = 1'b0;
    #20;
    unknown_outputs += unknown_bits();
    clock_running = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    unknown_outputs += unknown_bits();
    $display("%s: unknown outputs after reset %0d", corner, unknown_outputs);

    sweep_codes();

    // plain calibration
    clean_run("plain", 100.0);
    calibrated = code;

    // clock gated after cal_done while the comparator toggles
    state = logic_state();
    gated_edges = 0;
    forced_level = 1'b0;
    force dut.comp = forced_level;
    fork
      repeat (200) @(negedge clk) forced_level = !forced_level;
      repeat (200) @(posedge dut.control.gated_clk) gated_edges++;
    join_any
    disable fork;
    release_comparator();
    check("no gated clock edge after cal_done", gated_edges == 0);
    check("no state change after cal_done", logic_state() === state);
    check("cal_done held", cal_done === 1'b1 && code == calibrated);

    // a new search on every reset
    clean_run("second reset", 100.0);

    // short reset 100 ns after the third injection, then a long one
    hold_reset(100.0);
    release_reset();
    wait (trials == 3);
    #100;
    clean_run("reset during search", 20.0);

    hold_reset(100.0);
    release_reset();
    wait (trials == 3);
    #100;
    clean_run("long reset during search", 1000.0);

    // short reset as the second injection ends, with the whole pulse still to come
    hold_reset(100.0);
    release_reset();
    wait (trials == 2);
    @(negedge dut.control.cal_en);
    clean_run("reset at the end of an injection", 20.0);

    // false high at the injection of the second trial, so it is repeated
    hit_run("hit before injection", 1, 1'b1, 0.0, 20.0, done_ns);
    check("hit before injection: one repeat", trials == 6);
    check("hit before injection: no cal_fault", cal_fault === 1'b0);
    check("hit before injection: code within one step of the best", near_best(code));

    // false high after the pulse of the check trial, so its count is off the target
    hit_run("hit in check trial", 4, 1'b0, 220.0, 40.0, done_ns);
    check("hit in check trial: one repeat", trials == 6);
    check("hit in check trial: no cal_fault", cal_fault === 1'b0);
    check("hit in check trial: code within one step of the best", near_best(code));

    // false high after the pulse of the first trial that keeps its bit, so its decision is turned
    first_kept_trial(stretched_trial, stretched_count);
    check("a trial keeps its bit, so a decision can be turned", stretched_trial >= 0 && stretched_count >= 10);
    if (stretched_trial >= 0 && stretched_count >= 10) begin
      hit_run("hit turning a decision", stretched_trial, 1'b0, 180.0, 5.0 * (dut.control.TARGET - stretched_count + 4), done_ns);
      check("hit turning a decision: no wrong code without cal_fault", cal_fault === 1'b1 || near_best(code));
      check("hit turning a decision: at most one repeat", trials <= 6);
    end

    // comparator stuck at either level
    stuck_run("stuck high", 1'b1);
    stuck_run("stuck low", 1'b0);

    // the fault is held with the clock gated
    state = logic_state();
    repeat (100) @(negedge clk);
    check("fault held", logic_state() === state && cal_done === 1'b1 && cal_fault === 1'b1);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
