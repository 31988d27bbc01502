`timescale 1ns / 1ps

// Self-checking bench of the decimator against the bit-true reference's words
module decimator_tb;

  localparam int MAX_LINES = 4096;
  localparam int MAX_WORDS = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs_core = 1'b0;
  logic signed [19:0] word;
  logic valid;

  decimator dut (.*);

  // 200 ns period, rising at 150 ns
  always begin
    #150 clk = 1'b1;
    #50 clk = 1'b0;
  end

  logic [63:0] bit_lines [MAX_LINES];
  int expected_edge [MAX_WORDS];
  int expected_word [MAX_WORDS];
  int bit_count, word_count;
  int failures = 0;
  int seen = 0;

  task automatic read_words(input string path);
    int file, rising, value, matched;
    string line;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      $finish;
    end
    bit_count = -1;
    word_count = -1;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 1) == "//") continue;
      if ($sscanf(line, "bits %d", value) == 1) bit_count = value;
      else if ($sscanf(line, "words %d", value) == 1) word_count = value;
      else begin
        matched = $sscanf(line, "%d %d", rising, value);
        if (matched != 2 || seen >= MAX_WORDS) begin
          $display("unreadable line in %s: %s", path, line);
          $finish;
        end
        expected_edge[seen] = rising;
        expected_word[seen] = value;
        seen++;
      end
    end
    $fclose(file);
    if (bit_count <= 0 || word_count != seen || bit_count > 64 * MAX_LINES) begin
      $display("%s holds %0d of %0d words for %0d bits", path, seen, word_count, bit_count);
      $finish;
    end
  endtask

  initial begin
    string bits_path, words_path;
    int received, rising;

    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path)) begin
      $display("give +bits= and +words=");
      $finish;
    end
    read_words(words_path);
    for (int line = 0; line < MAX_LINES; line++) bit_lines[line] = 'x;
    $readmemh(bits_path, bit_lines, 0, (bit_count + 63) / 64 - 1);
    $display("%0d bits, %0d words expected", bit_count, word_count);

    // release between edges, then one bit before each edge
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    received = 0;
    for (rising = 1; rising <= bit_count; rising++) begin
      bs_core = bit_lines[(rising - 1) / 64][63 - (rising - 1) % 64];
      if (bs_core === 1'bx) begin
        $display("bit %0d is missing from %s", rising, bits_path);
        failures++;
      end
      @(posedge clk);
      #1;
      if (valid !== 1'b0) begin
        if (valid !== 1'b1) begin
          $display("valid unknown at edge %0d", rising);
          failures++;
        end else if (received >= word_count) begin
          $display("extra word %0d at edge %0d", word, rising);
          failures++;
        end else begin
          if (rising != expected_edge[received] || word !== 20'(expected_word[received])) begin
            $display("word %0d: %0d at edge %0d, expected %0d at edge %0d", received, word, rising,
                     expected_word[received], expected_edge[received]);
            failures++;
          end
          received++;
        end
      end
      @(negedge clk);
    end
    if (received != word_count) begin
      $display("%0d words received, expected %0d", received, word_count);
      failures += word_count - received;
    end

    $display("words = %0d", received);
    $display("failures = %0d", failures);
    $display("decimator_tb finished");
    $finish;
  end

endmodule
