`timescale 1ns/1ps

module cal_ctrl #(
  parameter int TARGET = 30,
  parameter int TOLERANCE = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic [3:0] code,
  output logic       cal_en,
  output logic       sample,
  output logic       cal_done,
  output logic       cal_fault
);

  localparam int TRIAL_CYCLES = 80;
  localparam int SETTLE_END   = 16;
  localparam int INJECT_START = 18;
  localparam int INJECT_END   = 20;
  localparam int CHECK_TRIAL  = 4;

  // a reset can cut a trial short, so the channel gets 240 ns for the tail of its last pulse before the first sample
  localparam int WAIT_CYCLES  = 48;

  // reset synchroniser: asserts at once, releases on the second edge
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  wire run_n = reset_sync[1];

  // clock gate, closed once the calibration is done
  logic gate_open;
  always_latch
    if (!clk) gate_open = !cal_done;
  wire gated_clk = clk & gate_open;

  // comparator synchroniser
  logic [1:0] comp_sync;
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) comp_sync <= 2'b00;
    else        comp_sync <= {comp_sync[0], comp};
  wire comp_high = comp_sync[1];

  logic [6:0] phase;
  logic [2:0] trial;
  logic [6:0] count;
  logic       failed;
  logic       repeat_used;
  logic [3:0] kept;
  logic       started;
  logic       waiting;

  wire [1:0] bit_index  = 2'd3 - trial[1:0];
  wire [3:0] trial_bit  = 4'b0001 << bit_index;
  wire       last_cycle = (phase == TRIAL_CYCLES - 1);
  wire [6:0] next_count = count + {6'd0, comp_high};
  wire       too_early  = (phase == INJECT_START) && comp_high;

  // a longer time over threshold means too much capacitance, so the trial bit is cleared
  wire [3:0] new_kept   = (next_count > TARGET) ? kept : (kept | trial_bit);

  // a trial fails if the comparator was high before the charge, never rose, or never fell
  wire trial_failed = failed || next_count == 0 || comp_high;
  wire off_target   = (next_count > TARGET + TOLERANCE) || (next_count + TOLERANCE < TARGET);

  always_ff @(posedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= '0;
      trial       <= '0;
      count       <= '0;
      failed      <= 1'b0;
      repeat_used <= 1'b0;
      kept        <= 4'b0000;
      started     <= 1'b0;
      waiting     <= 1'b1;
      code        <= 4'b1111;
      cal_en      <= 1'b0;
      sample      <= 1'b0;
      cal_done    <= 1'b0;
      cal_fault   <= 1'b0;
    end else if (!cal_done) begin
      // reset holds every unit switched in, so no open plate can charge up before the search starts at code 8
      if (!started) begin
        started <= 1'b1;
        code    <= 4'b1000;
      end

      if (waiting) begin
        phase   <= (phase == WAIT_CYCLES - 1) ? '0 : phase + 7'd1;
        waiting <= (phase != WAIT_CYCLES - 1);
        sample  <= 1'b1;
        cal_en  <= 1'b0;
      end else begin
        phase  <= last_cycle ? '0 : phase + 7'd1;
        sample <= (phase < SETTLE_END - 1) || last_cycle;
        cal_en <= (phase >= INJECT_START - 1) && (phase < INJECT_END - 1);

        if (phase >= INJECT_START) count <= next_count;
        if (too_early) failed <= 1'b1;

        if (last_cycle) begin
          count  <= '0;
          failed <= 1'b0;

          if (trial_failed || (trial == CHECK_TRIAL && off_target)) begin
            // one repeat in the whole calibration, then a fault
            if (repeat_used) begin
              cal_fault <= 1'b1;
              cal_done  <= 1'b1;
              sample    <= 1'b0;
            end else begin
              repeat_used <= 1'b1;
            end
          end else if (trial == CHECK_TRIAL) begin
            cal_done <= 1'b1;
            sample   <= 1'b0;
          end else begin
            kept  <= new_kept;
            trial <= trial + 3'd1;
            code  <= new_kept | (trial_bit >> 1);
          end
        end
      end
    end
  end

endmodule
