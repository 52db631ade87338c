`timescale 1ns / 1ps

module model_tb;

  localparam real Period = 62.5;
  localparam real Pi = 3.141592653589793;

  real vdd = 1.2, vss = 0.0, vref = 0.9;
  real vinp, vinn;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic mode;
  logic [9:0] data;
  logic valid;

  sar_adc_model dut (.*);

  int unsigned length, cycles, settle;
  real amplitude, common, rate, frequency, differential;
  bit ramp;
  string codes_path;
  int codes_file;

  initial begin
    if (!$value$plusargs("length=%d", length) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("codes=%s", codes_path) || !$value$plusargs("fast=%d", mode))
      $fatal(1, "model_tb: missing plusarg");
    ramp = $test$plusargs("ramp");
    if (!ramp && !$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: missing plusarg cycles");
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    common = 0.45;
    settle = 4;
    rate = mode ? 1.0e9 / (16 * Period) : 1.0e9 / (128 * Period);
    frequency = rate * cycles / length;
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
  end

  // sine, or a ramp from -amplitude to +amplitude over the record, updated every 2 ns, which the model interpolates
  always begin
    if (ramp) differential = amplitude * (2.0 * ($realtime * 1e-9 * rate - settle) / length - 1.0);
    else differential = amplitude * $sin(2 * Pi * frequency * $realtime * 1e-9);
    vinp = common + differential / 2;
    vinn = common - differential / 2;
    #2;
  end

  always #(Period / 2) clk = ~clk;

  initial begin
    #(3 * Period) rst_n = 1'b1;
  end

  int unsigned received = 0;

  always @(posedge valid) begin
    #1;
    if (received >= settle) $fdisplay(codes_file, "%0d", data);
    received++;
    if (received == settle + length) begin
      $fclose(codes_file);
      $finish;
    end
  end

endmodule
