// Test sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int DWELL = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    output logic [3:0] sel,
    output logic       done
);

  localparam int COUNT_WIDTH = (DWELL > 1) ? $clog2(DWELL) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(DWELL - 1);

  logic [COUNT_WIDTH-1:0] count;

  // Step the one-hot select, then hold done
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel   <= '0;
      done  <= 1'b0;
      count <= '0;
    end else if (!test_en) begin
      sel   <= '0;
      done  <= 1'b0;
      count <= '0;
    end else if (sel == '0) begin
      if (!done) sel <= 4'b0001;
    end else if (count == LAST_COUNT) begin
      sel   <= sel << 1;
      done  <= sel[3];
      count <= '0;
    end else begin
      count <= count + 1'b1;
    end
  end

endmodule
