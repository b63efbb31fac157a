`timescale 1ns/1ps

module model_run;

  logic clk = 0;
  logic rst_n = 0;
  logic [3:0] code;
  logic cal_done, cal_fault;
  real charge_fc, large_fc, release_ns, small_ns, large_ns;
  string wave_path;
  int wave;
  bit recording = 0;

  laishape_model dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .code      (code),
    .cal_done  (cal_done),
    .cal_fault (cal_fault)
  );

  always #2.5 clk = ~clk;

  always #0.5 if (recording) $fwrite(wave, "%.3f %.7f %.7f\n", $realtime, dut.hg, dut.lg);

  initial begin
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "model_run: no +wave=PATH given");
    if (!$value$plusargs("charge=%f", charge_fc)) charge_fc = 30.0;
    if (!$value$plusargs("large=%f", large_fc)) large_fc = 300.0;
    wave = $fopen(wave_path, "w");
    if (wave == 0) $fatal(1, "model_run: cannot write %s", wave_path);

    #100 rst_n = 1;
    release_ns = $realtime;
    fork
      wait (cal_done === 1'b1);
      #5000 $fatal(1, "model_run: no cal_done 5 us after reset release");
    join_any
    disable fork;
    $display("code = %0d", code);
    $display("cal_fault = %0d", cal_fault);
    $display("cal_done_us = %.4f", ($realtime - release_ns) * 1e-3);

    #300 recording = 1;
    #200 small_ns = $realtime;
    dut.inject(charge_fc);
    #1000 large_ns = $realtime;
    dut.inject(large_fc);
    #1500 recording = 0;
    $fclose(wave);
    $display("small_at_ns = %.3f", small_ns);
    $display("large_at_ns = %.3f", large_ns);
    $display("small_fc = %.4f", charge_fc);
    $display("large_fc = %.4f", large_fc);
    $finish;
  end

endmodule
