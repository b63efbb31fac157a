`timescale 1ns/1ps

module cal_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp = 1'b0;
  logic [3:0] code;
  logic       cal_en, sample, cal_done, cal_fault;

  cal_ctrl dut (.*);

  always #2.5 clk = !clk;

  // channel stand-in: the time over threshold grows with the shaper capacitance
  real    scale = 1.0;
  int     hit_trial = -1;
  real    hit_delay = 0.0;
  real    hit_width = 0.0;
  bit     stuck_high = 1'b0;
  bit     stuck_low = 1'b0;
  int     trials = 0;
  int     failures = 0;
  realtime released;

  function automatic real over_threshold_ns(input logic [3:0] trial_code);
    return scale * 5.0 * (dut.TARGET + 0.5) * (8.0 + trial_code) / (8.0 + 6.0);
  endfunction

  int  this_trial;
  real width;

  // overlapping pulses add up, as a hit on top of the calibration pulse would
  int active = 0;
  always @(active) comp = (active > 0) || stuck_high;

  always @(posedge cal_en) begin
    this_trial = trials;
    width = over_threshold_ns(code);
    trials++;
    if (!stuck_low && !stuck_high) begin
      fork
        begin
          #30 active++;
          #(width) active--;
        end
        begin
          if (this_trial == hit_trial) begin
            #(hit_delay) active++;
            #(hit_width) active--;
          end
        end
      join_none
    end
  end

  always @(stuck_high) comp = stuck_high;

  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic calibrate(output realtime done_at);
    trials = 0;
    rst_n = 1'b0;
    #300;
    check("outputs known in reset", ^{code, cal_en, sample, cal_done, cal_fault} !== 1'bx);
    check("reset state", code == 4'b1111 && !sample && !cal_done && !cal_fault && !cal_en);
    rst_n = 1'b1;
    released = $realtime;
    fork
      wait (cal_done);
      #4000;
    join_any
    disable fork;
    done_at = $realtime - released;
  endtask

  function automatic int best_code();
    real error, best_error;
    best_code = 0;
    best_error = 1.0e9;
    for (int trial_code = 0; trial_code < 16; trial_code++) begin
      error = over_threshold_ns(trial_code) - 5.0 * dut.TARGET;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best_code = trial_code;
      end
    end
  endfunction

  task automatic plain(input string name, input real case_scale);
    realtime done_at;
    int expected;
    scale = case_scale;
    calibrate(done_at);
    expected = best_code();
    $display("%s: code %0d (nearest %0d), done %0.0f ns, fault %b, trials %0d", name, code, expected, done_at, cal_fault, trials);
    check({name, " done"}, cal_done && done_at <= 2350.0);
    check({name, " no fault"}, !cal_fault);
    check({name, " code within one step"}, code >= expected - 1 && code <= expected + 1);
    check({name, " five trials"}, trials == 5);
  endtask

  initial begin
    realtime done_at;
    logic [3:0] held;

    plain("nominal", 1.0);
    plain("fast passives", 0.79);
    plain("slow passives", 1.24);
    plain("low end", 0.70);
    plain("high end", 1.30);

    // clock gated and code held after done
    held = code;
    repeat (50) @(negedge clk);
    check("code held after done", code == held && !sample && !cal_en);
    check("clock gated after done", dut.gated_clk === 1'b0);

    // a 5 fC hit 190 ns after the injection of the first trial, as the pulse ends, clears the msb wrongly
    scale = 0.79;
    hit_trial = 0;
    hit_delay = 190.0;
    hit_width = 40.0;
    calibrate(done_at);
    $display("hit in search: code %0d, done %0.0f ns, fault %b, trials %0d", code, done_at, cal_fault, trials);
    check("hit in search caught", cal_done && cal_fault);
    check("hit in search repeated once", trials == 6);
    check("hit in search within 3 us", done_at <= 3000.0);

    // the same hit in the check trial is repeated and passes
    scale = 1.0;
    hit_trial = 4;
    calibrate(done_at);
    $display("hit in check: code %0d, done %0.0f ns, fault %b, trials %0d", code, done_at, cal_fault, trials);
    check("hit in check recovered", cal_done && !cal_fault);
    check("hit in check repeated once", trials == 6);
    check("hit in check within 3 us", done_at <= 3000.0);
    hit_trial = -1;

    // comparator stuck high, then stuck low
    stuck_high = 1'b1;
    calibrate(done_at);
    check("stuck high faults", cal_done && cal_fault && done_at <= 3000.0);
    stuck_high = 1'b0;
    stuck_low = 1'b1;
    calibrate(done_at);
    check("stuck low faults", cal_done && cal_fault && done_at <= 3000.0);
    stuck_low = 1'b0;

    // a reset in the middle restarts from code 8
    scale = 1.0;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #900;
    rst_n = 1'b0;
    #3;
    check("reset sets every unit", code == 4'b1111 && !cal_done);
    rst_n = 1'b1;
    #40;
    check("search restarts at code 8", code == 4'b1000 && sample);
    rst_n = 1'b0;
    #300;
    plain("after mid reset", 1.0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
