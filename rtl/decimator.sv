`timescale 1ns / 1ps

// Decimation filter for bs_core, in the 1.2 V domain on the BIST clock. A sinc3 stage in
// modular arithmetic decimates by SINC_FACTOR, and a symmetric 19-tap FIR then decimates by
// FIR_FACTOR, corrects the sinc droop and rejects what would alias into the band. After every
// FIR_FACTOR-th sinc word the FIR adds, one a clock, each symmetric pair of taps shifted to each
// set bit of its coefficient, so it needs no multiplier. valid strobes for one clock with each
// word, from the first word whose window lies wholly after reset.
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
  localparam int TAPS = 19;
  localparam int STEPS = (TAPS + 1) / 2;
  localparam int PRODUCT_CLOCKS = 49;
  localparam int COEFFICIENT_BITS = 16;
  localparam int MAGNITUDE_BITS = COEFFICIENT_BITS - 1;
  localparam int POSITION_BITS = $clog2(MAGNITUDE_BITS);
  localparam int COEFFICIENT_SUM_BITS = 15;
  localparam int SHIFT = COEFFICIENT_SUM_BITS + SINC_BITS - WORD_BITS;
  localparam int ACCUMULATOR_BITS = SINC_BITS + COEFFICIENT_BITS + 2;
  localparam int FILL = TAPS + 3;
  localparam int FILL_BITS = $clog2(FILL);
  localparam int FIR_PHASE_BITS = FIR_FACTOR > 1 ? $clog2(FIR_FACTOR) : 1;
  localparam int STEP_BITS = $clog2(STEPS);

  // SINC_FACTOR must be a power of two, and at least PRODUCT_CLOCKS + 2 so that the delay line
  // holds still while the products are summed.
  if (SINC_FACTOR != 2 ** PHASE_BITS || SINC_FACTOR < PRODUCT_CLOCKS + 2 || SHIFT < 1) begin : bad_factor
    $error("decimator: SINC_FACTOR must be a power of two from 64");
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

  function automatic logic [MAGNITUDE_BITS - 1:0] magnitude(input logic signed [COEFFICIENT_BITS - 1:0] value);
    return MAGNITUDE_BITS'(value < 0 ? -value : value);
  endfunction

  function automatic logic [POSITION_BITS - 1:0] lowest_one(input logic [MAGNITUDE_BITS - 1:0] value);
    lowest_one = '0;
    for (int index = MAGNITUDE_BITS - 1; index >= 0; index--) begin
      if (value[index]) lowest_one = POSITION_BITS'(index);
    end
  endfunction

  // sinc3 stage
  logic sample;
  logic [PHASE_BITS - 1:0] phase;
  logic [SINC_BITS - 1:0] integrator1, integrator2, integrator3;
  logic [SINC_BITS - 1:0] comb_delay1, comb_delay2, comb_delay3;
  logic [SINC_BITS - 1:0] comb1, comb2, comb3;
  logic signed [SINC_BITS - 1:0] sinc_word;
  logic strobe;

  assign strobe = phase == PHASE_BITS'(SINC_FACTOR - 1);
  assign comb1 = integrator3 - comb_delay1;
  assign comb2 = comb1 - comb_delay2;
  assign comb3 = comb2 - comb_delay3;

  // mid-scale off, so that a density of one half gives zero
  assign sinc_word = $signed(comb3 - SINC_BITS'(2 ** (SINC_BITS - 2)));

  // bs_core arrives late in the cycle, so it is registered before the first adder
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= 1'b0;
      phase <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      comb_delay1 <= '0;
      comb_delay2 <= '0;
      comb_delay3 <= '0;
    end else begin
      sample <= bs_core;
      phase <= phase + 1'b1;
      integrator1 <= integrator1 + SINC_BITS'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      if (strobe) begin
        comb_delay1 <= integrator3;
        comb_delay2 <= comb1;
        comb_delay3 <= comb2;
      end
    end
  end

  // FIR delay line and word count
  logic signed [SINC_BITS - 1:0] line [TAPS];
  logic [FIR_PHASE_BITS - 1:0] fir_phase;
  logic [FILL_BITS - 1:0] filled;
  logic running, finishing, ready, negative;
  logic [STEP_BITS - 1:0] step;
  logic [MAGNITUDE_BITS - 1:0] remaining, cleared;
  logic signed [SINC_BITS:0] pair;
  logic signed [ACCUMULATOR_BITS - 1:0] partial, accumulator, rounded;

  // the centre tap has no partner
  assign pair = step == STEP_BITS'(STEPS - 1) ? line[step] : line[step] + line[TAPS - 1 - step];
  assign partial = ACCUMULATOR_BITS'(pair) <<< lowest_one(remaining);
  assign cleared = remaining & (remaining - 1'b1);
  assign rounded = (accumulator + ACCUMULATOR_BITS'(2 ** (SHIFT - 1))) >>> SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int tap = 0; tap < TAPS; tap++) line[tap] <= '0;
      fir_phase <= '0;
      filled <= '0;
      running <= 1'b0;
      finishing <= 1'b0;
      ready <= 1'b0;
      negative <= 1'b0;
      step <= '0;
      remaining <= '0;
      accumulator <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (strobe) begin
        line[0] <= sinc_word;
        for (int tap = 1; tap < TAPS; tap++) line[tap] <= line[tap - 1];
        if (filled != FILL_BITS'(FILL - 1)) filled <= filled + 1'b1;
        if (fir_phase == FIR_PHASE_BITS'(FIR_FACTOR - 1)) begin
          fir_phase <= '0;
          running <= 1'b1;
          ready <= filled == FILL_BITS'(FILL - 1);
          step <= '0;
          remaining <= magnitude(coefficient('0));
          negative <= coefficient('0) < 0;
          accumulator <= '0;
        end else begin
          fir_phase <= fir_phase + 1'b1;
        end
      end else if (finishing) begin
        finishing <= 1'b0;
        if (ready) begin
          word <= WORD_BITS'(rounded);
          valid <= 1'b1;
        end
      end else if (running) begin
        if (remaining != '0) accumulator <= negative ? accumulator - partial : accumulator + partial;
        if (cleared != '0) begin
          remaining <= cleared;
        end else if (step == STEP_BITS'(STEPS - 1)) begin
          running <= 1'b0;
          finishing <= 1'b1;
        end else begin
          step <= step + 1'b1;
          remaining <= magnitude(coefficient(step + 1'b1));
          negative <= coefficient(step + 1'b1) < 0;
        end
      end
    end
  end

endmodule
