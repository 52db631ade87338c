`timescale 1ns / 1ps

// one strobe at 100 ns with the comparator's input from +input (V); the hit comes from plusargs
module critical_time_tb;

  logic cmp;
  real input_v;

  sar_comparator_model comparator (.cmp);

  initial begin
    if (!$value$plusargs("input=%f", input_v)) $fatal(1, "+input (V) is needed");
    #100;
    comparator.decide(input_v, 1'b1);
    #50;
    $display("cmp = %b", cmp);
    $finish;
  end

endmodule
