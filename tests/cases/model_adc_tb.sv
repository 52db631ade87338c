`timescale 1ns / 1ps

// DC codes through the model; +slow for slow mode, +release to convert straight after pd falls,
// +ramp for one code of a 10 LSB/ns ramp that crosses mid-scale where the second sample is taken,
// +repeat=N for N codes of one input
module model_adc_tb;

  localparam int Inputs = 7;

  real vdd = 1.2, vss = 0.0, vref = 0.9, vinp = 0.45, vinn = 0.45;
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, mode = 1'b1;
  logic [9:0] data;
  logic valid;
  int repeats;
  real levels [0:Inputs-1] = '{0.3001, -0.3001, 0.0009, 0.899, -0.899, 0.1234, -0.6543};

  sar_adc_model dut (.*);

  // ramp for +ramp, updated every 0.5 ns and held inside the input range; fast mode samples again 1 us later
  real opened = -1.0;
  always begin
    #0.5;
    if (opened >= 0.0) begin
      vinp = 0.45 + 17.6e-3 * ($realtime - opened - 1000.0);
      if (vinp < 0.05) vinp = 0.05;
      if (vinp > 0.85) vinp = 0.85;
    end
  end

  always #31.25 clk = ~clk;

  initial begin
    mode = !$test$plusargs("slow");
    if ($value$plusargs("repeat=%d", repeats)) begin
      vinp = 0.45 + 0.0009 / 2;
      vinn = 0.45 - 0.0009 / 2;
      #200 rst_n = 1'b1;
      for (int i = 0; i < repeats; i++) begin
        @(posedge valid);
        #1 $display("repeat %0d", data);
      end
      $finish;
    end
    if ($test$plusargs("ramp")) begin
      #200 rst_n = 1'b1;
      @(negedge dut.sample) opened = $realtime;
      @(posedge valid);
      @(posedge valid);
      #1 $display("ramp %0d", data);
      $finish;
    end
    if ($test$plusargs("release")) begin
      #200 rst_n = 1'b1;
      #300 pd = 1'b1;
      #500 pd = 1'b0;
      @(posedge valid);
      #1 $display("first %b", data);
      $finish;
    end
    #200 rst_n = 1'b1;
    for (int i = 0; i < Inputs; i++) begin
      vinp = 0.45 + levels[i] / 2;
      vinn = 0.45 - levels[i] / 2;
      @(posedge valid);
      @(posedge valid);
      #1 $display("code %.4f %0d", levels[i], data);
    end
    $finish;
  end

endmodule
