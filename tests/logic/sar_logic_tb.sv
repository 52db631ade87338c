`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real Period = 62.5;
  localparam real Lsb = 1.8 / 1024.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic mode = 1'b1;
  logic cmp = 1'b0;
  logic sample, strobe, cmp_en, valid;
  logic [9:0] dp, dn, data;

  sar_logic dut (.*);

  always #(Period / 2) clk = ~clk;

  // ideal comparator: high when the DAC stands above the input
  real input_now = 0.0;
  real held = 0.0;

  always @(negedge sample) held = input_now;
  always @(posedge strobe) cmp <= 0.9 * (2.0 * dp - 1023.0) / 1024.0 - held > 0.0;

  int failures = 0;

  function automatic int ideal(real differential);
    int code;
    code = $rtoi(differential / Lsb + 511.0 + 1000.5) - 1000;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic convert_and_check(real differential, string what);
    input_now = differential;
    @(posedge valid);
    @(posedge valid);
    #1 check($sformatf("%s: code %0d, ideal %0d", what, data, ideal(differential)), data == ideal(differential));
  endtask

  // valid lasts one clock and the bits are complementary
  always @(posedge valid) begin
    #(Period + 1) check("valid longer than one clock", !valid);
  end

  always @(posedge clk) begin
    #1 check("dn is not the complement of dp", dn == ~dp);
    if (strobe) check("strobe while sampling", !sample);
  end

  realtime released;
  realtime first_sample_end;

  initial begin
    #(3.3 * Period) rst_n = 1'b1;

    // fast mode codes, including both ends and beyond full scale
    convert_and_check(0.3, "fast 0.3 V");
    convert_and_check(-0.3, "fast -0.3 V");
    convert_and_check(0.0, "fast 0 V");
    convert_and_check(512 * Lsb, "fast top code");
    convert_and_check(-511 * Lsb, "fast bottom code");
    convert_and_check(1.2, "fast over range");
    convert_and_check(-1.2, "fast under range");

    // slow mode: one conversion every 128 clocks, comparator off in between
    mode = 1'b0;
    convert_and_check(0.1234, "slow 0.1234 V");
    @(negedge valid);
    repeat (3) @(posedge clk);
    #1 check("cmp_en high between slow conversions", !cmp_en);
    check("sample low between slow conversions", sample);

    // a mode change inside a conversion takes effect at the next one
    mode = 1'b1;
    @(negedge sample);
    mode = 1'b0;
    input_now = 0.2;
    @(posedge valid);
    #1 check($sformatf("conversion after a mode change: %0d", data), data == ideal(0.2));
    mode = 1'b1;

    // power-down in the middle of a conversion
    convert_and_check(-0.2, "fast before power-down");
    @(negedge sample);
    repeat (3) @(posedge clk);
    pd = 1'b1;
    #1 check("outputs not parked in power-down", !sample && !cmp_en && !valid && !strobe);
    repeat (10) @(posedge clk);
    check("gated clock runs in power-down", dut.gated_clk == 1'b0);
    input_now = 0.4;
    #7 pd = 1'b0;
    released = $realtime;
    fork
      begin
        @(posedge valid);
        check("valid before the wake-up wait ended", $realtime - released > 8 * Period);
        #1 check($sformatf("first code after power-down: %0d", data), data == ideal(0.4));
      end
      begin
        @(negedge sample);
        first_sample_end = $realtime;
        check($sformatf("first sampling ended %0.1f clocks after release", (first_sample_end - released) / Period),
              first_sample_end - released > 12.5 * Period && first_sample_end - released < 14.5 * Period);
      end
    join

    // reset in the middle of a conversion
    @(negedge sample);
    repeat (2) @(posedge clk);
    rst_n = 1'b0;
    #1 check("data not cleared by reset", data == '0);
    #100 rst_n = 1'b1;
    convert_and_check(-0.05, "after reset");

    $display("logic failures = %0d", failures);
    $finish;
  end

  initial begin
    #400us;
    $display("logic failures = timeout");
    $finish;
  end

endmodule
