`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       mode,
    input  logic       cmp,
    output logic       sample,
    output logic       strobe,
    output logic       cmp_en,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] data,
    output logic       valid
);

  localparam int unsigned WakeClocks = 8;
  localparam int unsigned SyncStages = 2;
  localparam logic [6:0] LastFast = 7'd15;
  localparam logic [6:0] LastSlow = 7'd127;
  localparam logic [6:0] FirstBit = 7'd5;
  localparam logic [6:0] LastBit = 7'd14;

  // clock gate, closed in power-down
  logic clock_enable;
  logic gated_clk;

  always_latch begin
    if (!clk) clock_enable = !pd;
  end

  assign gated_clk = clk & clock_enable;

  // reset synchroniser, cleared by reset or power-down
  logic clear_n;
  logic [SyncStages-1:0] sync;
  logic running;

  assign clear_n = rst_n & !pd;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else sync <= {sync[SyncStages-2:0], 1'b1};
  end

  assign running = sync[SyncStages-1];

  // sequencer
  logic waking, next_waking;
  logic [2:0] wake_count, next_wake_count;
  logic [6:0] count, next_count;
  logic fast, next_fast;
  logic [6:0] last;
  logic bit_clock;

  assign last = fast ? LastFast : LastSlow;
  assign bit_clock = !waking && count >= FirstBit && count <= LastBit;

  // the synchroniser's stages count towards the wake-up wait
  always_comb begin
    next_waking = waking;
    next_wake_count = wake_count;
    next_count = count;
    next_fast = fast;
    if (!running) begin
      next_waking = 1'b1;
      next_wake_count = '0;
      next_count = '0;
      next_fast = mode;
    end else if (waking) begin
      next_wake_count = wake_count + 3'd1;
      if (wake_count == 3'(WakeClocks - SyncStages - 1)) begin
        next_waking = 1'b0;
        next_count = '0;
        next_fast = mode;
      end
    end else if (count == last) begin
      next_count = '0;
      next_fast = mode;
    end else begin
      next_count = count + 7'd1;
    end
  end

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      waking <= 1'b1;
      wake_count <= '0;
      count <= '0;
      fast <= 1'b1;
    end else begin
      waking <= next_waking;
      wake_count <= next_wake_count;
      count <= next_count;
      fast <= next_fast;
    end
  end

  // successive approximation
  logic [9:0] trial;
  logic [9:0] decided;

  // cmp high means the DAC stands above the input, so the trial bit is dropped
  assign decided = dp & ~(trial & {10{cmp}});

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      dp <= '0;
      trial <= '0;
    end else if (running && !next_waking && next_count == FirstBit) begin
      dp <= 10'b10_0000_0000;
      trial <= 10'b10_0000_0000;
    end else if (bit_clock) begin
      dp <= decided | (trial >> 1);
      trial <= trial >> 1;
    end
  end

  assign dn = ~dp;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) data <= '0;
    else if (bit_clock && count == LastBit) data <= decided;
  end

  // outputs for the coming clock
  logic in_conversion;
  logic strobe_enable;

  assign in_conversion = running && !next_waking && next_count <= LastFast;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      sample <= 1'b0;
      cmp_en <= 1'b0;
      valid <= 1'b0;
      strobe_enable <= 1'b0;
    end else begin
      sample <= running && !(in_conversion && next_count >= FirstBit);
      cmp_en <= running && (next_fast || in_conversion);
      valid <= in_conversion && next_count == LastFast;
      strobe_enable <= in_conversion && next_count >= FirstBit && next_count <= LastBit;
    end
  end

  assign strobe = strobe_enable & !clk;

endmodule
