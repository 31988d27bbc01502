`timescale 1ns / 1ps

// Reset test of the BIST: every output must be known while reset is held and after release
module bist_reset_tb;

  localparam int SETTLE = 4;
  localparam int COUNT = 8;
  localparam int SEGMENTS = 2;
  localparam int WIDTH = $clog2(COUNT * SEGMENTS + 1);

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic bs_core = 1'b0;
  logic test_step, pass, done;
  logic [WIDTH - 1:0] count_base, count_step;

  bist #(.SETTLE(SETTLE), .COUNT(COUNT), .SEGMENTS(SEGMENTS)) dut (.*);

  always begin
    #150 clk = 1'b1;
    #50 clk = 1'b0;
  end

  int unknowns = 0;
  int checks = 0;
  integer seed = 7;

  // a reduction XOR is x when any bit is x or z
  task automatic check(input string when);
    checks++;
    if ((^{test_step, pass, done, count_base, count_step}) === 1'bx) begin
      unknowns++;
      $display("unknown output %s at %0t: test_step %b pass %b done %b counts %b %b", when, $time,
               test_step, pass, done, count_base, count_step);
    end
  endtask

  // Inputs toggle at random, unknown ones included, so the test only passes when reset alone
  // sets every register.
  always @(negedge clk) begin
    bs_core = $dist_uniform(seed, 0, 1);
    if (!rst_n) test = $dist_uniform(seed, 0, 3) == 0 ? 1'bx : 1'b1;
  end

  initial begin
    // reset asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 check("in reset before any clock");

    repeat (8) begin
      @(posedge clk);
      #1 check("in reset");
      @(negedge clk);
      #1 check("in reset");
    end

    // release away from the clock edge, then run whole tests with test high and low
    @(negedge clk);
    test = 1'b1;
    #20 rst_n = 1'b1;
    #1 check("at release");
    repeat (2 * SEGMENTS * (SETTLE + COUNT) + 8) begin
      @(posedge clk);
      #1 check("after release");
    end
    if (done !== 1'b1) begin
      unknowns++;
      $display("done did not rise after release");
    end
    test = 1'b0;
    repeat (4) begin
      @(posedge clk);
      #1 check("idle after release");
    end

    // a second reset in the middle of a test
    test = 1'b1;
    repeat (10) @(posedge clk);
    #30 rst_n = 1'b0;
    #1 check("reset in a test");
    repeat (3) begin
      @(posedge clk);
      #1 check("reset in a test");
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("bist_reset_tb finished");
    $finish;
  end

endmodule
