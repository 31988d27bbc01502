`timescale 1ns / 1ps

// Production self-test of the SEIRO modulator. While test is high, the BIST toggles test_step
// between segments of SETTLE settling and COUNT counted clocks, SEGMENTS segments a side, base
// side first, and counts the ones of bs_core in the counted clocks of each side. When both sides
// are counted it raises done, and pass as well when the step count minus the base count lies
// inside 0.105 to 0.145 of COUNT x SEGMENTS. Dropping test returns it to idle and clears it.
module bist #(
  parameter int SETTLE = 32,
  parameter int COUNT = 256,
  parameter int SEGMENTS = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic bs_core,
  output logic test_step,
  output logic pass,
  output logic done,
  output logic [$clog2(COUNT * SEGMENTS + 1) - 1:0] count_base,
  output logic [$clog2(COUNT * SEGMENTS + 1) - 1:0] count_step
);

  localparam int TOTAL = COUNT * SEGMENTS;
  localparam int WIDTH = $clog2(TOTAL + 1);
  localparam int LENGTH = SETTLE + COUNT;
  localparam int POSITION_BITS = $clog2(LENGTH);
  localparam int SEGMENT_BITS = SEGMENTS > 1 ? $clog2(SEGMENTS) : 1;

  // whole counts inside 0.105 and 0.145 of TOTAL
  localparam int LOW = (105 * TOTAL + 999) / 1000;
  localparam int HIGH = (145 * TOTAL) / 1000;

  logic test_meta, test_sync;
  logic [POSITION_BITS - 1:0] position;
  logic [SEGMENT_BITS - 1:0] segment;
  logic signed [WIDTH:0] difference;

  // test comes from another clock domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end
  end

  // segment sequence and counts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= '0;
      segment <= '0;
      test_step <= 1'b0;
      done <= 1'b0;
      count_base <= '0;
      count_step <= '0;
    end else if (!test_sync) begin
      position <= '0;
      segment <= '0;
      test_step <= 1'b0;
      done <= 1'b0;
      count_base <= '0;
      count_step <= '0;
    end else if (!done) begin
      if (position >= POSITION_BITS'(SETTLE) && bs_core) begin
        if (test_step) count_step <= count_step + 1'b1;
        else count_base <= count_base + 1'b1;
      end

      if (position == POSITION_BITS'(LENGTH - 1)) begin
        position <= '0;
        test_step <= !test_step;
        if (test_step) begin
          if (segment == SEGMENT_BITS'(SEGMENTS - 1)) done <= 1'b1;
          else segment <= segment + 1'b1;
        end
      end else begin
        position <= position + 1'b1;
      end
    end
  end

  assign difference = $signed({1'b0, count_step}) - $signed({1'b0, count_base});
  assign pass = done && difference >= LOW && difference <= HIGH;

endmodule
