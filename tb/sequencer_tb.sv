// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int DWELL = 5;
  localparam int SLOTS = 4;
  localparam real PERIOD = 10.0;
  localparam int MIN_CHECKS = 150;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test_en = 1'b0;
  logic [3:0] sel;
  logic done;

  int checks = 0;
  int failures = 0;

  bit model_active = 1'b0;
  int model_elapsed = 0;
  logic [3:0] expected_sel;
  logic expected_done;

  sequencer #(.DWELL(DWELL)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .sel(sel),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Model the sequence on the design's own edges
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_active  <= 1'b0;
      model_elapsed <= 0;
    end else if (test_en !== 1'b1) begin
      model_active  <= 1'b0;
      model_elapsed <= 0;
    end else if (!model_active) begin
      model_active  <= 1'b1;
      model_elapsed <= 0;
    end else if (model_elapsed < SLOTS * DWELL) begin
      model_elapsed <= model_elapsed + 1;
    end
  end

  always_comb begin
    expected_sel  = 4'b0000;
    expected_done = 1'b0;
    if (model_active && model_elapsed < SLOTS * DWELL) expected_sel[model_elapsed / DWELL] = 1'b1;
    if (model_active && model_elapsed >= SLOTS * DWELL) expected_done = 1'b1;
  end

  task automatic compare(input string where);
    checks++;
    if (sel !== expected_sel || done !== expected_done) begin
      failures++;
      $display("sequencer_tb: mismatch at %t (%s): sel %b done %b, expected sel %b done %b",
               $time, where, sel, done, expected_sel, expected_done);
    end
  endtask

  // Check outputs halfway through every cycle
  always @(negedge clk) compare("clock");

  // Move inputs on the falling edge, away from the sampling edge
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic run_phase(input string name);
    $display("sequencer_tb: %s at %t, %0d checks, %0d failures so far", name, $time, checks, failures);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("sequencer_tb: dwell %0d cycles, clock period %0.1f ns", DWELL, PERIOD);

    run_phase("idle after reset");
    #1 rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    run_phase("whole sequence");
    test_en = 1'b1;
    cycles(SLOTS * DWELL + 12);

    run_phase("test_en low after done");
    test_en = 1'b0;
    cycles(3);

    run_phase("test_en dropped inside the IGAIN slot");
    test_en = 1'b1;
    cycles(2 * DWELL + 2);
    test_en = 1'b0;
    cycles(2);
    test_en = 1'b1;
    cycles(SLOTS * DWELL + 4);

    run_phase("test_en low for one cycle inside the IRET slot");
    test_en = 1'b0;
    cycles(1);
    test_en = 1'b1;
    cycles(DWELL + 1);
    test_en = 1'b0;
    cycles(1);
    test_en = 1'b1;
    cycles(SLOTS * DWELL + 3);

    run_phase("reset inside the VCM slot");
    test_en = 1'b0;
    cycles(1);
    test_en = 1'b1;
    cycles(3 * DWELL + 2);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 compare("reset asserted");
    cycles(2);
    rst_n = 1'b1;
    cycles(SLOTS * DWELL + 3);

    run_phase("reset while done");
    #(PERIOD / 4) rst_n = 1'b0;
    #1 compare("reset asserted");
    cycles(1);
    test_en = 1'b0;
    rst_n = 1'b1;
    cycles(2);
    test_en = 1'b1;
    cycles(DWELL);

    // Let the last check of this edge land before the count is read
    #(PERIOD / 4);
    run_phase("finished");
    $display("sequencer_tb: %0d checks", checks);
    if (checks < MIN_CHECKS) begin
      $display("sequencer_tb: only %0d checks ran, fewer than %0d", checks, MIN_CHECKS);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
