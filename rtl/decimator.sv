`timescale 1ns / 1ps

// Decimation filter for bs_core, in the 1.2 V domain on the BIST clock. A sinc3 stage in
// modular arithmetic decimates by SINC_FACTOR, and a symmetric 19-tap FIR then decimates by
// FIR_FACTOR, corrects the sinc droop and rejects what would alias into the band. The comb
// delays and the FIR delay line are bit-serial rings that turn every clock, and after each sinc
// word one turn of them runs the comb, moves the line on and sums the taps a bit a clock. valid
// strobes for one clock with each word, from the first word whose window lies wholly after reset.
module decimator #(
  parameter int SINC_FACTOR = 64,
  parameter int FIR_FACTOR = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bs_core,
  output logic signed [19:0] word,
  output logic valid
);

  localparam int WORD_BITS = 20;
  localparam int PHASE_BITS = $clog2(SINC_FACTOR);
  localparam int SINC_BITS = 3 * PHASE_BITS + 1;
  localparam int TURN_BITS = $clog2(SINC_BITS);
  localparam int TAPS = 19;
  localparam int STEPS = (TAPS + 1) / 2;
  localparam int STEP_BITS = $clog2(STEPS);
  localparam int PRODUCT_CLOCKS = 49;
  localparam int COEFFICIENT_BITS = 16;
  localparam int COEFFICIENT_SUM_BITS = 15;
  localparam int SHIFT = COEFFICIENT_SUM_BITS + SINC_BITS - WORD_BITS;
  localparam int SUM_BITS = COEFFICIENT_BITS + 2;
  localparam int LOW_BITS = SINC_BITS - SHIFT;
  localparam int FILL = TAPS + 3;
  localparam int FILL_BITS = $clog2(FILL);
  localparam int FIR_PHASE_BITS = FIR_FACTOR > 1 ? $clog2(FIR_FACTOR) : 1;

  // The word is due PRODUCT_CLOCKS + 1 clocks after its sinc word, the latency of the
  // reference. A turn may wait SINC_BITS - 1 clocks for the rings' first bit and then takes
  // SINC_BITS + 1, which leaves out factors from 256.
  if (SINC_FACTOR != 2 ** PHASE_BITS || SINC_FACTOR < PRODUCT_CLOCKS + 2 || 2 * SINC_BITS > PRODUCT_CLOCKS || SHIFT < 1)
  begin : bad_factor
    $error("decimator: SINC_FACTOR must be 64 or 128");
  end

  // FIR taps from the outermost to the centre; PRODUCT_CLOCKS is the count of their set bits
  function automatic logic signed [COEFFICIENT_BITS - 1:0] coefficient(input logic [STEP_BITS - 1:0] step);
    case (step)
      0: return 16'sd45;
      1: return 16'sd4;
      2: return -16'sd297;
      3: return -16'sd31;
      4: return 16'sd1113;
      5: return 16'sd169;
      6: return -16'sd3274;
      7: return -16'sd968;
      8: return 16'sd10606;
      9: return 16'sd18034;
      default: return '0;
    endcase
  endfunction

  // sinc3 integrators
  logic sample;
  logic [PHASE_BITS - 1:0] phase;
  logic [SINC_BITS - 1:0] integrator1, integrator2, integrator3;
  logic strobe;

  assign strobe = phase == PHASE_BITS'(SINC_FACTOR - 1);

  // bs_core arrives late in the cycle, so it is registered before the first adder
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= 1'b0;
      phase <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      sample <= bs_core;
      phase <= phase + 1'b1;
      integrator1 <= integrator1 + SINC_BITS'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // Turn control. The rings show bit 0 of their words while turn is 0, so a turn waits for
  // it after the strobe. moving covers the SINC_BITS bits, and closing one clock more for the
  // carries of the pair sums.
  logic [TURN_BITS - 1:0] turn;
  logic last_bit, pending, moving, closing;

  assign last_bit = turn == TURN_BITS'(SINC_BITS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      turn <= '0;
      pending <= 1'b0;
      moving <= 1'b0;
      closing <= 1'b0;
    end else begin
      turn <= last_bit ? '0 : turn + 1'b1;
      closing <= moving && last_bit;
      if (moving) begin
        if (last_bit) moving <= 1'b0;
      end else if ((strobe || pending) && last_bit) begin
        moving <= 1'b1;
        pending <= 1'b0;
      end else if (strobe) begin
        pending <= 1'b1;
      end
    end
  end

  // Serial comb, LSB first. Each subtraction adds the inverted delay with a carry that
  // starts at 1. Storing comb3 without the mid-scale offset keeps the line's words unsigned,
  // and the offset is taken off the word at the end.
  logic [SINC_BITS - 1:0] captured;
  logic [SINC_BITS - 1:0] comb_delay1, comb_delay2, comb_delay3;
  logic [3:1] comb_carry, comb_carry_next;
  logic comb1, comb2, comb3;

  assign {comb_carry_next[1], comb1} = 2'(captured[0]) + 2'(!comb_delay1[0]) + 2'(comb_carry[1]);
  assign {comb_carry_next[2], comb2} = 2'(comb1) + 2'(!comb_delay2[0]) + 2'(comb_carry[2]);
  assign {comb_carry_next[3], comb3} = 2'(comb2) + 2'(!comb_delay3[0]) + 2'(comb_carry[3]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured <= '0;
      comb_delay1 <= '0;
      comb_delay2 <= '0;
      comb_delay3 <= '0;
      comb_carry <= '1;
    end else begin
      if (strobe) captured <= integrator3;
      else if (moving) captured <= captured >> 1;
      comb_delay1 <= {moving ? captured[0] : comb_delay1[0], comb_delay1[SINC_BITS - 1:1]};
      comb_delay2 <= {moving ? comb1 : comb_delay2[0], comb_delay2[SINC_BITS - 1:1]};
      comb_delay3 <= {moving ? comb2 : comb_delay3[0], comb_delay3[SINC_BITS - 1:1]};
      comb_carry <= moving ? comb_carry_next : '1;
    end
  end

  // FIR delay line. The newest word comes straight from the comb, so the line keeps only the
  // TAPS - 1 words after it, and during a turn each ring takes the bits of the ring before.
  logic [SINC_BITS - 1:0] line [TAPS - 1];
  logic [TAPS - 1:0] tap;

  assign tap[0] = moving && comb3;
  for (genvar index = 1; index < TAPS; index++) begin : taps
    assign tap[index] = moving && line[index - 1][0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < TAPS - 1; index++) line[index] <= '0;
    end else begin
      line[0] <= {moving ? comb3 : line[0][0], line[0][SINC_BITS - 1:1]};
      for (int index = 1; index < TAPS - 1; index++) begin
        line[index] <= {moving ? line[index - 1][0] : line[index][0], line[index][SINC_BITS - 1:1]};
      end
    end
  end

  // Pair sums, serial. The closing clock gives their carries as the top bit.
  logic [STEPS - 1:0] pair;
  logic [STEPS - 2:0] pair_carry, pair_carry_next;

  for (genvar step = 0; step < STEPS - 1; step++) begin : pairs
    assign {pair_carry_next[step], pair[step]} = 2'(tap[step]) + 2'(tap[TAPS - 1 - step]) + 2'(pair_carry[step]);
  end
  assign pair[STEPS - 1] = tap[STEPS - 1];

  // Sum of the taps for this bit of the pair sums. The word's rounding and the mid-scale
  // offset come in as two more terms, so the word needs no adder: half its LSB at bit
  // SHIFT - 1, and the taps' sum times 2^(SINC_BITS - 2) taken off at the closing bit.
  logic signed [SUM_BITS - 1:0] product;

  always_comb begin
    product = '0;
    for (int step = 0; step < STEPS; step++) begin
      if (pair[step]) product = product + SUM_BITS'(coefficient(STEP_BITS'(step)));
    end
    if (moving && turn == TURN_BITS'(SHIFT - 1)) product = product + SUM_BITS'(1);
    if (closing) product = product - SUM_BITS'(2 ** (COEFFICIENT_SUM_BITS - 2));
  end

  // Serial-parallel accumulation, LSB first. sum holds the total shifted right by the bits
  // done so far, and low keeps the word's bits as they are shifted out.
  logic signed [SUM_BITS - 1:0] sum;
  logic [LOW_BITS - 1:0] low;
  logic [FIR_PHASE_BITS - 1:0] fir_phase;
  logic [FILL_BITS - 1:0] filled;
  logic summing, ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pair_carry <= '0;
      sum <= '0;
      low <= '0;
      fir_phase <= '0;
      filled <= '0;
      summing <= 1'b0;
      ready <= 1'b0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      pair_carry <= moving ? pair_carry_next : '0;

      // every operand signed, so that the shift keeps the sign
      if (moving || closing) begin
        sum <= (moving && turn == '0 ? SUM_BITS'(0) : sum >>> 1) + product;
        low <= {sum[0], low[LOW_BITS - 1:1]};
      end

      // word count
      if (strobe) begin
        if (filled != FILL_BITS'(FILL - 1)) filled <= filled + 1'b1;
        if (fir_phase == FIR_PHASE_BITS'(FIR_FACTOR - 1)) begin
          fir_phase <= '0;
          summing <= 1'b1;
          ready <= filled == FILL_BITS'(FILL - 1);
        end else begin
          fir_phase <= fir_phase + 1'b1;
        end
      end

      // output at the reference's latency
      if (summing && phase == PHASE_BITS'(PRODUCT_CLOCKS)) begin
        summing <= 1'b0;
        if (ready) begin
          word <= WORD_BITS'({sum, low});
          valid <= 1'b1;
        end
      end
    end
  end

endmodule
