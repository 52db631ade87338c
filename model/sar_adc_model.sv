`timescale 1ns / 1ps

module sar_adc_model (
    input real vdd, vss, vref, vinp, vinn,
    input logic clk, rst_n, pd, mode,
    output logic [9:0] data,
    output logic valid
);

  `include "sar_model_params.svh"

  localparam real Boltzmann = 1.380649e-23;
  localparam real Never = 1.0e30;
  localparam int History = 64;
  localparam real Waveform = 5.0e-9;

  logic cmp, sample, strobe, cmp_en;
  logic [9:0] dp, dn;

  sar_logic logic_core (
      .clk, .rst_n, .pd, .mode, .cmp, .sample, .strobe, .cmp_en, .dp, .dn, .data, .valid
  );

  sar_comparator_model comparator (.cmp);

  bit ideal;
  integer mismatch_seed, sampling_seed;

  // capacitors of each side (0 p, 1 n), groups 0 to 9 binary and 10 the dummy
  real cap [0:1][0:10];
  real cap_total [0:1];

  // charge on each top plate, referred to vss, and the plates' voltages
  real charge [0:1];
  real top [0:1];

  // two seeded streams, so that mismatch stays put when the sample count changes
  function automatic real mismatch_draw();
    return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real sampling_draw();
    return $dist_normal(sampling_seed, 0, 1000000) / 1.0e6;
  endfunction

  // vcm comes from the bias block's rppd divider, one unit over five
  function automatic real vcm();
    return vss + (vref - vss) * 5.0 / 6.0;
  endfunction

  initial begin
    integer seed;
    real unit, sigma_unit, units;
    load_params(1);
    ideal = $test$plusargs("ideal");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    mismatch_seed = 104729 * seed + 3;
    sampling_seed = 15485863 * seed + 5;

    // each unit is its own cap_cmim, so a group of n units varies as one unit over sqrt(n)
    unit = 0.0;
    for (int k = 0; k <= 10; k++) unit += cap_group[k];
    unit = unit / 1024.0;
    sigma_unit = cap_mismatch / $sqrt(cap_unit_area * 1.0e12);
    for (int side = 0; side < 2; side++) begin
      cap_total[side] = cap_top;
      for (int k = 0; k <= 10; k++) begin
        units = k < 10 ? 2.0 ** k : 1.0;
        if (ideal) cap[side][k] = units * unit;
        else cap[side][k] = cap_group[k] * (1.0 + sigma_unit / $sqrt(units) * mismatch_draw());
        cap_total[side] += cap[side][k];
      end
    end
  end

  // input history, so that each side can be sampled a tracking delay before the switch opens;
  // a ring of the last updates, newest at past_head
  real past_time [0:1][0:History-1];
  real past_value [0:1][0:History-1];
  integer past_head [0:1];
  integer past_count [0:1];

  initial begin
    past_head[0] = 0;
    past_head[1] = 0;
    past_count[0] = 0;
    past_count[1] = 0;
  end

  task automatic remember(input int side, input real value);
    past_head[side] = (past_head[side] + 1) % History;
    past_time[side][past_head[side]] = $realtime * 1.0e-9;
    past_value[side][past_head[side]] = value;
    if (past_count[side] < History) past_count[side]++;
  endtask

  always @(vinp) remember(0, vinp);
  always @(vinn) remember(1, vinn);

  // input between the stored updates, linear
  // updates closer than Waveform are points of one waveform, which is carried on along its last
  // segment for at most one update interval, so that a delay shorter than the bench's update step
  // still acts; farther updates are steps, and held
  function automatic real input_at(input int side, input real at);
    integer newer, older;
    real interval;
    if (past_count[side] == 0) return side == 0 ? vinp : vinn;
    newer = past_head[side];
    if (at >= past_time[side][newer]) begin
      if (past_count[side] < 2) return past_value[side][newer];
      older = (newer - 1 + History) % History;
      interval = past_time[side][newer] - past_time[side][older];
      if (interval <= 0.0 || interval > Waveform || at - past_time[side][newer] > interval)
        return past_value[side][newer];
      return past_value[side][newer] + (past_value[side][newer] - past_value[side][older])
        * (at - past_time[side][newer]) / interval;
    end
    for (int k = 1; k < past_count[side]; k++) begin
      older = (past_head[side] - k + History) % History;
      if (at >= past_time[side][older])
        return past_value[side][older] + (past_value[side][newer] - past_value[side][older])
          * (at - past_time[side][older]) / (past_time[side][newer] - past_time[side][older]);
      newer = older;
    end
    return past_value[side][newer];
  endfunction

  // tracking delay of the sampling network against the input level, from the sampling bench's ac run
  function automatic real tracking_delay(input real level);
    if (level <= track_level[0]) return track_delay[0];
    for (int k = 1; k < track_points; k++)
      if (level <= track_level[k])
        return track_delay[k-1] + (track_delay[k] - track_delay[k-1])
          * (level - track_level[k-1]) / (track_level[k] - track_level[k-1]);
    return track_delay[track_points-1];
  endfunction

  // bottom-plate sampling: the charge is fixed when the top-plate switch opens, with the kT/C
  // noise of that switch on the whole plate capacitance
  task automatic sample_side(input int side);
    real now, level, sampled;
    now = $realtime * 1.0e-9;
    level = input_at(side, now);
    sampled = ideal ? level : input_at(side, now - tracking_delay(level));
    charge[side] = cap_top * (vcm() - vss);
    for (int k = 0; k <= 10; k++) charge[side] += cap[side][k] * (vcm() - sampled);
    if (!ideal) charge[side] += $sqrt(Boltzmann * temperature * cap_total[side]) * sampling_draw();
  endtask

  always @(negedge sample) begin
    sample_side(0);
    sample_side(1);
  end

  // charge redistribution: bottom plates on vref or vss, the dummy on vss
  function automatic real plate(input int side, input logic [9:0] bits);
    real held;
    held = charge[side] + cap_top * vss + cap[side][10] * vss;
    for (int k = 0; k < 10; k++) held += cap[side][k] * (bits[k] ? vref : vss);
    return held / cap_total[side];
  endfunction

  // the bias wakes a fixed time after pd falls, and the comparator current after cmp_en rises
  // power-up at time zero counts as a release of pd
  real awake_at = 0.0;
  real enabled_at = Never;

  initial awake_at = wakeup;

  always @(pd) awake_at = pd === 1'b0 ? $realtime * 1.0e-9 + wakeup : Never;
  always @(cmp_en) enabled_at = cmp_en === 1'b1 ? $realtime * 1.0e-9 + enable_settle : Never;

  always @(posedge strobe) begin
    real now;
    now = $realtime * 1.0e-9;
    top[0] = plate(0, dp);
    top[1] = plate(1, dn);
    comparator.decide(top[0] - top[1], pd === 1'b0 && now >= awake_at && now >= enabled_at);
  end

endmodule
