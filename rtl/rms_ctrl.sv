// arlen-rms control
`timescale 1ns / 1ps

module rms_ctrl #(
    parameter int BoostCycles = 32,
    parameter int ReadyCycles = 131
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_sel,
    output logic bias_en,
    output logic rng_b,
    output logic boost,
    output logic ready,
    output logic chop
);

  logic [1:0] en_sync;
  logic [1:0] range_sync;
  logic [7:0] count;
  logic       bias_en_next;
  logic       rng_b_next;
  logic [7:0] count_next;
  logic       en_synced;
  logic       range_synced;

  // synchronise asynchronous pins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      range_sync <= '0;
    end else begin
      en_sync    <= {en_sync[0], en};
      range_sync <= {range_sync[0], range_sel};
    end
  end

  assign en_synced    = en_sync[1];
  assign range_synced = range_sync[1];

  // restart the settling count on enable or a range change
  always_comb begin
    bias_en_next = bias_en;
    rng_b_next   = rng_b;
    count_next   = count;
    if (!en_synced) begin
      bias_en_next = 1'b0;
      rng_b_next   = 1'b0;
      count_next   = '0;
    end else if (!bias_en || rng_b != range_synced) begin
      bias_en_next = 1'b1;
      rng_b_next   = range_synced;
      count_next   = '0;
    end else if (count != 8'(ReadyCycles)) begin
      count_next = count + 8'd1;
    end
  end

  // toggle the chop on every rising edge while the bias is on
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) chop <= 1'b0;
    else        chop <= bias_en_next && !chop;
  end

  // register every output so that no decode glitch reaches the analog nets
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      rng_b   <= 1'b0;
      count   <= '0;
      boost   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= bias_en_next;
      rng_b   <= rng_b_next;
      count   <= count_next;
      boost   <= bias_en_next && count_next < 8'(BoostCycles);
      ready   <= bias_en_next && count_next == 8'(ReadyCycles);
    end
  end

endmodule
