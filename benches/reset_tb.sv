`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic pd = 1'b0;
  logic mode = 1'b1;
  logic cmp = 1'b0;
  logic sample, strobe, cmp_en, valid;
  logic [9:0] dp, dn, data;

  sar_logic dut (.*);

  always #31.25 clk = ~clk;

  int unknown = 0;
  int checks = 0;

  task automatic count_unknown();
    logic [33:0] outputs;
    outputs = {sample, strobe, cmp_en, valid, dp, dn, data};
    checks++;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown++;
  endtask

  // power-up leaves every register unknown until the asynchronous reset arrives
  initial begin
    #5 rst_n = 1'b0;
    #1 count_unknown();
    repeat (4) begin
      @(posedge clk) #1 count_unknown();
      @(negedge clk) #1 count_unknown();
    end
    rst_n = 1'b1;
    repeat (48) begin
      @(posedge clk) #1 count_unknown();
      cmp = $urandom_range(1);
      @(negedge clk) #1 count_unknown();
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
