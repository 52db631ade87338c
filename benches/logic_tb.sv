`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 62.5;
  localparam real Supply = 1.2;
  localparam real Reference = 0.9;
  localparam real CommonMode = 0.45;
  localparam real Lsb = 2.0 * Reference / 1024.0;
  localparam int WakeClocks = 8;
  localparam int SampleClock = 5;
  localparam int ValidClock = 15;
  localparam int FastPeriod = 16;
  localparam int SlowPeriod = 128;
  localparam int Clocks = 80000;

  real vdd = 0.0, vss = 0.0, vref = 0.0, vinp = CommonMode, vinn = CommonMode;
  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic mode = 1'b1;
  logic [9:0] data;
  logic valid;

  sar_adc_model dut (.*);

  always #(Period / 2) clk = ~clk;

  int seed;
  int failures = 0;
  int codes = 0;
  int slow_codes = 0;
  int cut = 0;
  int power_downs = 0;
  int wait_interruptions = 0;
  int resets = 0;
  bit seen_bottom = 0;
  bit seen_top = 0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // ideal transfer: transitions at (k - 511.5) LSB, offset binary, clipped
  function automatic int ideal_code(real differential);
    real position;
    position = differential / Lsb + 511.5;
    if (position < 1.0) return 0;
    if (position >= 1023.0) return 1023;
    return $rtoi($floor(position));
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1.0e6);
  endfunction

  // keep clear of code transitions, where rounding of the DAC sums could decide
  function automatic real off_transition(real differential);
    real position;
    position = differential / Lsb + 511.5;
    if (position - $floor(position) < 1.0e-3 || position - $floor(position) > 1.0 - 1.0e-3)
      differential += 0.01 * Lsb;
    return differential;
  endfunction

  task automatic apply(real differential);
    vinp = CommonMode + differential / 2.0;
    vinn = CommonMode - differential / 2.0;
  endtask

  // inputs for the first conversions: both ends, beyond them, and next to them
  real planned [$] = '{0.9, -0.9, 1.2, -1.2, 1.0, -1.0, 511.25 * Lsb, -510.25 * Lsb, 0.0, 0.25 * Lsb};

  function automatic real next_input();
    if (planned.size() > 0) return off_transition(planned.pop_front());
    return off_transition(uniform(-1.05, 1.05));
  endfunction

  // reference sequence: wake-up wait, then conversions of 16 clocks every 16 or 128 clocks
  typedef enum {Off, Waiting, Converting} state_t;
  state_t state = Off;
  int clocks_waited;
  int phase;
  bit fast;
  real sampled;
  logic [9:0] expected_data = '0;
  bit expected_valid;

  // data clears with rst_n, and valid drops with rst_n or pd
  always @(negedge rst_n) begin
    if (state == Converting && phase < ValidClock) cut++;
    state = Off;
    expected_data = '0;
    expected_valid = 0;
    #1;
    if (data !== 10'd0) fail($sformatf("data %h not cleared by rst_n", data));
    if (valid !== 1'b0) fail("valid high during reset");
  end

  always @(posedge pd) begin
    if (state == Converting && phase < ValidClock) cut++;
    state = Off;
    expected_valid = 0;
    #1 if (valid !== 1'b0) fail("valid high in power-down");
  end

  task automatic start_conversion();
    state = Converting;
    phase = 0;
    fast = mode;
    fork
      #10 apply(next_input());
    join_none
  endtask

  always @(posedge clk) begin
    expected_valid = 0;
    if (!rst_n || pd) begin
      state = Off;
    end else begin
      case (state)
        Off: begin
          state = Waiting;
          clocks_waited = 1;
        end
        Waiting: clocks_waited++;
        Converting: begin
          phase++;
          if (phase == (fast ? FastPeriod : SlowPeriod)) start_conversion();
        end
      endcase
      if (state == Waiting && clocks_waited == WakeClocks) start_conversion();
    end

    if (state == Converting && phase == SampleClock) begin
      sampled = vinp - vinn;
      // after the sampling instant the input may do anything
      fork
        #(Period + 10) apply(uniform(-1.0, 1.0));
      join_none
    end
    if (state == Converting && phase == ValidClock) begin
      expected_valid = 1;
      expected_data = 10'(ideal_code(sampled));
    end
  end

  // compare after each rising edge
  always @(posedge clk) begin
    logic power_down;
    power_down = pd;
    #2;
    if (valid !== expected_valid) fail($sformatf("valid %b, expected %b", valid, expected_valid));
    if (data !== expected_data) fail($sformatf("data %0d, expected %0d", data, expected_data));
    if (power_down && dut.logic_core.gated_clk !== 1'b0) fail("logic clock runs in power-down");
    if (expected_valid) begin
      codes++;
      if (!fast) slow_codes++;
      if (expected_data == 0) seen_bottom = 1;
      if (expected_data == 1023) seen_top = 1;
    end
  end

  // pins move in the low half of the clock, clear of the rising edges
  int hold_clocks;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = 7 * seed + 1;

    // from unknown, so that reset and power-down start with an edge
    #1 rst_n = 1'b0;
    pd = 1'b1;
    vdd = Supply;
    vref = Reference;
    #(0.6 * Period) pd = 1'b0;
    #(2.5 * Period) rst_n = 1'b1;

    for (int clock = 0; clock < Clocks; clock++) begin
      @(negedge clk);
      #($dist_uniform(seed, 2, 25));

      // mode flips, inside conversions and across their starts
      if ($dist_uniform(seed, 0, 99) < 4) mode = ~mode;

      // power-down, sometimes again within the wake-up wait
      if ($dist_uniform(seed, 0, 999) < 3) begin
        pd = 1'b1;
        power_downs++;
        repeat ($dist_uniform(seed, 1, 20)) @(negedge clk);
        #($dist_uniform(seed, 2, 25)) pd = 1'b0;
        if ($dist_uniform(seed, 0, 2) == 0) begin
          repeat ($dist_uniform(seed, 1, WakeClocks - 1)) @(negedge clk);
          #($dist_uniform(seed, 2, 25)) pd = 1'b1;
          wait_interruptions++;
          repeat ($dist_uniform(seed, 1, 5)) @(negedge clk);
          #($dist_uniform(seed, 2, 25)) pd = 1'b0;
        end
      end

      // reset in the middle of whatever runs
      if ($dist_uniform(seed, 0, 999) < 2) begin
        rst_n = 1'b0;
        resets++;
        repeat ($dist_uniform(seed, 1, 5)) @(negedge clk);
        #($dist_uniform(seed, 2, 25)) rst_n = 1'b1;
      end
    end

    // a run that missed a case has not checked it
    if (codes - slow_codes < 500 || slow_codes < 100) fail("too few conversions in one of the modes");
    if (cut < 20 || power_downs < 20 || wait_interruptions < 5 || resets < 10) fail("too few interruptions");
    if (!seen_bottom || !seen_top) fail("codes 0 and 1023 were not both reached");
    $display("conversions = %0d", codes);
    $display("slow_conversions = %0d", slow_codes);
    $display("cut_conversions = %0d", cut);
    $display("power_downs = %0d", power_downs);
    $display("wake_interruptions = %0d", wait_interruptions);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
