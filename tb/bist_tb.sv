`timescale 1ns / 1ps

// Self-checking bench of the BIST: directed count differences and a behavioural modulator
module bist_tb;

  parameter int SETTLE = 32;
  parameter int COUNT = 256;
  parameter int SEGMENTS = 16;
  parameter bit MODULATOR_CASES = 1;
  parameter int SEED = 20261;

  localparam int TOTAL = COUNT * SEGMENTS;
  localparam int LENGTH = SETTLE + COUNT;
  localparam int WIDTH = $clog2(TOTAL + 1);

  // thermal time constant of the pixel in clocks (7 ms at 5 MHz)
  localparam real TAU_CLOCKS = 35000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic bs_core = 1'b0;
  logic test_step, pass, done;
  logic [WIDTH - 1:0] count_base, count_step;

  bist #(.SETTLE(SETTLE), .COUNT(COUNT), .SEGMENTS(SEGMENTS)) dut (.*);

  // 200 ns period, rising at 150 ns
  always begin
    #150 clk = 1'b1;
    #50 clk = 1'b0;
  end

  int failures = 0;
  int cases = 0;
  integer seed = SEED;

  // window bounds from the densities, in real arithmetic
  int low_bound, high_bound;
  initial begin
    low_bound = int'($ceil(0.105 * TOTAL));
    high_bound = int'($floor(0.145 * TOTAL));
  end

  // modulator cases
  real gains[4] = '{0.0, 10.0, 20.0, 30.0};
  real steps[3] = '{0.10, 0.125, 0.15};

  // the last COUNT bits sampled by the BIST
  logic [COUNT - 1:0] history;

  // modulator and pixel state
  real integrator1, integrator2, thermal;

  function automatic logic modulator_bit(input real density);
    real feedback, input_level;
    input_level = 2.0 * density - 1.0;
    feedback = integrator2 >= 0.0 ? 1.0 : -1.0;
    integrator2 = integrator2 + 0.5 * (integrator1 - feedback);
    integrator1 = integrator1 + 0.5 * (input_level - feedback);
    return integrator2 >= 0.0;
  endfunction

  // Directed bits: ones early in each settling part, which must not count, and a quota of ones
  // inside the counted part. The quota starts 8 clocks in, so the two-clock lag of the first
  // segment's position seen here does not move a one across the boundary.
  function automatic logic directed_bit(input int position, input int quota);
    if (position >= 4 && position < SETTLE - 4) return 1'b1;
    return position >= SETTLE + 8 && position < SETTLE + 8 + quota;
  endfunction

  function automatic int share(input int ones, input int index);
    return (ones * (index + 1)) / SEGMENTS - (ones * index) / SEGMENTS;
  endfunction

  // One BIST test. mode 0 is directed with base_ones and step_ones over all segments; mode 1 is
  // the modulator at working density base_density with step_density added on the step side,
  // and loop_gain fed back through the pixel.
  task automatic run_case(input string name, input int mode, input int base_ones, input int step_ones,
                          input real base_density, input real step_density, input real loop_gain,
                          input logic expect_pass);
    int position, segment_index[2], expected[2], toggles, clocks, errors, ones, side, difference;
    logic bit_now, step_before, done_before, pass_seen;
    real density;

    errors = 0;
    integrator1 = 0.0;
    integrator2 = 0.0;
    thermal = base_density;
    expected[0] = 0;
    expected[1] = 0;
    segment_index[0] = 0;
    segment_index[1] = 0;
    toggles = 0;
    position = 0;
    history = '0;

    @(negedge clk) test = 1'b0;
    repeat (3) @(negedge clk);
    test = 1'b1;

    for (clocks = 0; clocks < 2 * SEGMENTS * LENGTH + 16 && !done; clocks++) begin
      side = test_step;
      if (mode == 0) begin
        bit_now = directed_bit(position, share(side ? step_ones : base_ones, segment_index[side]));
      end else begin
        density = base_density + (test_step ? step_density : 0.0) - loop_gain * (thermal - base_density);
        density = density + ($dist_uniform(seed, -1000, 1000) * 1.0e-5);
        bit_now = modulator_bit(density);
        thermal = thermal + ((bit_now ? 1.0 : 0.0) - thermal) / TAU_CLOCKS;
      end
      bs_core = bit_now;
      step_before = test_step;
      done_before = done;

      @(posedge clk);
      history = {history[COUNT - 2:0], bit_now};
      #1;

      // a side ends where test_step toggles or done rises
      if (test_step !== step_before || (done && !done_before)) begin
        ones = $countones(history);
        expected[step_before] += ones;
        if (test_step !== step_before && toggles > 0 && position != LENGTH - 1) begin
          $display("  %s: segment of %0d clocks, expected %0d", name, position + 1, LENGTH);
          errors++;
        end
        toggles++;
        segment_index[step_before]++;
        position = 0;
      end else begin
        position++;
      end
      @(negedge clk);
    end

    if (!done) begin
      $display("  %s: done never rose", name);
      errors++;
    end
    if (toggles != 2 * SEGMENTS) begin
      $display("  %s: %0d sides ended, expected %0d", name, toggles, 2 * SEGMENTS);
      errors++;
    end
    if (count_base !== WIDTH'(expected[0]) || count_step !== WIDTH'(expected[1])) begin
      $display("  %s: counts %0d and %0d, bench counted %0d and %0d", name, count_base, count_step,
               expected[0], expected[1]);
      errors++;
    end
    if (mode == 0 && expected[1] - expected[0] != step_ones - base_ones) begin
      $display("  %s: bench pattern gave a difference of %0d", name, expected[1] - expected[0]);
      errors++;
    end
    difference = int'(count_step) - int'(count_base);
    pass_seen = pass;
    if (pass !== expect_pass) begin
      $display("  %s: pass %b, expected %b", name, pass, expect_pass);
      errors++;
    end

    // done and pass hold until test falls, then clear
    repeat (4) @(negedge clk);
    if (done !== 1'b1 || pass !== expect_pass) begin
      $display("  %s: done or pass did not hold", name);
      errors++;
    end
    test = 1'b0;
    repeat (4) @(negedge clk);
    if (done !== 1'b0 || pass !== 1'b0 || test_step !== 1'b0) begin
      $display("  %s: did not return to idle", name);
      errors++;
    end

    cases++;
    if (errors > 0) failures++;
    $display("case %-28s difference %5d  pass %b  %s", name, difference, pass_seen,
             errors > 0 ? "FAILED" : "ok");
  endtask

  initial begin
    int base;
    string name;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    $display("window %0d to %0d over %0d clocks a side", low_bound, high_bound, TOTAL);

    // directed differences at and beside both bounds
    base = TOTAL / 2 - 64 * SEGMENTS / 16;
    run_case($sformatf("difference %0d", low_bound - 1), 0, base, base + low_bound - 1, 0, 0, 0, 1'b0);
    run_case($sformatf("difference %0d", low_bound), 0, base, base + low_bound, 0, 0, 0, 1'b1);
    run_case($sformatf("difference %0d", high_bound), 0, base, base + high_bound, 0, 0, 0, 1'b1);
    run_case($sformatf("difference %0d", high_bound + 1), 0, base, base + high_bound + 1, 0, 0, 0, 1'b0);

    // modulator steps against the pixel's loop gain
    if (MODULATOR_CASES) begin
      foreach (steps[s]) begin
        foreach (gains[g]) begin
          name = $sformatf("step %.3f loop gain %.0f", steps[s], gains[g]);
          run_case(name, 1, 0, 0, 0.43 + 0.02 * g, steps[s], gains[g], steps[s] == 0.125);
        end
      end
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("bist_tb finished");
    $finish;
  end

endmodule
