`timescale 1ns / 1ps

// Reset test of the decimator: word and valid must be known while reset is held and after release
module decimator_reset_tb;

  localparam int SINC_FACTOR = 64;
  localparam int FIR_FACTOR = 2;
  localparam int FIRST_VALID = 22 * SINC_FACTOR + 50;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bs_core = 1'b0;
  logic signed [19:0] word;
  logic valid;

  decimator #(.SINC_FACTOR(SINC_FACTOR), .FIR_FACTOR(FIR_FACTOR)) dut (.*);

  always begin
    #150 clk = 1'b1;
    #50 clk = 1'b0;
  end

  int unknowns = 0;
  int checks = 0;
  int strobes = 0;
  logic driving_unknowns = 1'b1;
  integer seed = 11;

  task automatic check(input string when);
    checks++;
    if ((^{word, valid}) === 1'bx) begin
      unknowns++;
      $display("unknown output %s at %0t: word %b valid %b", when, $time, word, valid);
    end
  endtask

  // Bits are unknown now and then while reset is held, so the test only passes when reset
  // alone sets every register.
  always @(negedge clk) begin
    if (driving_unknowns && $dist_uniform(seed, 0, 3) == 0) bs_core = 1'bx;
    else bs_core = $dist_uniform(seed, 0, 1);
  end

  always @(posedge clk) if (valid === 1'b1) strobes++;

  initial begin
    int rising;

    // reset asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 check("in reset before any clock");

    repeat (8) begin
      @(posedge clk);
      #1 check("in reset");
      @(negedge clk);
      #1 check("in reset");
    end

    // release away from the clock edge with known bits from then on
    @(negedge clk);
    driving_unknowns = 1'b0;
    #20 rst_n = 1'b1;
    #1 check("at release");
    for (rising = 1; rising <= FIRST_VALID + 4 * SINC_FACTOR * FIR_FACTOR; rising++) begin
      @(posedge clk);
      #1 check("after release");
      if (valid === 1'b1 && strobes == 0 && rising != FIRST_VALID) begin
        unknowns++;
        $display("first valid at edge %0d, expected %0d", rising, FIRST_VALID);
      end
    end
    if (strobes < 4) begin
      unknowns++;
      $display("%0d words after release, expected at least 4", strobes);
    end

    // a second reset in the middle of a word
    repeat (5) @(posedge clk);
    #30 rst_n = 1'b0;
    driving_unknowns = 1'b1;
    #1 check("reset in a run");
    if (valid !== 1'b0 || word !== '0) begin
      unknowns++;
      $display("reset did not clear the word");
    end
    repeat (3) begin
      @(posedge clk);
      #1 check("reset in a run");
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("decimator_reset_tb finished");
    $finish;
  end

endmodule
