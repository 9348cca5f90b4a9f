// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int DWELL = 5;
  localparam real PERIOD = 10.0;
  localparam int SEED = 20251;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 200;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic [3:0] sel;
  logic done;

  int seed = SEED;
  int samples = 0;
  int unknown_outputs = 0;

  sequencer #(.DWELL(DWELL)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .sel(sel),
      .done(done)
  );

  // Count every output bit that is X or Z
  task automatic sample(input string where);
    int unknown;
    unknown = 0;
    foreach (sel[i]) if ($isunknown(sel[i])) unknown++;
    if ($isunknown(done)) unknown++;
    samples++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("sequencer_reset_tb: %0d unknown outputs at %t (%s): sel %b done %b", unknown, $time, where, sel, done);
    end
  endtask

  function automatic logic random_bit_or_unknown();
    case ($urandom(seed) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    $timeformat(-9, 1, " ns", 0);
    void'($urandom(seed));
    $display("sequencer_reset_tb: seed %0d, dwell %0d cycles", SEED, DWELL);

    // Assert reset with clock and test_en unknown or random
    $display("sequencer_reset_tb: reset held with unknown inputs");
    #3 rst_n = 1'b0;
    for (int i = 0; i < 4 * RESET_CYCLES; i++) begin
      #(PERIOD / 4);
      clk = random_bit_or_unknown();
      test_en = random_bit_or_unknown();
      #1 sample("reset held");
    end

    // Release reset with a running clock and random test_en
    $display("sequencer_reset_tb: reset released, test_en random");
    clk = 1'b0;
    test_en = $urandom(seed) % 2;
    #(PERIOD / 2) rst_n = 1'b1;
    for (int i = 0; i < RUN_CYCLES; i++) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample("clock high");
      #(PERIOD / 4) clk = 1'b0;
      if ($urandom(seed) % 16 == 0) test_en = ~test_en;
      #(PERIOD / 4) sample("clock low");
      if (i % 50 == 49) $display("sequencer_reset_tb: %0d cycles after reset, %0d samples", i + 1, samples);
    end

    $display("sequencer_reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
